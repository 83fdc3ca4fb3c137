* kudlna input compression: one tone at 2.44 GHz from 50 ohm through the module, two loads
.include ../cells/kudlna.sp
.include fixture.sp
.include ../module/match.sp

* available power of each tone from the 50 ohm source
.param pin_dbm=-40

* amplifier into the 50 ohm port with the mixer beside it
vdd1 board1 0 {vdd}
xfeed1 board1 vdd1_chip vdd_feed
xiref1 iref1 iref_source
xpins1 en1 t31 t21 t11 t01 static_pins
vsrc1 src1 0 dc 0 sin(0 {sqrt(400m*pwr(10, pin_dbm/10))} 2.44g)
rsrc1 src1 mod1 50
xmatch1 mod1 rfin_board1 match_network
xpad1 rfin_board1 rfin1 vdd1_chip rfin_pad
xdut1 vdd1_chip 0 rfin1 rfout1 iref1 en1 t31 t21 t11 t01 kudlna
xmix1 rfout1 mixer_load
rport1 rfout1 0 50

* the same amplifier into the mixer alone
vdd2 board2 0 {vdd}
xfeed2 board2 vdd2_chip vdd_feed
xiref2 iref2 iref_source
xpins2 en2 t32 t22 t12 t02 static_pins
vsrc2 src2 0 dc 0 sin(0 {sqrt(400m*pwr(10, pin_dbm/10))} 2.44g)
rsrc2 src2 mod2 50
xmatch2 mod2 rfin_board2 match_network
xpad2 rfin_board2 rfin2 vdd2_chip rfin_pad
xdut2 vdd2_chip 0 rfin2 rfout2 iref2 en2 t32 t22 t12 t02 kudlna
xmix2 rfout2 mixer_load

.control
* 40 ns from the operating point; the last 40 cycles are read
tran 4p 40n 0 4p
set wr_singlescale
set wr_vecnames
wrdata p1db.data v(src1) v(rfout1) v(src2) v(rfout2)
.endc
.end
