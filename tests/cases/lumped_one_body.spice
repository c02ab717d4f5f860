* one rppd unit with its body on the bn terminal, as the kit's rppd names it
.subckt one_body A B W VSS
XR1 A B body1 rppd w=1u l=2.6u
XM1 W A VSS VSS sg13_lv_nmos w=1u l=0.5u
C1 body1 VSS 4f
C2 W body1 2f
C3 body1 A 1f
C4 A W 0.5f
Rtie body1 0 1e15
.ends one_body
