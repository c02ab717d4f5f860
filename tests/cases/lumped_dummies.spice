* one rppd unit and one npn13G2 in use, and a dummy of each on VSS
.subckt dummies A B Q VSS
XR1 A B body1 rppd w=1u l=2.6u
XR2 VSS VSS VSS rppd w=1u l=2.6u
XQ1 Q Q VSS VSS npn13g2 nx=1
XQ2 VSS VSS VSS VSS npn13g2 nx=1
C1 body1 VSS 4f
Rtie body1 0 1e15
.ends dummies
