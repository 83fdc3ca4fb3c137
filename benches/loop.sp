* kudlna stage-2 feedback loop, Tian's probe between FB and G of kudlna_core
.include ../cells/kudlna.sp
.include fixture.sp
.include ../module/match.sp

* The probe needs two runs, so the amplifier is here twice: copy 1 takes the
* voltage injection and copy 2 the current injection, in one ac sweep.

vdd1 board1 0 {vdd}
xpkg1 board1 rfin_board1 vdd1_chip vss1_chip vssrf1_chip rfin1 package
xiref1 iref1 iref_source
xpins1 en1 t31 t21 t11 t01 static_pins
rsrc1 mod1 0 50
xmatch1 mod1 rfin_board1 match_network
xgain1 gain1 gain_pin
xcore1 vdd1_chip vss1_chip vssrf1_chip 0 rfin1 rfout1 iref1 en1 t31 t21 t11 t01 gain1 fb1 g1 kudlna_core
xmix1 rfout1 vss1_chip mixer_load
rport1 rfout1 vss1_chip 50
vprobe1 fb1 g1 dc 0 ac 1
iprobe1 vss1_chip fb1 dc 0 ac 0

vdd2 board2 0 {vdd}
xpkg2 board2 rfin_board2 vdd2_chip vss2_chip vssrf2_chip rfin2 package
xiref2 iref2 iref_source
xpins2 en2 t32 t22 t12 t02 static_pins
rsrc2 mod2 0 50
xmatch2 mod2 rfin_board2 match_network
xgain2 gain2 gain_pin
xcore2 vdd2_chip vss2_chip vssrf2_chip 0 rfin2 rfout2 iref2 en2 t32 t22 t12 t02 gain2 fb2 g2 kudlna_core
xmix2 rfout2 vss2_chip mixer_load
rport2 rfout2 vss2_chip 50
vprobe2 fb2 g2 dc 0 ac 0
iprobe2 vss2_chip fb2 dc 0 ac 1

.control
ac dec 40 1meg 100g

* return ratio by Tian's formula, x = FB (the driven side)
let a = i(vprobe1)
let b = v(fb1,vss1_chip)
let c = i(vprobe2)
let d = v(fb2,vss2_chip)
let loop_gain = -1/(1-1/(2*(a*d - b*c) + b + c))
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
let dc_loop_db = loop_db[0]
print dc_loop_db
meas ac f_unity when loop_db=0 fall=last
meas ac phase_unity find loop_deg at=f_unity
let pm_deg = 180 + phase_unity
print pm_deg

* gain margin only where the phase reaches -180 degrees
if vecmin(loop_deg) < -180
  meas ac f_180 when loop_deg=-180 fall=1
  meas ac db_180 find loop_db at=f_180
  let gm_db = -db_180
  print gm_db
else
  echo "the loop phase stays above -180 degrees up to 100 GHz, so there is no gain margin to print"
end
.endc
.end
