* two fingers each of M1, M2 and stage 2's gain device, as Magic extracts the flat macro
.subckt kudlna_macro VDD VSS VSSRF RFIN RFOUT LS LD IREF EN TRIM3 TRIM2 TRIM1 TRIM0
X0 LS xcas_g1 xcas_cas VSSRF sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15
X1 xcas_cas xcas_g1 LS VSSRF sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15
X2 xcas_cas vbc LD VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 LD vbc xcas_cas VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 xfb_d g VSS VSS sky130_fd_pr__nfet_01v8 ad=0.206 pd=1.58 as=0.3875 ps=3.12 w=1.25 l=0.15
X9 VSS g xfb_d VSS sky130_fd_pr__nfet_01v8 ad=0.3875 pd=3.12 as=0.206 ps=1.58 w=1.25 l=0.15
X5 g LD sky130_fd_pr__cap_mim_m3_1 l=18 w=18
C0 xcas_g1 VSSRF 0.21f
C1 LD VSS 18.3f
.ends
