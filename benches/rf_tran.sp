* kudlna in transient: -30 dBm at 2.44 GHz from 50 ohm through the module
.include ../cells/kudlna.sp
.include fixture.sp
.include ../module/match.sp

* -30 dBm available from 50 ohm is 20 mV of EMF amplitude
.param emf=20m

vdd board 0 {vdd}
xpkg board rfin_board vdd_chip vss_chip vssrf_chip rfin package
xiref iref iref_source
xpins en t3 t2 t1 t0 static_pins
vsrc src 0 dc 0 sin(0 {emf} 2.44g)
rsrc src mod 50
xmatch mod rfin_board match_network
xgain gain gain_pin
xdut vdd_chip vss_chip vssrf_chip 0 rfin rfout iref en t3 t2 t1 t0 gain kudlna
xmix rfout vss_chip mixer_load
rport rfout vss_chip 50

.control
tran 4p 40n 0 4p

* fundamental over the last 20 cycles, 31.803-40 ns
let wt = 2*pi*2.44e9*time
let vin_phase = v(rfout,vss_chip)*sin(wt)
let vquad = v(rfout,vss_chip)*cos(wt)
meas tran a_in integ vin_phase from=31.803n to=40n
meas tran a_quad integ vquad from=31.803n to=40n
meas tran idd_avg avg i(vdd) from=31.803n to=40n
let amplitude = 2*sqrt(a_in^2+a_quad^2)/8.197e-9
let tran_gain_db = 20*log10(2*amplitude/20m)
let idd_ma = -1000*idd_avg
print tran_gain_db idd_ma
.endc
.end
