* kudlna S-parameters: module input to RFOUT, and the core alone at RFIN
.include ../cells/kudlna.sp
.include fixture.sp
.include ../module/match.sp

* top of the wide sweep, which kudlna.stability raises to 60 GHz
.param sp_top_hz=20e9
.csparam sp_top_hz={sp_top_hz}

* amplifier on its module, port 1 at the module input, port 2 at RFOUT on the chip's VSS
vdd1 board1 0 {vdd}
xpkg1 board1 rfin_board vdd1_chip vss1_chip vssrf1_chip rfin1 package
xiref1 iref1 iref_source
xpins1 en1 t31 t21 t11 t01 static_pins
vport1 mod 0 dc 0 ac 1 portnum 1 z0 50
xmatch mod rfin_board match_network
xgain1 gain1 gain_pin
xdut1 vdd1_chip vss1_chip vssrf1_chip 0 rfin1 rfout1 iref1 en1 t31 t21 t11 t01 gain1 kudlna
xmix1 rfout1 vss1_chip mixer_load
vport2 rfout1 vss1_chip dc 0 ac 0 portnum 2 z0 50

* the core alone, port 3 on RFIN behind the pad
vdd2 board2 0 {vdd}
xfeed2 board2 vdd2_chip vdd_feed
xreturn2 vss2_chip ground_return
xrfreturn2 vssrf2_chip rf_ground_return
xiref2 iref2 iref_source
xpins2 en2 t32 t22 t12 t02 static_pins
vport3 rfin2 0 dc 0 ac 0 portnum 3 z0 50
xesd2 rfin2 vdd2_chip vssrf2_chip esd_pad
xgain2 gain2 gain_pin
xdut2 vdd2_chip vss2_chip vssrf2_chip 0 rfin2 rfout2 iref2 en2 t32 t22 t12 t02 gain2 kudlna
xmix2 rfout2 vss2_chip mixer_load
vport4 rfout2 vss2_chip dc 0 ac 0 portnum 4 z0 50

.control
let Rbase = 50
sp lin 57 2.36g 2.5g 0
wrs2p band.s2p
sp lin 81 1.5g 3.5g 0
wrs2p wide.s2p
sp dec 40 0.1g $&sp_top_hz 0
wrs2p module.s2p
let S_1_1 = S_3_3
let S_1_2 = S_3_4
let S_2_1 = S_4_3
let S_2_2 = S_4_4
wrs2p core.s2p

* gain per stage at 2.44 GHz, port 1 driving 1 V of EMF and port 2 as the load
ac lin 1 2.44g 2.44g
let s21_stage1_db = db(2*(v(xdut1.xcore.ld)-v(vss1_chip)))
let s21_stage2_db = db((v(rfout1)-v(vss1_chip))/(v(xdut1.xcore.ld)-v(vss1_chip)))
print s21_stage1_db s21_stage2_db

* gate drive of the load's compensation device, whose gate is VBC and source VSS
* The drawn block's devices are renumbered on extraction, so this reads the net.
op
let mq_vgs_v = v(xdut1.xcore.vbc)-v(vss1_chip)
print mq_vgs_v
.endc
.end
