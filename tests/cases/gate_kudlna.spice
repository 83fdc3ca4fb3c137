* four fingers of M1, two of M2 and four of stage 2's gain device, as Magic extracts
* lna_cascode and lna_fb
.subckt lna_cascode RFIN VB1 VBC LS LD VDD VSS VSSRF
X0 cas g1 LS VSSRF sky130_fd_pr__nfet_01v8 ad=0.4125 pd=3.08 as=0.775 ps=6.12 w=2.5 l=0.15
X1 LS g1 cas VSSRF sky130_fd_pr__nfet_01v8 ad=0.4125 pd=3.08 as=0.4125 ps=3.08 w=2.5 l=0.15
X2 cas g1 LS VSSRF sky130_fd_pr__nfet_01v8 ad=0.4125 pd=3.08 as=0.4125 ps=3.08 w=2.5 l=0.15
X3 LS g1 cas VSSRF sky130_fd_pr__nfet_01v8 ad=0.4125 pd=3.08 as=0.775 ps=6.12 w=2.5 l=0.15
X4 cas VBC LD VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X5 LD VBC cas VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X6 g1 RFIN sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X7 VB1 g1 VSS sky130_fd_pr__res_high_po_0p35 l=27
X8 deq VBC VSS VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=0.15
C0 g1 VSSRF 0.21f
C1 cas VSS 0.35f
.ends

.subckt lna_fb IN G FB OUT VBP VDD VSS
X0 VSS G d VSS sky130_fd_pr__nfet_01v8 ad=0.206 pd=1.58 as=0.3875 ps=3.12 w=1.25 l=0.15
X1 d G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.206 pd=1.58 as=0.206 ps=1.58 w=1.25 l=0.15
X2 VSS G d VSS sky130_fd_pr__nfet_01v8 ad=0.206 pd=1.58 as=0.206 ps=1.58 w=1.25 l=0.15
X3 d G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3875 pd=3.12 as=0.206 ps=1.58 w=1.25 l=0.15
X4 FB d VSS sky130_fd_pr__res_high_po_1p41 l=6.3
X5 d VBP VDD VDD sky130_fd_pr__pfet_01v8 ad=1.885 pd=13.58 as=1.885 ps=13.58 w=13 l=0.5
X6 G IN sky130_fd_pr__cap_mim_m3_1 l=18 w=18
C0 G VSS 1.2f
C1 d VSS 3.1f
.ends

