* Cascoded PMOS mirror

.subckt ludref_mirror PG PC I1 I2 IOUT IB ISU EN ENB VDD VSS

* I1, three units
* 6/12 um units with about 0.67 V of overdrive keep IOUT to I2 within 0.2 % sigma
XM1A_1 A1_1 PG VDD VDD sg13_hv_pmos w=6u l=12u
XM1C_1 I1 PC A1_1 VDD sg13_hv_pmos w=4u l=2u
XM1A_2 A1_2 PG VDD VDD sg13_hv_pmos w=6u l=12u
XM1C_2 I1 PC A1_2 VDD sg13_hv_pmos w=4u l=2u
XM1A_3 A1_3 PG VDD VDD sg13_hv_pmos w=6u l=12u
XM1C_3 I1 PC A1_3 VDD sg13_hv_pmos w=4u l=2u

* I2, one unit
XM2A A2 PG VDD VDD sg13_hv_pmos w=6u l=12u
XM2C I2 PC A2 VDD sg13_hv_pmos w=4u l=2u

* IOUT, two units
* twice the current into an R5 of half the resistance halves the output resistance
XMOA_1 AO_1 PG VDD VDD sg13_hv_pmos w=6u l=12u
XMOC_1 IOUT PC AO_1 VDD sg13_hv_pmos w=4u l=2u
XMOA_2 AO_2 PG VDD VDD sg13_hv_pmos w=6u l=12u
XMOC_2 IOUT PC AO_2 VDD sg13_hv_pmos w=4u l=2u

* DVCC bias, half a unit
XMBA AB PG VDD VDD sg13_hv_pmos w=3u l=12u
XMBC IB PC AB VDD sg13_hv_pmos w=2u l=2u

* start-up sense branch, a quarter unit into the start-up's diode
* left uncascoded so it conducts before PC exists
XMSA ISU PG VDD VDD sg13_hv_pmos w=1.5u l=12u

* cascode bias, the sense current copied into a long PMOS diode
* 14 um of series length leaves the unit devices about 0.9 V of VSD
XMPN PC ISU VSS VSS sg13_hv_nmos w=1u l=4u
XMPD1 PD PC VDD VDD sg13_hv_pmos w=0.3u l=10u
XMPD2 PC PC PD VDD sg13_hv_pmos w=0.3u l=4u

* power-down
* EN low lifts PC to VDD and ENB empties the sense node
* 1/0.5 and 1/0.6 are the rated lengths for the full-supply gates, and 1 um
* is ample for nodes that carry about 1 uA
XMEP PC EN VDD VDD sg13_hv_pmos w=1u l=0.5u
XMES ISU ENB VSS VSS sg13_hv_nmos w=1u l=0.6u

.ends ludref_mirror
