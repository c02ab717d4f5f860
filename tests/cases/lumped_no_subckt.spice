* elements with no subcircuit around them
XR1 A B body1 rppd w=1u l=2.6u
C1 body1 VSS 1f
