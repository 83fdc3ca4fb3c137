* leaf two
.subckt two IBIAS A B OUT VSS
X0 OUT IBIAS A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 IBIAS VSS 2.0f
C1 A VSS 1f
C2 B VSS 0.5f
.ends
