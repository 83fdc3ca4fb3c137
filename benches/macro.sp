* kudlna_macro S-parameters: module input to RFOUT, the extracted macro with its coils
.include ../cells/kudlna.sp
.include fixture.sp
.include ../module/match.sp

vdd board 0 {vdd}
xpkg board rfin_board vdd_chip vss_chip vssrf_chip rfin package
xiref iref iref_source
xpins en t3 t2 t1 t0 static_pins
vport1 mod 0 dc 0 ac 1 portnum 1 z0 50
xmatch mod rfin_board match_network
xgain gain gain_pin
xdut vdd_chip vss_chip vssrf_chip 0 rfin rfout iref en t3 t2 t1 t0 gain kudlna_macro_top
xmix rfout vss_chip mixer_load
vport2 rfout vss_chip dc 0 ac 0 portnum 2 z0 50

.control
let Rbase = 50
sp lin 57 2.36g 2.5g 0
wrs2p band.s2p
.endc
.end
