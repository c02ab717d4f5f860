* one unit between two ports, so Magic's labels cannot be told apart
.subckt two_ports Y X VSS
X0 Y X VSS rppd l=2.6u w=1u b=0
Cw0 VSS net_0_5_1 4e-15
Rfloat0 net_0_5_1 0 1e15
.ends two_ports
