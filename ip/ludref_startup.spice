* Start-up latch and injector

.subckt ludref_startup PG ISU EN ENB VDD VSS

* sense diode, the end of the mirror's cascode-bias branch
* same size as the mirror's copy of it
XMS1 ISU ISU VSS VSS sg13_hv_nmos w=1u l=4u

* sense switch, clears the latch once ISU carries current
* four times the diode's W/L, so a quarter of the nominal current already wins
XMS2 SUG ISU VSS VSS sg13_hv_nmos w=2u l=2u

* latch, inject state with SUG high
* Every short device here is at the rated length for 3.3 V of VGS (PMOS
* 0.5 um, NMOS 0.6 um). Only the latch's speed rests on them, so they stay 1 um wide.
XMP3 SUGB SUG VDD VDD sg13_hv_pmos w=1u l=0.5u
XMN3 SUGB SUG VSS VSS sg13_hv_nmos w=1u l=0.6u
* weak keeper, the sense switch must overpower it
XMP4 SUG SUGB VDD VDD sg13_hv_pmos w=0.3u l=10u
XMN4 SUG SUGB VSS VSS sg13_hv_nmos w=1u l=0.6u

* reset to the inject state while disabled
XMP5 SUG EN VDD VDD sg13_hv_pmos w=1u l=0.5u
XMN5 SUGB ENB VSS VSS sg13_hv_nmos w=1u l=0.6u

* power-up bias towards the inject state
* SUG follows a VDD ramp and SUGB stays low, so an enabled ramp starts the core
XCP SUG VDD cap_cmim w=6u l=6u
XCN SUGB VSS cap_cmim w=6u l=6u

* injector, enabled only with EN high
* long and narrow, so PG falls at a few V/us and the latch clears before VREF overshoots
XMI1 PG SUG INJ VSS sg13_hv_nmos w=0.3u l=10u
* 2/0.6 adds little resistance beside XMI1
XMI2 INJ EN VSS VSS sg13_hv_nmos w=2u l=0.6u

* wire loads
XCW_SUG SUG VSS cparasitic c=4f
XCW_SUGB SUGB VSS cparasitic c=4f
XCW_INJ INJ VSS cparasitic c=2f
XCW_ISU ISU VSS cparasitic c=3f

.ends ludref_startup
