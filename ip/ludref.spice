* Ludref top level

.subckt ludref VDD VDDD VSS EN T4 T3 T2 T1 T0 VREF

* enable and trim shifters
* the EN shifter's pull-up makes it fall to off without VDDD
XLS_EN EN ENH ENL VDDD VDD VSS VSS ludref_ls
XLS_T0 T0 TH0 TL0 VDDD VDD VSS VDD ludref_ls
XLS_T1 T1 TH1 TL1 VDDD VDD VSS VDD ludref_ls
XLS_T2 T2 TH2 TL2 VDDD VDD VSS VDD ludref_ls
XLS_T3 T3 TH3 TL3 VDDD VDD VSS VDD ludref_ls
XLS_T4 T4 TH4 TL4 VDDD VDD VSS VDD ludref_ls

* reference loop
* X and XS meet only at the R3 terminal in the core
XDVCC Y1 Y2 X X PG PC IB ENH ENL VDD VSS ludref_dvcc
XCORE Y1 Y2 X VSS ludref_core
XMIRROR PG PC Y1 Y2 IOUT IB ISU ENH ENL VDD VSS ludref_mirror
XSTARTUP PG PC ISU ENH ENL VDD VSS ludref_startup

* curvature correction, half a unit more into Y1
XCURV PG PC Y1 VDD VSS ludref_curv

* output
XTRIM IOUT VREF TH0 TH1 TH2 TH3 TH4 TL0 TL1 TL2 TL3 TL4 VSS ludref_trim

.ends ludref
