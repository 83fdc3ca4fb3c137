* lna_fb: resistive shunt-feedback second stage, drives the mixer input

.subckt lna_fb IN G FB OUT VBP VDD VSS GAIN

* input coupling, 0.66 pF as two capacitors in series, about ten times the
* gate's own capacitance. With 2.1 pF the gate's pole fell to 44 MHz and the
* loop kept only 47 degrees at ss_hot.
* Their middle node MID is the low-gain attenuator's tap. In low gain Mlow
* grounds MID, so Cc1 (1.82 pF) shunts LD and MID keeps only a fraction of
* LD's swing, while G sees only Cc2 (1.04 pF) to ground and the loop keeps
* its margin. A switched MIM from G to VSS would put 2.7 pF on G instead.
* Cc1's bottom plate is on IN, so its parasitic joins stage 1's tank, and
* Cc2's on MID, to keep it off G, whose capacitance sets the loop's pole.
xcc1 MID IN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2 G MID sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6

* gain device: 25 fingers of 1.6 um at 1.2 mA, gm about 10 mS. Fed from one end at
* L 0.15, the gate poly is about 13 ohm (18 ohm at res high), where 8 fingers of 5 um
* had 86 ohm that extraction leaves out. Narrow fingers have a higher Vth and less gm,
* so we take the widest that keep the poly under 15 ohm (20 at res high) at exactly
* 40 um. 32 fingers of 1.25 um gave about 0.25 dB less stage-2 gain at ss_hot_low.
* Junction figures are the drawn stripes', perimeters with the gate edges as Magic
* extracts them.
xmn D G VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=25
+ ad=6.83 as=6.83 pd=50.14 ps=50.14

* current-source load: 48 fingers of the VBP diode's 13 um, 24 times IBIAS.
* L is 0.5 um because at 0.15 um the load's current followed its Vsd, which is
* VDD less stage 2's own Vgs, and ran from 0.85 to 1.83 mA over the corners.
xmp D VBP VDD VDD sky130_fd_pr__pfet_01v8 w=624 l=0.5 nf=48
+ ad=90.5 as=94.3 pd=14 ps=41

* shunt feedback, 1.7 kohm, also the gate's DC bias (G sits at the drain voltage).
* It barely loads the drain at RF, where the 50 ohm port and mixer set the gain.
* Named by its width as Magic's generator draws and extracts it.
xrf D FB VSS sky130_fd_pr__res_high_po_1p41 l=6.3

* output coupling into the mixer, 5 pF in three units, 13 ohm at 2.44 GHz
xco1 D OUT sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xco2 D OUT sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xco3 D OUT sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* low-gain attenuator switch, on while GAIN is low
* Its off capacitance at MID costs high gain 0.1 to 0.4 dB of S21, so it is no
* wider than the -10 dBm compression needs.
xplow LOW GAIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnlow LOW GAIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlow MID LOW VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16
+ ad=11.6 as=13.05 pd=4.64 ps=15.22

.ends lna_fb
