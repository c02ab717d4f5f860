* an rppd line cut short
.subckt garbled A B VSS
XR1 A rppd w=1u l=2.6u
C1 A VSS 1f
.ends garbled
