* Cascoded PMOS mirror

.subckt ludref_mirror PG PC I1 I2 IOUT IB ISU EN ENB VDD VSS

* I1, three units
* L = 8 um and about 0.6 V of overdrive keep the copies within 0.5 % sigma
XM1A_1 A1_1 PG VDD VDD sg13_hv_pmos w=4u l=8u
XM1C_1 I1 PC A1_1 VDD sg13_hv_pmos w=4u l=2u
XM1A_2 A1_2 PG VDD VDD sg13_hv_pmos w=4u l=8u
XM1C_2 I1 PC A1_2 VDD sg13_hv_pmos w=4u l=2u
XM1A_3 A1_3 PG VDD VDD sg13_hv_pmos w=4u l=8u
XM1C_3 I1 PC A1_3 VDD sg13_hv_pmos w=4u l=2u

* I2, one unit
XM2A A2 PG VDD VDD sg13_hv_pmos w=4u l=8u
XM2C I2 PC A2 VDD sg13_hv_pmos w=4u l=2u

* IOUT, one unit
XMOA AO PG VDD VDD sg13_hv_pmos w=4u l=8u
XMOC IOUT PC AO VDD sg13_hv_pmos w=4u l=2u

* DVCC bias, half a unit
XMBA AB PG VDD VDD sg13_hv_pmos w=2u l=8u
XMBC IB PC AB VDD sg13_hv_pmos w=2u l=2u

* start-up sense branch, a quarter unit into the start-up's diode
* left uncascoded so it conducts before PC exists
XMSA ISU PG VDD VDD sg13_hv_pmos w=1u l=8u

* cascode bias, the sense current copied into a long PMOS diode
* 14 um of series length leaves the unit devices about 0.9 V of VSD
XMPN PC ISU VSS VSS sg13_hv_nmos w=1u l=4u
XMPD1 PD PC VDD VDD sg13_hv_pmos w=0.3u l=10u
XMPD2 PC PC PD VDD sg13_hv_pmos w=0.3u l=4u

* power-down
* EN low lifts PC to VDD and ENB empties the sense node
XMEP PC EN VDD VDD sg13_hv_pmos w=1u l=0.45u
XMES ISU ENB VSS VSS sg13_hv_nmos w=1u l=0.45u

* wire loads
XCW_PG PG VSS cparasitic c=40f
XCW_PC PC VSS cparasitic c=30f
XCW_I1 I1 VSS cparasitic c=10f
XCW_I2 I2 VSS cparasitic c=10f
XCW_IOUT IOUT VSS cparasitic c=15f
XCW_IB IB VSS cparasitic c=10f
XCW_ISU ISU VSS cparasitic c=5f
XCW_A1_1 A1_1 VSS cparasitic c=2f
XCW_A1_2 A1_2 VSS cparasitic c=2f
XCW_A1_3 A1_3 VSS cparasitic c=2f
XCW_A2 A2 VSS cparasitic c=2f
XCW_AO AO VSS cparasitic c=2f
XCW_AB AB VSS cparasitic c=2f
XCW_PD PD VSS cparasitic c=1f

.ends ludref_mirror
