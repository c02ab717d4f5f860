* a body net that also reaches the end of another resistor unit
.subckt body_on_resistor A B C VSS
XR1 A B body1 rppd w=1u l=2.6u
XR2 body1 C VSS rppd w=1u l=2.6u
C1 body1 VSS 1f
.ends body_on_resistor
