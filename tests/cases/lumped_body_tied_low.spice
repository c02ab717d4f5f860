* a body net held to ground by a low resistance, which is no float tie
.subckt body_tied_low A B VSS
XR1 A B body1 rppd w=1u l=2.6u
Rleak body1 0 1meg
C1 body1 VSS 1f
.ends body_tied_low
