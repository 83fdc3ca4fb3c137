* four fingers of M1 and two of M2, as Magic extracts lna_cascode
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

* another cell with a source on a net of the same name
.subckt lna_fb LD G FB RFOUT VBP VDD VSS
X0 RFOUT G LS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends lna_fb
