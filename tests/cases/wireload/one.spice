* leaf one
.subckt one IN IBIAS VDD VSS
X0 VSS IBIAS n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 IBIAS VSS 4f
C1 IBIAS n1 0.5f
C2 VDD VSS 15f
.ends
