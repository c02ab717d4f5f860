* Ludref supply currents
.include ip/ludref.spice

* first copy: VDD ramps up, EN rises at 15 us and falls at 45 us, code 16
* Every copy starts from 0 V, because an operating point with every current
* at zero stalls the npn13G2's self-heating model at hot corners.
VDD1 vdd1 0 PWL(0 0 10u {vdd})
VDDD1 vddd1 0 {vddd}
VEN1 en_drive1 0 PULSE(0 {vddd} 15u 2n 2n 30u 100u)
REN1 en_drive1 en1 1k
RT41 vddd1 t41 1k
RT31 t31 0 1k
RT21 t21 0 1k
RT11 t11 0 1k
RT01 t01 0 1k
XDUT1 vdd1 vddd1 0 en1 t41 t31 t21 t11 t01 vref1 ludref
XLOAD1 vref1 0 cap_cmim w=36.45u l=36.45u

* second copy: VDDD absent until 30 us, up with EN high, and lost at 50 us
VDD2 vdd2 0 PWL(0 0 10u {vdd})
VDDD2 vddd2 0 PWL(0 0 30u 0 30.002u {vddd} 50u {vddd} 50.002u 0)
REN2 vddd2 en2 1k
RT42 vddd2 t42 1k
RT32 t32 0 1k
RT22 t22 0 1k
RT12 t12 0 1k
RT02 t02 0 1k
XDUT2 vdd2 vddd2 0 en2 t42 t32 t22 t12 t02 vref2 ludref
XLOAD2 vref2 0 cap_cmim w=36.45u l=36.45u

.control
save v(vref1) v(vref2) i(vdd1) i(vddd1) i(vdd2) i(vddd2)
tran 20n 80u 0 100n

* enabled, after wake-up
meas tran idd_on avg i(vdd1) from=40u to=45u
meas tran iddd_on avg i(vddd1) from=40u to=45u
meas tran vref_on find v(vref1) at=45u
let iq_ua = -(idd_on + iddd_on) * 1e6
let vref_on_mv = vref_on * 1000
echo "iq_ua = $&iq_ua"
echo "vref_on_mv = $&vref_on_mv"

* powered down, 25 us after EN fell
meas tran idd_off avg i(vdd1) from=70u to=80u
meas tran iddd_off avg i(vddd1) from=70u to=80u
let ipd_na = -(idd_off + iddd_off) * 1e9
echo "ipd_na = $&ipd_na"

* VDDD absent before it rises, and after it is lost
meas tran idd_absent avg i(vdd2) from=20u to=30u
meas tran vref_up find v(vref2) at=50u
meas tran idd_lost avg i(vdd2) from=70u to=80u
meas tran vref_lost find v(vref2) at=80u
let vref_up_mv = vref_up * 1000
echo "vref_up_mv = $&vref_up_mv"
let ipd_vddd_absent_na = -idd_absent * 1e9
let ipd_vddd_lost_na = -idd_lost * 1e9
let vref_lost_mv = vref_lost * 1000
echo "ipd_vddd_absent_na = $&ipd_vddd_absent_na"
echo "ipd_vddd_lost_na = $&ipd_vddd_lost_na"
echo "vref_lost_mv = $&vref_lost_mv"
.endc
.end
