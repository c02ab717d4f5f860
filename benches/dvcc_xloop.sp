* Ludref DVCC alone: X-loop stability

* supply and enable at the shifters' VDD level, through 1 kOhm
VDD vdd 0 {vdd}
REN vdd en 1k
RENB enb 0 1k

* core nodes at their operating voltages through 10 kOhm
* V_BE1 falls 1.4 mV/K from 689 mV at 27 C, and Y1 sits I x R3 above Y2
BY2 y2_hold 0 V = 0.689 - 1.4m * (temper - 27)
BY1 y1_hold 0 V = 0.689 - 1.4m * (temper - 27) + 0.656m
RY1 y1_hold y1 10k
RY2 y2_hold y2 10k

* bias current from a cascoded half unit on PG, as the mirror feeds IB
* A fixed bench current would leave out the path from PG through IB to the
* sinks, which sets the loop gain below the crossover.
XMBA ab pg vdd vdd sg13_hv_pmos w=3u l=12u
XMBC ib pc ab vdd sg13_hv_pmos w=2u l=2u

* cascode bias from a long PMOS diode stack on a quarter-unit current, as in the mirror
XMPD1 pd pc vdd vdd sg13_hv_pmos w=0.3u l=10u
XMPD2 pc pc pd vdd sg13_hv_pmos w=0.3u l=4u
IPC pc 0 0.8u
RPC pc 0 100meg

* PG loaded by the mirror's gates: five units, the bias, the start-up sense
* and the correction's half unit
XMLOAD1 load1 pg vdd vdd sg13_hv_pmos w=6u l=12u
XMLOAD2 load2 pg vdd vdd sg13_hv_pmos w=6u l=12u
XMLOAD3 load3 pg vdd vdd sg13_hv_pmos w=6u l=12u
XMLOAD4 load4 pg vdd vdd sg13_hv_pmos w=6u l=12u
XMLOAD5 load5 pg vdd vdd sg13_hv_pmos w=6u l=12u
XMLOAD6 load6 pg vdd vdd sg13_hv_pmos w=3u l=12u
XMLOAD7 load7 pg vdd vdd sg13_hv_pmos w=1.5u l=12u
XMLOAD8 load8 pg vdd vdd sg13_hv_pmos w=3u l=12u
RLOAD1 load1 0 100k
RLOAD2 load2 0 100k
RLOAD3 load3 0 100k
RLOAD4 load4 0 100k
RLOAD5 load5 0 100k
RLOAD6 load6 0 200k
RLOAD7 load7 0 400k
RLOAD8 load8 0 200k

* running-state guesses
* PG at VDD with the tails and IB off is also a solution.
.nodeset v(pg)={vdd-1.4} v(xdut.dd)={vdd-1.4} v(xdut.sa)=1.4 v(xdut.sb)=1.4
.nodeset v(xdut.fo)=0.6 v(xdut.fd)=0.6 v(xdut.nc)=1.5 v(x)=0.7m

* the DVCC with R3 on X, broken between X and XS
XDUT y1 y2 x xs pg pc ib en enb vdd 0 ludref_dvcc
XR3 x 0 0 rppd w=10u l=7.4u
VZ xs x DC 0 AC 0
IZ 0 xs DC 0 AC 0

.control
* check the running state
op
let vx_mv = v(x) * 1000
let pg_v = v(pg)
let pc_v = v(pc)
echo "vx_mv = $&vx_mv"
echo "pg_v = $&pg_v"
echo "pc_v = $&pc_v"

* voltage injection, then current injection
alter vz acmag = 1
ac dec 40 1 1g
let tv = -v(x) / v(xs)
alter vz acmag = 0
alter iz acmag = 1
ac dec 40 1 1g
let id = -i(vz)
let ti = -id / (id + 1)
let tv = ac1.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let mag = abs(t)
let phase = cph(t) * 180 / pi
meas ac ugf_x_hz when mag = 1 fall = 1
meas ac phase_x_at find phase when mag = 1 fall = 1
let pm_x_deg = 180 + phase_x_at
let gain_x_db = db(mag[0])
echo "gain_x_db = $&gain_x_db"
echo "ugf_x_hz = $&ugf_x_hz"
echo "pm_x_deg = $&pm_x_deg"
.endc
.end
