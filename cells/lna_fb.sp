* lna_fb: resistive shunt-feedback second stage, drives the mixer input

.subckt lna_fb IN G FB OUT VBP VDD VSS

* input coupling, about 20 times the gate's own capacitance
xcc IN G sky130_fd_pr__cap_mim_m3_1 w=32 l=32
cwire_g G VSS 15f

* gain device: 8 fingers of 5 um at 1.2 mA, gm about 10 mS
xmn D G VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=6 as=7 pd=3 ps=13

* current-source load: 48 units of the bias diode's w=4 l=0.15, 24 times IBIAS
xmp D VBP VDD VDD sky130_fd_pr__pfet_01v8 w=192 l=0.15 nf=48
+ ad=28 as=29 pd=14 ps=24
cwire_d D VSS 20f

* shunt feedback, also the gate's DC bias (G sits at the drain voltage)
xrf D FB VSS sky130_fd_pr__res_high_po w=1.41 l=6.3

* output coupling into the mixer, 13 ohm at 2.44 GHz
xco D OUT sky130_fd_pr__cap_mim_m3_1 w=50 l=50
cwire_out OUT VSS 20f

.ends lna_fb
