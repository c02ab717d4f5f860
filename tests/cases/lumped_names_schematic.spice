* schematic of the cascoded copy, whose copy and cascode have one match each
.subckt copy PG PC OUT VDD VSS
XMA a PG VDD VDD sg13_hv_pmos w=6u l=12u
XMC OUT PC a VDD sg13_hv_pmos w=4u l=2u
XMD1 VDD VDD VDD VDD sg13_hv_pmos w=6u l=12u
XMD2 VDD VDD VDD VDD sg13_hv_pmos w=6u l=12u
.ends copy
