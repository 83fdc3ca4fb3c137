* kudlna bias: VB1 for M1, VBC for the cascode, VBP for the stage-2 load

.subckt lna_bias IBIAS EN VB1 VBC VBP VDD VSS

* reference diode, takes IBIAS
* The p-channel mirrors are l=1. At l=0.15 they ran in weak inversion, and the
* copy's higher Vsd moved M1's current per IBIAS from -15% to +75% over the
* corners. Four fingers of 8 um keep IBIAS at 0.28 V or more for the DAC at ss,
* -20 C and 1.62 V.
xp0 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* M1 replica branch
* The replica is four of M1's 120 fingers of 2.5 um (1:30). xprep has 12
* fingers (3.0 IBIAS, 150 uA) because M1 runs below its replica at a given
* code. The trim's ends then sit near codes 0 and 12 rather than 1 and 14
* (ff_cold at IREF x1.2, ss_hot at IREF x0.8), which leaves room at the top
* for mismatch.
xprep VB1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=1 nf=12 ad=27.84 as=27.84 pd=198.96 ps=198.96
xnr VB1 VB1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32

* VB1 filter, 3.6 pF, a pole near 90 MHz with the replica's 1/gm of 480 ohm
xc1a VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1b VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* stage-2 load branch
* One finger of xp0 (IBIAS/4) feeds xnv, and xnv2 sinks 4 times that from xpd.
xpv nv IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnv nv nv VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnv2 pdn nv VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* VBP diode, two of the load's 13 um fingers at L 0.5 um, carrying IBIAS
xpd pdn pdn VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.5 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16

* VBP filter
* VBP reaches the load through 6.4 kohm and is held by 1 pF, so the diode's and
* the DAC's noise is cut above 25 MHz before the 24x mirror multiplies it.
xrp pdn VBP VSS sky130_fd_pr__res_high_po w=1.41 l=28.2
xcp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* EN inverter, minimum size
xpinv enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xninv enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VBC switch, carries only gate charge
xpbc VBC enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off state, small pulls that only hold nodes
* Pulling both diode nodes to VDD turns off every mirror, so no branch carries
* current while VB1 and VBC are held low.
xpup IBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpupd pdn EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndb1 VB1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndbc VBC enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lna_bias
