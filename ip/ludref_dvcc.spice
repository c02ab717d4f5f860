* DVCC with class-A X follower

.subckt ludref_dvcc Y1 Y2 X XS PG PC IB EN ENB VDD VSS

* X device, one mirror unit and its cascode
* same W/L as the mirror unit, so I_X is the current the mirror copies
XMX1 XA PG VDD VDD sg13_hv_pmos w=4u l=8u
* wide cascode keeps headroom above X near 0 V
XMX2 X PC XA VDD sg13_hv_pmos w=4u l=2u

* tail sources, half a unit each
* uncascoded to leave pair A about 0.9 V of room at slow_cold
XMTA SA PG VDD VDD sg13_hv_pmos w=2u l=8u
XMTB SB PG VDD VDD sg13_hv_pmos w=2u l=8u

* pair A on the core nodes
* 80 um2 a device holds the offset near 0.7 mV, and weak inversion keeps VSG low
XMA1 FO Y1 SA SA sg13_hv_pmos w=10u l=4u ng=2
XMA2 FD Y2 SA SA sg13_hv_pmos w=10u l=4u ng=2

* pair B on the X sense and ground
* same size as pair A so both convert alike
* bulk at VDD lifts SB by the body effect, which keeps FO and FD saturating pair B at fast_hot
XMB1 FD XS SB VDD sg13_hv_pmos w=10u l=4u ng=2
XMB2 FO VSS SB VDD sg13_hv_pmos w=10u l=4u ng=2

* bias diode fed by IB
XMNB IB IB VSS VSS sg13_hv_nmos w=4u l=4u

* folded sinks, 1.5 times IB
* each takes half of both tails plus a quarter-unit fold current
XMN1 FO IB VSS VSS sg13_hv_nmos w=6u l=4u
XMN2 FD IB VSS VSS sg13_hv_nmos w=6u l=4u

* cascode bias from a quarter-unit copy into a long diode
* the long diode sets FO and FD near 0.35 V, below pair B's gates plus threshold
XMPC NC PG VDD VDD sg13_hv_pmos w=1u l=8u
XMNC NC NC VSS VSS sg13_hv_nmos w=0.7u l=10u

* folded cascodes
XMC1 PG NC FO VSS sg13_hv_nmos w=2u l=2u
XMC2 DD NC FD VSS sg13_hv_nmos w=2u l=2u

* load mirror at the unit's current density
* PG then sits at the X device's own VSG, which removes systematic offset
XMPL1 DD DD VDD VDD sg13_hv_pmos w=1u l=8u
XMPL2 PG DD VDD VDD sg13_hv_pmos w=1u l=8u

* compensation on PG
* returned to VDD so supply steps move PG with the sources
XCC PG VDD cap_cmim w=40u l=40u

* power-down
* EN low lifts PG to VDD and ENB grounds the bias lines
XMEN PG EN VDD VDD sg13_hv_pmos w=1u l=0.45u
XMEB IB ENB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMEC NC ENB VSS VSS sg13_hv_nmos w=1u l=0.45u

* wire loads
XCW_PG PG VSS cparasitic c=30f
XCW_XA XA VSS cparasitic c=3f
XCW_SA SA VSS cparasitic c=8f
XCW_SB SB VSS cparasitic c=8f
XCW_FO FO VSS cparasitic c=8f
XCW_FD FD VSS cparasitic c=8f
XCW_DD DD VSS cparasitic c=4f
XCW_NC NC VSS cparasitic c=5f
XCW_IB IB VSS cparasitic c=5f

.ends ludref_dvcc
