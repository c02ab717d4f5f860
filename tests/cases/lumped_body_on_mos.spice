* a body net that also reaches a MOS gate
.subckt body_on_mos A B W VSS
XR1 A B body1 rppd w=1u l=2.6u
XM1 W body1 VSS VSS sg13_lv_nmos w=1u l=0.5u
C1 body1 VSS 1f
.ends body_on_mos
