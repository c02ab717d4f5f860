* Ludref supply currents
.include ip/ludref.spice

* VDD ramps up, EN rises at 15 us and falls at 45 us, code 16
* The deck starts from 0 V, because an operating point with every current
* at zero stalls the npn13G2's self-heating model at hot corners.
VDD vdd 0 PWL(0 0 10u {vdd})
VDDD vddd 0 {vddd}
VEN en_drive 0 PULSE(0 {vddd} 15u 2n 2n 30u 100u)
REN en_drive en 1k
RT4 vddd t4 1k
RT3 t3 0 1k
RT2 t2 0 1k
RT1 t1 0 1k
RT0 t0 0 1k
XDUT vdd vddd 0 en t4 t3 t2 t1 t0 vref ludref
XLOAD vref 0 cap_cmim w=36.45u l=36.45u

.control
save v(vref) i(vdd) i(vddd)
* Hold the step to 100 ns. The core's units run without self-heating, whose
* node left NaN in 40 to 60 ns steps at 125 C (see doc/design_notes.md).
tran 20n 80u 0 100n

* enabled, after wake-up
meas tran idd_on avg i(vdd) from=40u to=45u
meas tran iddd_on avg i(vddd) from=40u to=45u
meas tran vref_on find v(vref) at=45u
let iq_ua = -(idd_on + iddd_on) * 1e6
let vref_on_mv = vref_on * 1000
echo "iq_ua = $&iq_ua"
echo "vref_on_mv = $&vref_on_mv"

* powered down, 25 us after EN fell
meas tran idd_off avg i(vdd) from=70u to=80u
meas tran iddd_off avg i(vddd) from=70u to=80u
let ipd_na = -(idd_off + iddd_off) * 1e9
echo "ipd_na = $&ipd_na"
.endc
.end
