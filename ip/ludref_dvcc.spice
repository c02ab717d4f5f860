* DVCC with class-A X follower

.subckt ludref_dvcc Y1 Y2 X XS PG PC IB EN ENB VDD VSS

* X device, one mirror unit and its cascode
* same W/L as the mirror unit, so I_X is the current the mirror copies
XMX1 XA PG VDD VDD sg13_hv_pmos w=6u l=12u
* wide cascode keeps headroom above X near 0 V
XMX2 X PC XA VDD sg13_hv_pmos w=4u l=2u

* tail sources, half a unit each
* uncascoded to leave pair A about 1 V of room at slow_cold
* Only the pairs' gm rests on the tail current, so the tails are short to
* keep their gate off PG, whose load sets the loop's crossover. 1.4/6 um
* copies half the X device's current at its VSG (1.5/6 um gave 6 % more,
* which moved DD 38 mV from PG).
XMTA SA PG VDD VDD sg13_hv_pmos w=1.4u l=6u
XMTB SB PG VDD VDD sg13_hv_pmos w=1.4u l=6u

* pair A on the core nodes
* 40/8 um puts the pair nearer weak inversion, which raises gm by a quarter
* at the same tail current, and its 320 um2 holds the offset near 0.35 mV sigma
XMA1 FO Y1 SA SA sg13_hv_pmos w=40u l=8u ng=2
XMA2 FD Y2 SA SA sg13_hv_pmos w=40u l=8u ng=2

* pair B on the X sense and ground
* same size as pair A so both convert alike
* bulk at VDD lifts SB by the body effect, which keeps FO and FD saturating pair B at fast_hot
XMB1 FD XS SB VDD sg13_hv_pmos w=40u l=8u ng=2
XMB2 FO VSS SB VDD sg13_hv_pmos w=40u l=8u ng=2

* bias diode fed by IB
* two thirds of a sink with 1.5 times its degeneration, so the sinks copy 1.5 IB
XRNB SNB VSS VSS rppd w=1u l=576u
XMNB IB IB SNB VSS sg13_hv_nmos w=8u l=8u

* folded sinks, 1.5 times IB
* each takes half of both tails plus a quarter-unit fold current
* 100 kOhm of degeneration (0.26 V) divides their threshold mismatch at
* VREF by 3.3. Gate area alone would need ten times as much, and its
* charge on IB held the fold nodes high for microseconds after EN rose.
XRN1 SN1 VSS VSS rppd w=1u l=384u
XMN1 FO IB SN1 VSS sg13_hv_nmos w=12u l=8u
XRN2 SN2 VSS VSS rppd w=1u l=384u
XMN2 FD IB SN2 VSS sg13_hv_nmos w=12u l=8u

* cascode bias from a quarter-unit copy into a long diode
* the long diode sets FO and FD near 0.65 V, above the sinks' VDSAT plus
* their degeneration and below pair B's gates plus threshold
* the copy is short, as the tails are
XMPC NC PG VDD VDD sg13_hv_pmos w=0.7u l=6u
XMNC NC NC VSS VSS sg13_hv_nmos w=0.7u l=30u

* folded cascodes
XMC1 PG NC FO VSS sg13_hv_nmos w=2u l=2u
XMC2 DD NC FD VSS sg13_hv_nmos w=2u l=2u

* load mirror at the unit's current density
* PG then sits at the X device's own VSG, which removes systematic offset
* IB follows PG through the mirror's bias copy, and the sinks pass that
* change to FO at once but to FD only through this mirror. 1/8 um puts the
* mirror's pole near 10 MHz, so the difference stays small at the crossover
* (2/16 um cost about 10 degrees of margin). Its share of the VREF spread
* is then about 1.3 mV by hand, with the wider pairs' gm.
XMPL1 DD DD VDD VDD sg13_hv_pmos w=1u l=8u
XMPL2 PG DD VDD VDD sg13_hv_pmos w=1u l=8u

* compensation on PG
* returned to VDD so supply steps move PG with the sources
* The gates on PG (about 550 um2, 1.7 pF) set most of the dominant pole. The
* cap's 0.34 pF holds the loop's margin at typical above 70 degrees.
XCC PG VDD cap_cmim w=15u l=15u

* power-down
* EN low lifts PG to VDD and ENB grounds the bias lines
* 0.5 um is the rated PMOS length for a full-supply gate, and 1 um lifts PG and XCC well within the off time
XMEN PG EN VDD VDD sg13_hv_pmos w=1u l=0.5u
* 0.6 um is the rated NMOS length, and 1 um is ample to ground a micro-amp bias line
XMEB IB ENB VSS VSS sg13_hv_nmos w=1u l=0.6u
* same as XMEB
XMEC NC ENB VSS VSS sg13_hv_nmos w=1u l=0.6u
* ENB also grounds the fold and tail nodes, which otherwise keep their running
* voltages for microseconds. A wake-up soon after EN fell then started from
* them and overshot by 19 mV at ss, -40 C and 3.6 V, against none after a
* long power-down.
XMEFO FO ENB VSS VSS sg13_hv_nmos w=1u l=0.6u
XMEFD FD ENB VSS VSS sg13_hv_nmos w=1u l=0.6u
XMESA SA ENB VSS VSS sg13_hv_nmos w=1u l=0.6u
XMESB SB ENB VSS VSS sg13_hv_nmos w=1u l=0.6u

.ends ludref_dvcc
