* kudlna bias: VB1 for M1, VBC for the cascode, VBP for the stage-2 load

.subckt lna_bias IBIAS EN VB1 VBC VBP VDD VSS

* p-channel diode, 2 units of w=4 (the stage-2 load is 48 of them)
xpd IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* VBP filter
* VBP reaches the load through 6.4 kohm and is held by 1 pF, so the diode's and
* the DAC's noise is cut above 25 MHz before the 24x mirror multiplies it.
xrp IBIAS VBP VSS sky130_fd_pr__res_high_po w=1.41 l=28.2
xcp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* M1 replica branch
xpm VB1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xnr VB1 VB1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* VB1 filter, 3.6 pF
xc1a VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1b VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* EN inverter
xpinv enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xninv enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VBC switch
xpbc VBC enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off state
* Pulling the diode node to VDD turns off the mirror as well, so the replica
* branch carries no current while VB1 is held low.
xpup IBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndb1 VB1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndbc VBC enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lna_bias
