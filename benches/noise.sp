* kudlna noise figure from .noise, source referred to 290 K, output loads noiseless
.include ../cells/kudlna.sp
.include fixture.sp
.include ../module/match.sp

vdd board 0 {vdd}
xpkg board rfin_board vdd_chip vss_chip vssrf_chip rfin package
xiref iref iref_source
xpins en t3 t2 t1 t0 static_pins
vsrc src 0 dc 0 ac 1
rsrc src mod 50
xmatch mod rfin_board match_network
xgain gain gain_pin
xdut vdd_chip vss_chip vssrf_chip 0 rfin rfout iref en t3 t2 t1 t0 gain kudlna
cmix rfout vss_chip 250f
rmix rfout vss_chip 2k noisy=0
rport rfout vss_chip 50 noisy=0

.options sparse

.control
noise v(rfout,vss_chip) vsrc lin 15 2.36g 2.5g 1
setplot noise1

* every noise vector over the band, which kudlna.noise_shares sorts by block
* at 2.44 GHz. It is written before the lets below, which would join the plot.
set filetype=ascii
write noise_2g44.raw

* The source resistor runs at the corner's temperature, since ngspice takes an
* instance temp as an offset. Its own noise is swapped for that at 290 K.
let tsource = @rsrc[temp] + 273.15
let n290 = 4*1.380649e-23*290*50
let nf_db = 10*log10((inoise_spectrum^2 - 4*1.380649e-23*tsource*50 + n290)/n290)
let nf_max_db = vecmax(nf_db)
let nf_2g44_db = nf_db[8]
print nf_max_db nf_2g44_db

* NF over the band for the datasheet, columns frequency and nf_db under a header
set wr_vecnames
set wr_singlescale
wrdata nf.csv nf_db

* the same figure over 1.5-3.5 GHz for the datasheet, in a plot of its own
noise v(rfout,vss_chip) vsrc lin 81 1.5g 3.5g 1
setplot noise3
let tsource = @rsrc[temp] + 273.15
let n290 = 4*1.380649e-23*290*50
let nf_db = 10*log10((inoise_spectrum^2 - 4*1.380649e-23*tsource*50 + n290)/n290)
wrdata nf_wide.csv nf_db
.endc
.end
