* M1 as the schematic writes it, one line with nf and a continuation
.subckt lna_cascode RFIN VB1 VBC LS LD VDD VSS VSSRF
xm1 CAS G1 LS VSSRF sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=120
+ ad=43.5 as=44.2 pd=34.8 ps=40.4
xm2 LD VBC CAS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
+ ad=29 as=31 pd=12 ps=23
.ends lna_cascode
