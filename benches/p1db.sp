* kudlna input compression: one tone at 2.44 GHz from 50 ohm through the module, two loads
.include ../cells/kudlna.sp
.include fixture.sp
.include ../module/match.sp

* available power of each tone from the 50 ohm source
.param pin_dbm=-40

* amplifier into the 50 ohm port with the mixer beside it
vdd1 board1 0 {vdd}
xpkg1 board1 rfin_board1 vdd1_chip vss1_chip vssrf1_chip rfin1 package
xiref1 iref1 iref_source
xpins1 en1 t31 t21 t11 t01 static_pins
vsrc1 src1 0 dc 0 sin(0 {sqrt(400m*pwr(10, pin_dbm/10))} 2.44g)
rsrc1 src1 mod1 50
xmatch1 mod1 rfin_board1 match_network
xgain1 gain1 gain_pin
xdut1 vdd1_chip vss1_chip vssrf1_chip 0 rfin1 rfout1 iref1 en1 t31 t21 t11 t01 gain1 kudlna
xmix1 rfout1 vss1_chip mixer_load
rport1 rfout1 vss1_chip 50

* the same amplifier into the mixer alone
vdd2 board2 0 {vdd}
xpkg2 board2 rfin_board2 vdd2_chip vss2_chip vssrf2_chip rfin2 package
xiref2 iref2 iref_source
xpins2 en2 t32 t22 t12 t02 static_pins
vsrc2 src2 0 dc 0 sin(0 {sqrt(400m*pwr(10, pin_dbm/10))} 2.44g)
rsrc2 src2 mod2 50
xmatch2 mod2 rfin_board2 match_network
xgain2 gain2 gain_pin
xdut2 vdd2_chip vss2_chip vssrf2_chip 0 rfin2 rfout2 iref2 en2 t32 t22 t12 t02 gain2 kudlna
xmix2 rfout2 vss2_chip mixer_load

.control
* 40 ns from the operating point; the last 40 cycles are read
tran 4p 40n 0 4p
set wr_singlescale
set wr_vecnames
* outputs across the loads, on the chip's VSS
let vout1 = v(rfout1)-v(vss1_chip)
let vout2 = v(rfout2)-v(vss2_chip)
wrdata p1db.data v(src1) vout1 v(src2) vout2
.endc
.end
