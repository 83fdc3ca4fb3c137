* kudlna input impedance at the board side of the RFIN pad, for the match synthesis
.include ../cells/kudlna.sp
.include fixture.sp

* The gate is fitted at code 6, where nominal IREF meets 5.5 mA.
.param code=6

vdd board 0 {vdd}
xpkg board rfin_board vdd_chip vss_chip vssrf_chip rfin package
xiref iref iref_source
xpins en t3 t2 t1 t0 static_pins
vin rfin_board 0 dc 0 ac 1
xgain gain gain_pin
xdut vdd_chip vss_chip vssrf_chip 0 rfin rfout iref en t3 t2 t1 t0 gain kudlna
xmix rfout vss_chip mixer_load
rport rfout vss_chip 50

.control
ac lin 71 2.1g 2.8g
let z_in = -1/i(vin)
let re_ohm = real(z_in)
let im_ohm = imag(z_in)
wrdata gate_z.txt re_ohm im_ohm
.endc
.end
