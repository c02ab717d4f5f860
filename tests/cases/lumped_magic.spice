* tiny, extracted by Magic
.subckt tiny Y X VSS
X0 Y net_1_0 VSS rppd l=2.6u w=1u b=0
X1 net_1_0 VSS VSS rppd l=2.6u w=1u b=0
X2 VSS VSS VSS rppd l=2.6u w=1u b=0
X3 X VSS VSS rppd l=7.4u w=10u b=0
Cw0 VSS net_0_5_1 4e-15
Cw1 VSS net_1_5_1 6e-15
Cw2 net_0_5_1 X 2e-15
Cw3 VSS net_2_5_1 1e-15
Cw4 net_3_5_1 Y 8e-15
Cw5 net_0_5_1 net_1_5_1 4e-15
Cw6 Y net_1_0 5e-16
Rfloat0 net_0_5_1 0 1e15
Rfloat1 net_1_5_1 0 1e15
Rfloat2 net_2_5_1 0 1e15
Rfloat3 net_3_5_1 0 1e15
.ends tiny
