* Ludref power-down by VDDD
.include ip/ludref.spice

* VDDD absent until 30 us, up with EN high, and lost at 50 us
* The deck starts from 0 V, because an operating point with every current
* at zero stalls the npn13G2's self-heating model at hot corners.
VDD vdd 0 PWL(0 0 10u {vdd})
VDDD vddd 0 PWL(0 0 30u 0 30.002u {vddd} 50u {vddd} 50.002u 0)
REN vddd en 1k
RT4 vddd t4 1k
RT3 t3 0 1k
RT2 t2 0 1k
RT1 t1 0 1k
RT0 t0 0 1k
XDUT vdd vddd 0 en t4 t3 t2 t1 t0 vref ludref
XLOAD vref 0 cap_cmim w=36.45u l=36.45u

.control
save v(vref) i(vdd)
* Hold the step to 30 ns. With VDDD absent the ramp stopped at 100 ns steps
* at ss, bcs, 2.7 V and -40 C, and the loss of VDDD at 50 ns steps at ff,
* bcs, 2.7 V and 125 C (see doc/design_notes.md).
tran 20n 80u 0 30n

* VDDD absent before it rises, and after it is lost
meas tran idd_absent avg i(vdd) from=20u to=30u
meas tran vref_up find v(vref) at=50u
meas tran idd_lost avg i(vdd) from=70u to=80u
meas tran vref_lost find v(vref) at=80u
let ipd_absent_na = -idd_absent * 1e9
let vref_up_mv = vref_up * 1000
let ipd_lost_na = -idd_lost * 1e9
let vref_lost_mv = vref_lost * 1000
echo "ipd_absent_na = $&ipd_absent_na"
echo "vref_up_mv = $&vref_up_mv"
echo "ipd_lost_na = $&ipd_lost_na"
echo "vref_lost_mv = $&vref_lost_mv"
.endc
.end
