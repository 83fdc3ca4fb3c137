* lna_cascode alone: input impedance at the board side of the RFIN pad, and its bias
.include fixture.sp

vdd board 0 {vdd}
xpkg board rfin_board vdd_chip vss_chip vssrf_chip rfin package

* 50 ohm source into the pad
vsrc src 0 dc 0 ac 1
rsrc src rfin_board 50
cw_rfin rfin vssrf_chip 20f

* stage 1 and its coils, as in cells/kudlna.sp, Ls to the module ground
xgain gain gain_pin
xdut rfin vb1 vbc ls ld vdd_chip vss_chip vssrf_chip gain lna_cascode
lls ls ls_r 1.2n
rls ls_r 0 1.53
lld vdd_chip ld_r 14.5n
rld ld_r ld 18.52

* VB1 from lna_bias's replica, four of M1's fingers at 3.0 IBIAS of code 6 (IBIAS 47.9 uA)
* The fingers are separate devices, as lna_bias draws and extracts them.
ivb1 vdd_chip vb1 143.75u
rvb1 vdd_chip vb1 10meg
xnr1 vb1 vb1 vss_chip vss_chip sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnr2 vb1 vb1 vss_chip vss_chip sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnr3 vb1 vb1 vss_chip vss_chip sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnr4 vb1 vb1 vss_chip vss_chip sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xc1a vb1 vss_chip sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1b vb1 vss_chip sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw_vb1 vb1 vss_chip 30.9f

* VBC at VDD through the bias switch
rvbc vdd_chip vbc 1k
cw_vbc vbc vss_chip 13.7f

* stage 2 input: its coupling MIM into the gain device's gate
* The 1 Mohm only gives the gate node a DC path for the operating point.
xcc ld g2 sky130_fd_pr__cap_mim_m3_1 w=18 l=18
cg2 g2 vss_chip 60f
rg2 g2 vss_chip 1meg
cw_ld ld vss_chip 18.3f

.control
op
let ls_ma = 1000*i(lls)
let vcas_v = v(xdut.cas)
let vb1_v = v(vb1)
print ls_ma vcas_v vb1_v

* impedance seen from the board, fitted by kudlna.gate over 2.1-2.8 GHz
ac lin 71 2.1g 2.8g
let z_in = v(rfin_board)/((v(src) - v(rfin_board))/50)
let re_ohm = real(z_in)
let im_ohm = imag(z_in)
wrdata gate_z.txt re_ohm im_ohm
.endc
.end
