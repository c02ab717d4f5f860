* schematic whose npn13G2 units disagree on self-heating
.subckt dummies A B Q VSS
XR1 A B VSS rppd w=1u l=2.6u
XQ1 Q Q VSS VSS npn13G2 Nx=1 selft=0
XQ3 Q Q VSS VSS npn13G2 Nx=1
.ends dummies
