* lna_cascode: inductively degenerated cascode, first stage of kudlna

.subckt lna_cascode RFIN VB1 VBC LS LD VDD VSS VSSRF GAIN

* Two grounds. VSS carries the load's return (decap, de-Q, Cvbc) to the
* package's downbonds, whose bounce would otherwise reach the gate loop. What
* RFIN and M1 share with ground (bleed, damping, M1's substrate ring) returns
* on VSSRF, a pin of its own beside LS, so it moves with the degeneration's
* ground instead. M1's ring sits in its own substrate region. M2 stays on
* VSS, because its drain junction on LD would put the output's swing on VSSRF.

* input coupling, six 30 um units, about 11 pF
* The module carries a 7-10 pF share of the gate's series C for the Norton, so
* Cblk is raised until the two in series give the C that the match was built on.
* Bottom plates sit on RFIN, where their parasitic adds to the pad's rather
* than to the gate's C.
xcblk1 G1 RFIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblk2 G1 RFIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblk3 G1 RFIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblk4 G1 RFIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblk5 G1 RFIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblk6 G1 RFIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate bias, about 30 kohm
* Rg and Cblk set the start-up: at 100 kohm the supply current took 9.5 us to
* settle. Across the gate's 24 - j80 ohm, 30 kohm costs about 0.04 dB of NF.
* Resistors carry the names by width that Magic's generator draws and
* extracts, so the schematic runs the same models as the layout.
xrg VB1 G1 VSS sky130_fd_pr__res_high_po_0p35 l=27

* RFIN bleed, about 20 kohm to VSSRF
* With the module's series C the pad node would be held only by the pad's
* diode leakage; this sets it at 0 V. Across the gate's 28 - j80 ohm it
* costs about 0.06 dB of NF.
xrdc RFIN VSSRF VSS sky130_fd_pr__res_high_po_0p35 l=18

* input damping, 48 ohm (two Rs in parallel) and 105 fF from RFIN to VSSRF
* Finger by finger, as extracted, M1's source node resonates with Ls near
* 14 GHz and the input's real part goes to -0.5 ohm above it (mu -1.15).
* A 5 um Cs left mu at -1.1 at ss with res and cap low. Below 1/(w Rs Cs) the
* damping's conductance follows Rs, so halving Rs halves its cost in band
* (about 0.12 mS, 0.15 dB of NF) and keeps about 4 mS near 17 GHz.
xrs1 RFIN RSN VSS sky130_fd_pr__res_high_po_5p73 l=0.51
xrs2 RFIN RSN VSS sky130_fd_pr__res_high_po_5p73 l=0.51
xcs RSN VSSRF sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* input device: 120 fingers of 2.5 um at 13 uA/um, gm about 50 mS at 4.0 mA.
* The width is set by the match, not by noise: 200 um left Q_BP near 5 at the
* board side of the pad, 300 um brings it to about 3.6 with Ls = 1.2 nH.
* 2.5 um fingers for the gate poly, fed from one end at L 0.15: about 3.5 ohm
* for all 120 against 11.5 ohm for 60 of 5 um, which extraction leaves out.
xm1 CAS G1 LS VSSRF sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=120
+ ad=43.5 as=44.2 pd=34.8 ps=40.4
* cascode: 40 fingers, Miller gain gm1/gm2 about 1.2 with less capacitance on CAS
xm2 LD VBC CAS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
+ ad=29 as=31 pd=12 ps=23

* cascode gate decap, 1 pF, a few ohm at RF
xcvbc VBC VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* load de-Q and its temperature compensation
* Cq couples the resistors to LD so that Mq sees Vgs = VBC, and it is tuned
* out with the load coil. Mq in triode sets most of the load: its
* resistance rises hot, slow and at low supply, as gm falls.
* Cq 2.1 pF in two units, 31 ohm at 2.44 GHz against the 215 ohm behind it
xcq1 LD DEQ sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xcq2 LD DEQ sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xrq DEQ VSS VSS sky130_fd_pr__res_high_po_1p41 l=2
* Mq about 300 ohm in triode at Vgs = 1.8 V and Rq 770 ohm beside it; with the
* coil's own loss the load is about 165 ohm at 2.44 GHz, for 23 dB in stage 1
xmq DEQ VBC VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1
+ ad=0.725 as=0.725 pd=5.58 ps=5.58

* low-gain shunt on the load, on while GAIN is low
* In low gain Mlow ties DEQ to ground, so that Cq (31 ohm at 2.44 GHz) shunts
* LD and keeps its swing within M2's headroom at -10 dBm. Its source goes to
* VSS with the rest of the load's return. In a trial with a 20 um switch and
* no attenuator in lna_fb, the shunt returned on VSSRF bounced on VSSRF's own
* downbond, and S11 in low gain reached -6 dB with twice the nominal return
* (-10.3 dB on VSS).
xplow LOW GAIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnlow LOW GAIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlow DEQ LOW VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=0.58 ps=11.16

* supply decap, about 18 pF damped by 16 ohm against the 1 nH bond wire
* Rdd is l=0.51 because the generator draws l=0.5 as a 0.34 um body, under
* the 0.35 um that Magic's rules ask of a high-po resistor.
xcdd1 VDD DD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdd2 VDD DD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdd3 VDD DD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdd4 VDD DD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdd5 VDD DD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdd6 VDD DD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdd7 VDD DD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdd8 VDD DD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdd9 VDD DD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdd10 VDD DD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrdd1 DD VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.51
xrdd2 DD VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.51
xrdd3 DD VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.51
xrdd4 DD VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.51
xrdd5 DD VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.51
xrdd6 DD VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.51

.ends lna_cascode
