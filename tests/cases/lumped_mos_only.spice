* a cascoded copy and its dummy, with no resistor to lump
.subckt copy PG PC OUT VDD VSS
X0 a PG VDD VDD sg13_hv_pmos w=6u l=12u
X1 OUT PC a VDD sg13_hv_pmos w=4u l=2u
X2 VDD VDD VDD VDD sg13_hv_pmos w=6u l=12u
C0 PG VSS 3f
C1 a OUT 0.5f
.ends copy
