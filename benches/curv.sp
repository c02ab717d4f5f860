* Ludref curvature correction strength

* the top level of ip/ludref.spice, with ammeters on the Y1 and IOUT feeds
.subckt ludref_probed VDD VDDD VSS EN T4 T3 T2 T1 T0 VREF
XLS_EN EN ENH ENL VDDD VDD VSS VSS ludref_ls
XLS_T0 T0 TH0 TL0 VDDD VDD VSS VDD ludref_ls
XLS_T1 T1 TH1 TL1 VDDD VDD VSS VDD ludref_ls
XLS_T2 T2 TH2 TL2 VDDD VDD VSS VDD ludref_ls
XLS_T3 T3 TH3 TL3 VDDD VDD VSS VDD ludref_ls
XLS_T4 T4 TH4 TL4 VDDD VDD VSS VDD ludref_ls
XDVCC Y1 Y2 X X PG PC IB ENH ENL VDD VSS ludref_dvcc
XCORE Y1 Y2 X VSS ludref_core
XMIRROR PG PC I1 Y2 IOUT IB ISU ENH ENL VDD VSS ludref_mirror
XSTARTUP PG PC ISU ENH ENL VDD VSS ludref_startup
XCURV PG PC IC VDD VSS ludref_curv
XTRIM TOP VREF TH0 TH1 TH2 TH3 TH4 TL0 TL1 TL2 TL3 TL4 VSS ludref_trim
VA1 I1 Y1 0
VAC IC Y1 0
VAO IOUT TOP 0
.ends ludref_probed

.include benches/nodeset.spice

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

XDUT vdd vddd 0 en t4 t3 t2 t1 t0 vref ludref_probed
XLOAD vref 0 cap_cmim w=36.45u l=36.45u

.control
save v(xdut.x) v(xdut.y1) v(vref) v.xdut.va1#branch v.xdut.vac#branch v.xdut.vao#branch

* check the running state at the corner's temperature
op
let vx_mv = v(xdut.x) * 1000
echo "vx_mv = $&vx_mv"

* Q1's current from the feeds into Y1 less RC's
* IOUT is two mirror units (2 I) into 200 string segments of two units in
* parallel, so VREF is I across 200 units. RC is 140 of the same units
* (ip/ludref_core.py), so I_RC / I = (200 / 140) V(Y1) / V(VREF), with
* I = IOUT / 2.
dc temp -40 125 82.5
let ifeed = v.xdut.va1#branch + v.xdut.vac#branch
let irc = 200 / 140 * v(xdut.y1) / v(vref) * v.xdut.vao#branch / 2
let iq1 = ifeed - irc
let kc = v.xdut.vac#branch / (v.xdut.vao#branch / 2)
let iq1_cold_ua = iq1[0] * 1e6
let iq1_hot_ua = iq1[2] * 1e6
let irc_cold_ua = irc[0] * 1e6
let irc_hot_ua = irc[2] * 1e6
let kc_cold = kc[0]
let kc_hot = kc[2]
echo "iq1_cold_ua = $&iq1_cold_ua"
echo "iq1_hot_ua = $&iq1_hot_ua"
echo "irc_cold_ua = $&irc_cold_ua"
echo "irc_hot_ua = $&irc_hot_ua"
echo "kc_cold = $&kc_cold"
echo "kc_hot = $&kc_hot"

* exponent of Q1's current against absolute temperature
let alpha = ln(iq1_hot_ua / iq1_cold_ua) / ln(398.15 / 233.15)
echo "alpha = $&alpha"
.endc
.end
