* Start-up, proportional injector with supply-return preset

* PC is a port because the cascode bias must come down with PG. Pulled only
* by PG, the cascoded copies waited about 0.4 us for PC while the DVCC's
* uncascoded tails already ran, so the DVCC drove PG past its operating point.
.subckt ludref_startup PG PC ISU EN ENB VDD VSS

* sense diode, the end of the mirror's cascode-bias branch
* same size as the mirror's copy of it
XMS1 ISU ISU VSS VSS sg13_hv_nmos w=1u l=4u

* sense switch, eight times the diode
* Eight final sense currents against the reference current end the
* injection short of the operating point at every corner and supply.
XMS2 SUG ISU VSS VSS sg13_hv_nmos w=8u l=4u

* reference current into SUG, only while injecting and enabled
* 340 kOhm from VDD sets the hand-over as a ratio of two rppd currents, so
* the resistor corners cancel. VDD moves it most: the current grows 1.5 times
* from 2.7 to 3.6 V.
XRK VDD KA VSS rppd w=1u l=1300u
XMK KA SUGB KB VDD sg13_hv_pmos w=2u l=0.5u
* 2 um long keeps its leakage into SUG far below the power-down limit at 125 C
XMKE KB ENB SUG VDD sg13_hv_pmos w=2u l=2u

* diode of the reference current less the sense current
XMD SUG SUG VSS VSS sg13_hv_nmos w=2u l=2u

* injectors, copies of the diode on PG and PC
* The injection falls to zero as the sense current reaches the reference, so
* the loop finishes from below and no latch has to clear in time.
* 1.25 times the diode. A 2/2 um copy of a 260 kOhm reference pulled PG down
* faster than the DVCC's bias could follow, and VREF overshot by 43 mV at ss,
* -40 C and 3.6 V.
XMI1 PG SUG INJ VSS sg13_hv_nmos w=2.5u l=2u
* half of XMI1 brings PC to its level while PG falls
XMI3 PC SUG INJ VSS sg13_hv_nmos w=1.25u l=2u
* 2/0.6 adds little resistance below both
XMI2 INJ EN VSS VSS sg13_hv_nmos w=2u l=0.6u

* latch, SUGB low injects
* XMN3 holds the inject state while the diode carries current, and the weak
* pull-up clears it once the sense current has taken over. SUGB high then
* cuts the reference current, so the start-up draws nothing once the core runs.
XMN3 SUGB SUG VSS VSS sg13_hv_nmos w=2u l=2u
* weak pull-up from the run memory, off while disabled
XMPW SW VSS VL VDD sg13_hv_pmos w=0.3u l=10u
XMPWE SUGB ENB SW VDD sg13_hv_pmos w=1u l=0.5u
XMN4 SUG SUGB VSS VSS sg13_hv_nmos w=1u l=0.6u

* reset to the inject state while disabled
XMN5 SUGB ENB VSS VSS sg13_hv_nmos w=1u l=0.6u
* keeps SUGB low against the coupling of a fast VDD ramp
XCN SUGB VSS cap_cmim w=4u l=4u

* run memory
* VL is charged only by a copy of PG, so it reaches VDD only once the core
* runs, and it follows a VDD dip down within a junction drop of the copy's
* drain. SUGB can rise no higher than VL, so when VDD returns the reference
* current flows again and sets the inject state, after a 1 us return as after
* a 10 us one. A loss of current with VDD in range is not re-armed.
XMV VL PG VDD VDD sg13_hv_pmos w=0.5u l=12u
XCV VL VSS cap_cmim w=10u l=10u

.ends ludref_startup
