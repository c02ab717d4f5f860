* a capacitor whose value cannot be read
.subckt bad_value A B VSS
XR1 A B body1 rppd w=1u l=2.6u
C1 body1 VSS fourf
.ends bad_value
