* kudlna block measurements for kudlna.model: both stages on one bias chain
.include fixture.sp

* The coils and wire loads of kudlna_core come in as parameters from kudlna.model,
* which writes the coils' series R from L and the coils' Q, not from the top netlist.
.param ls=1.2n rls=1.53 ld=14.5n rld=18.52
.param cw_rfin=20f cw_ibias=30.7f cw_vb1=30.9f cw_vbc=13.7f cw_vbp=1.5f cw_ld=18.3f cw_rfout=20f

* supply, one bond wire, a sense source for each block, and the package's
* ground return shared by both stages
vdd board 0 {vdd}
xfeed board vdd_chip vdd_feed
xreturn vss_chip ground_return
xrfreturn vssrf_chip rf_ground_return
vsense_dac vdd_chip vdd_dac 0
vsense_bias vdd_chip vdd_bias 0
vsense_s1 vdd_chip vdd_s1 0
vsense_s2 vdd_chip vdd_s2 0

* bias chain
xiref iref iref_source
xpins en t3 t2 t1 t0 static_pins
xgain gain gain_pin
xdac iref t3 t2 t1 t0 en ibias_dac vdd_dac vss_chip lna_trimdac
vsense_ibias ibias_dac ibias 0
xbias ibias en vb1 vbc vbp vdd_bias vss_chip lna_bias
cw_ibias ibias vss_chip {cw_ibias}
cw_vb1 vb1 vss_chip {cw_vb1}
cw_vbc vbc vss_chip {cw_vbc}
cw_vbp vbp vss_chip {cw_vbp}

* stage 1 with the pad's ESD at RFIN and its coils, Ls to the module ground
xesd rfin vdd_chip vssrf_chip esd_pad
cw_rfin rfin vssrf_chip {cw_rfin}
xcas rfin vb1 vbc ls ld vdd_s1 vss_chip vssrf_chip gain lna_cascode
lls ls ls_r {ls}
rls ls_r 0 {rls}
lld vdd_s1 ld_r {ld}
rld ld_r ld {rld}
cw_ld ld vss_chip {cw_ld}

* stage 2, FB on G as in kudlna
xfb in2 g2 g2 out2 vbp vdd_s2 vss_chip gain lna_fb
cw_rfout out2 vss_chip {cw_rfout}

* 50 ohm ports, noiseless; port 2 is AC-coupled since LD sits near VDD,
* and port 3 holds IN at VDD, where LD sits, behind lna_fb's own coupling C.
* Port 1 is on the module ground, the others on the chip's VSS.
vp1 p1 0 dc 0 ac 0
rp1 p1 rfin 50 noisy=0
vp2 p2 vss_chip dc 0 ac 0
rp2 p2 p2c 50 noisy=0
cp2 p2c ld 1u
vp3 p3 vss_chip dc {vdd} ac 0
rp3 p3 in2 50 noisy=0
vp4 p4 vss_chip dc 0 ac 0
rp4 p4 out2 50 noisy=0

.options sparse

.control
op
let idd_dac_ma = 1000*i(vsense_dac)
let idd_bias_ma = 1000*i(vsense_bias)
let idd_stage1_ma = 1000*i(vsense_s1)
let idd_stage2_ma = 1000*i(vsense_s2)
let ibias_ua = -1e6*i(vsense_ibias)
let vb1_v = v(vb1)
let vbc_v = v(vbc)
let vbp_v = v(vbp)
print idd_dac_ma idd_bias_ma idd_stage1_ma idd_stage2_ma ibias_ua vb1_v vbc_v vbp_v

* port voltages and currents into the blocks, one port driven at a time
alter vp1 acmag = 1
ac lin 101 1.5g 3.5g
wrdata drive1.txt v(rfin) (v(p1)-v(rfin))/50 v(ld,vss_chip) (v(p2)-v(p2c))/50 v(in2,vss_chip) (v(p3)-v(in2))/50 v(out2,vss_chip) (v(p4)-v(out2))/50
alter vp1 acmag = 0
alter vp2 acmag = 1
ac lin 101 1.5g 3.5g
wrdata drive2.txt v(rfin) (v(p1)-v(rfin))/50 v(ld,vss_chip) (v(p2)-v(p2c))/50 v(in2,vss_chip) (v(p3)-v(in2))/50 v(out2,vss_chip) (v(p4)-v(out2))/50
alter vp2 acmag = 0
alter vp3 acmag = 1
ac lin 101 1.5g 3.5g
wrdata drive3.txt v(rfin) (v(p1)-v(rfin))/50 v(ld,vss_chip) (v(p2)-v(p2c))/50 v(in2,vss_chip) (v(p3)-v(in2))/50 v(out2,vss_chip) (v(p4)-v(out2))/50
alter vp3 acmag = 0
alter vp4 acmag = 1
ac lin 101 1.5g 3.5g
wrdata drive4.txt v(rfin) (v(p1)-v(rfin))/50 v(ld,vss_chip) (v(p2)-v(p2c))/50 v(in2,vss_chip) (v(p3)-v(in2))/50 v(out2,vss_chip) (v(p4)-v(out2))/50

* output noise of each stage with every port terminated
* Each noise run leaves its integrated plot current, so the spectrum is the one before.
noise v(ld,vss_chip) vp1 lin 101 1.5g 3.5g 1
setplot previous
wrdata noise1.txt onoise_spectrum
noise v(out2,vss_chip) vp3 lin 101 1.5g 3.5g 1
setplot previous
wrdata noise2.txt onoise_spectrum
.endc
.end
