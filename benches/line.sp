* Ludref line regulation
.include ip/ludref.spice
.include benches/nodeset.spice

* The project's reltol of 1e-4 allows 50 uV of error at 0.5 V, as large as
* the tens of uV that the sweep measures, so this deck tightens it.
.option reltol=1e-6

* supplies
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}

* EN high and code 16, through 1 kOhm
VEN en_drive 0 {vddd}
REN en_drive en 1k
VT4 t4_drive 0 {vddd}
RT4 t4_drive t4 1k
RT3 t3 0 1k
RT2 t2 0 1k
RT1 t1 0 1k
RT0 t0 0 1k

XDUT vdd vddd 0 en t4 t3 t2 t1 t0 vref ludref
XLOAD vref 0 cap_cmim w=36.45u l=36.45u

.control
* check the running state at the corner's supply
op
let vref_mv = v(vref) * 1000
let vx_mv = v(xdut.x) * 1000
echo "vref_mv = $&vref_mv"
echo "vx_mv = $&vx_mv"

* sweep the supply
dc vdd 2.7 3.6 0.05
wrdata line.txt v(vref)
* take the span from the vector, because meas rounds its results to 0.1 uV
let reg = (vecmax(v(vref)) - vecmin(v(vref))) / 0.9 * 1000
echo "reg_mv_per_v = $&reg"
.endc
.end
