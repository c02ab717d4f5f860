* Ludref loop stability
.include benches/nodeset_loop.spice

* supplies
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}

* EN high and code 16 through 1 kOhm and the shifters
VEN en_drive 0 {vddd}
REN en_drive en 1k
VT4 t4_drive 0 {vddd}
RT4 t4_drive t4 1k
RT3 t3 0 1k
RT2 t2 0 1k
RT1 t1 0 1k
RT0 t0 0 1k
XLS_EN en enh enl vddd vdd 0 0 ludref_ls
XLS_T0 t0 th0 tl0 vddd vdd 0 vdd ludref_ls
XLS_T1 t1 th1 tl1 vddd vdd 0 vdd ludref_ls
XLS_T2 t2 th2 tl2 vddd vdd 0 vdd ludref_ls
XLS_T3 t3 th3 tl3 vddd vdd 0 vdd ludref_ls
XLS_T4 t4 th4 tl4 vddd vdd 0 vdd ludref_ls

* reference loop, broken in the PG line between the DVCC and the mirror
XDVCC y1 y2 x x pgd pc ib enh enl vdd 0 ludref_dvcc
XCORE y1 y2 x 0 ludref_core
XMIRROR pgm pc y1 y2 iout ib isu enh enl vdd 0 ludref_mirror
XSTARTUP pgd pc isu enh enl vdd 0 ludref_startup
XCURV pgm pc y1 vdd 0 ludref_curv
XTRIM iout vref th0 th1 th2 th3 th4 tl0 tl1 tl2 tl3 tl4 0 ludref_trim
XLOAD vref 0 cap_cmim w=36.45u l=36.45u
VZ pgm pgd DC 0 AC 1
IZ 0 pgm DC 0 AC 0

* lone DVCC for the X loop
* Y1 and Y2 follow the reference's own operating point through 10 kOhm,
* and a mirror with its start-up sense and the correction's copy loads PG
* as in the reference
EY1 y1_hold 0 y1 0 1
RY1 y1_hold y1x 10k
EY2 y2_hold 0 y2 0 1
RY2 y2_hold y2x 10k
XDVCCX y1x y2x xx xsx pgx pcx ibx enh enl vdd 0 ludref_dvcc
XR3X xx 0 0 rppd w=10u l=7.4u
XMIRRORX pgx pcx i1x i2x ioutx ibx isux enh enl vdd 0 ludref_mirror
XSTARTUPX pgx pcx isux enh enl vdd 0 ludref_startup
XCURVX pgx pcx i1x vdd 0 ludref_curv
* 3.5 units of I1 into 60 kOhm hold I1X near V(Y1)
RI1X i1x 0 60k
RI2X i2x 0 200k
* two IOUT units into about the paired string's 75 kOhm
ROUTX ioutx 0 75k
VZX xsx xx DC 0 AC 0
IZX 0 xsx DC 0 AC 0

.control
* check the running state
op
let vx_mv = v(x) * 1000
let vxx_mv = v(xx) * 1000
echo "vx_mv = $&vx_mv"
echo "vxx_mv = $&vxx_mv"

* reference loop: voltage, then current injection
ac dec 40 10 1g
let tv = -v(pgd) / v(pgm)
alter vz acmag = 0
alter iz acmag = 1
ac dec 40 10 1g
let id = -i(vz)
let ti = -id / (id + 1)
let tv = ac1.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let mag = abs(t)
let phase = cph(t) * 180 / pi
meas ac ugf_hz when mag = 1 fall = 1
meas ac phase_at find phase when mag = 1 fall = 1
let pm_deg = 180 + phase_at
let gain_db = db(mag[0])
let ugf_khz = ugf_hz / 1000
echo "gain_db = $&gain_db"
echo "ugf_hz = $&ugf_hz"
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"

* X loop: voltage, then current injection
alter iz acmag = 0
alter vzx acmag = 1
ac dec 40 10 1g
let tvx = -v(xx) / v(xsx)
alter vzx acmag = 0
alter izx acmag = 1
ac dec 40 10 1g
let idx = -i(vzx)
let tix = -idx / (idx + 1)
let tvx = ac3.tvx
let tx = (tvx * tix - 1) / (tvx + tix + 2)
let magx = abs(tx)
let phasex = cph(tx) * 180 / pi
meas ac ugf_x_hz when magx = 1 fall = 1
meas ac phase_x_at find phasex when magx = 1 fall = 1
let pm_x_deg = 180 + phase_x_at
let gain_x_db = db(magx[0])
echo "gain_x_db = $&gain_x_db"
echo "ugf_x_hz = $&ugf_x_hz"
echo "pm_x_deg = $&pm_x_deg"
.endc
.end
