* kudlna start-up: EN rises at 1 us, untrimmed, no RF
.include ../cells/kudlna.sp
.include fixture.sp
.include ../module/match.sp

vdd board 0 {vdd}
xpkg board rfin_board vdd_chip vss_chip vssrf_chip rfin package
xiref iref iref_source
ven en_source 0 pwl(0 0 1u 0 1.001u {vdd})
xen en_source en driver
xtrim t3 t2 t1 t0 trim_pins
rsrc mod 0 50
xmatch mod rfin_board match_network
xgain gain gain_pin
xdut vdd_chip vss_chip vssrf_chip 0 rfin rfout iref en t3 t2 t1 t0 gain kudlna
xmix rfout vss_chip mixer_load

.control
tran 1n 30u 0 2n
let idd = -i(vdd)
meas tran idd_off avg idd from=0.5u to=0.95u
meas tran idd_final avg idd from=25u to=30u
meas tran iref_pin_v avg v(iref) from=25u to=30u
let deviation = abs(idd/idd_final - 1)
meas tran t_settle when deviation=0.02 cross=last
let settle_us = (t_settle - 1u)*1e6
let idd_off_ua = idd_off*1e6
print settle_us idd_off_ua iref_pin_v
.endc
.end
