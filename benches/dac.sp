* kudlna trim DAC: supply current over codes 0..15, stepped through the TRIM pins
.include ../cells/kudlna.sp
.include fixture.sp
.include ../module/match.sp

vdd board 0 {vdd}
xpkg board rfin_board vdd_chip vss_chip vssrf_chip rfin package
xiref iref iref_source
ven en_source 0 {vdd}
xen en_source en driver

* one code every 3 us, 1 ns edges; the gate's 90 kohm and 4 pF settle in under 2 us
vtrim3 t3_source 0 pwl(0u 0 24u 0 24.001u {vdd})
vtrim2 t2_source 0 pwl(0u 0 12u 0 12.001u {vdd} 24u {vdd} 24.001u 0 36u 0 36.001u {vdd})
vtrim1 t1_source 0 pwl(0u 0 6u 0 6.001u {vdd} 12u {vdd} 12.001u 0 18u 0 18.001u {vdd} 24u {vdd} 24.001u 0 30u 0 30.001u {vdd} 36u {vdd} 36.001u 0 42u 0 42.001u {vdd})
vtrim0 t0_source 0 pwl(0u 0 3u 0 3.001u {vdd} 6u {vdd} 6.001u 0 9u 0 9.001u {vdd} 12u {vdd} 12.001u 0 15u 0 15.001u {vdd} 18u {vdd} 18.001u 0 21u 0 21.001u {vdd} 24u {vdd} 24.001u 0 27u 0 27.001u {vdd} 30u {vdd} 30.001u 0 33u 0 33.001u {vdd} 36u {vdd} 36.001u 0 39u 0 39.001u {vdd} 42u {vdd} 42.001u 0 45u 0 45.001u {vdd})
xt3 t3_source t3 driver
xt2 t2_source t2 driver
xt1 t1_source t1 driver
xt0 t0_source t0 driver

rsrc mod 0 50
xmatch mod rfin_board match_network
xgain gain gain_pin
xdut vdd_chip vss_chip vssrf_chip 0 rfin rfout iref en t3 t2 t1 t0 gain kudlna
xmix rfout vss_chip mixer_load

.control
tran 2n 48u 0 5n
let idd = -i(vdd)

* settled current of each code, the last 0.5 us of its step
meas tran i00 avg idd from=2.5u to=2.99u
meas tran i01 avg idd from=5.5u to=5.99u
meas tran i02 avg idd from=8.5u to=8.99u
meas tran i03 avg idd from=11.5u to=11.99u
meas tran i04 avg idd from=14.5u to=14.99u
meas tran i05 avg idd from=17.5u to=17.99u
meas tran i06 avg idd from=20.5u to=20.99u
meas tran i07 avg idd from=23.5u to=23.99u
meas tran i08 avg idd from=26.5u to=26.99u
meas tran i09 avg idd from=29.5u to=29.99u
meas tran i10 avg idd from=32.5u to=32.99u
meas tran i11 avg idd from=35.5u to=35.99u
meas tran i12 avg idd from=38.5u to=38.99u
meas tran i13 avg idd from=41.5u to=41.99u
meas tran i14 avg idd from=44.5u to=44.99u
meas tran i15 avg idd from=47.5u to=47.99u

let currents = vector(16)
let currents[0] = i00
let currents[1] = i01
let currents[2] = i02
let currents[3] = i03
let currents[4] = i04
let currents[5] = i05
let currents[6] = i06
let currents[7] = i07
let currents[8] = i08
let currents[9] = i09
let currents[10] = i10
let currents[11] = i11
let currents[12] = i12
let currents[13] = i13
let currents[14] = i14
let currents[15] = i15
let steps = vector(15)
let k = 0
while k < 15
  let steps[k] = currents[k+1] - currents[k]
  let k = k + 1
end
let step_min_ua = vecmin(steps)*1e6
let step_max_ua = vecmax(steps)*1e6
print step_min_ua step_max_ua
.endc
.end
