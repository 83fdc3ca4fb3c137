* two leaves joined on IBIAS and on A=B, as Magic extracts a flat macro
.subckt top VDD VSS IN OUT
X0 VSS ibias xone_n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 OUT ibias a VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 ibias VSS 12.5f
C1 ibias xone_n1 0.5f
C2 a VSS 3f
C3 IN OUT 1e-15
C4 VDD VSS 40f
C5 ibias ibias 9f
.ends
