* kudlna third-order intercept: two tones at 2.43 and 2.45 GHz from 50 ohm through the module, two loads
.include ../cells/kudlna.sp
.include fixture.sp
.include ../module/match.sp

* available power of each tone from the 50 ohm source
.param pin_dbm=-45

* amplifier into the 50 ohm port with the mixer beside it
vdd1 board1 0 {vdd}
xpkg1 board1 rfin_board1 vdd1_chip vss1_chip vssrf1_chip rfin1 package
xiref1 iref1 iref_source
xpins1 en1 t31 t21 t11 t01 static_pins
vlow1 low1 0 dc 0 sin(0 {sqrt(400m*pwr(10, pin_dbm/10))} 2.43g)
vhigh1 src1 low1 dc 0 sin(0 {sqrt(400m*pwr(10, pin_dbm/10))} 2.45g)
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
vlow2 low2 0 dc 0 sin(0 {sqrt(400m*pwr(10, pin_dbm/10))} 2.43g)
vhigh2 src2 low2 dc 0 sin(0 {sqrt(400m*pwr(10, pin_dbm/10))} 2.45g)
rsrc2 src2 mod2 50
xmatch2 mod2 rfin_board2 match_network
xgain2 gain2 gain_pin
xdut2 vdd2_chip vss2_chip vssrf2_chip 0 rfin2 rfout2 iref2 en2 t32 t22 t12 t02 gain2 kudlna
xmix2 rfout2 vss2_chip mixer_load

.control
* 20 ns to settle, then 100 ns, which is whole cycles of 10 MHz and so of
* every mixing product of the two tones
tran 4p 120n 0 4p
set wr_singlescale
set wr_vecnames
* outputs across the loads, on the chip's VSS
let vout1 = v(rfout1)-v(vss1_chip)
let vout2 = v(rfout2)-v(vss2_chip)
wrdata iip3.data v(src1) vout1 v(src2) vout2
.endc
.end
