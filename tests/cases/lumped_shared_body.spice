* two rppd units in series on one body, and a third unit whose body is coupled to it
.subckt shared_body A M B C D VSS
XR1 A M shared rppd w=1u l=2.6u
XR2 M B shared rppd w=1u l=2.6u
XR3 C D lone rppd w=1u l=2.6u
C1 shared VSS 8f
C2 shared A 4f
C3 shared lone 2f
C4 lone VSS 6f
.ends shared_body
