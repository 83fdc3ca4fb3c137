* lna_trimdac alone: IBIAS over the 16 codes into the bias mirror's diode
.include fixture.sp

vdd board 0 {vdd}
xfeed board vdd_chip vdd_feed
xiref iref iref_source
xpins en t3 t2 t1 t0 static_pins
xreturn vss_chip ground_return
xdut iref t3 t2 t1 t0 en ibias vdd_chip vss_chip lna_trimdac

* next stage, the p-channel diode of lna_bias
vsense ibias diode 0
xdiode diode diode vdd_chip vdd_chip sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

.control
* These vectors sit in the const plot, which every op plot falls back to, so
* they must not share a name with a node (ibias).
let output = vector(16)
let index = 0
while index < 16
  alterparam code = $&index
  reset
  op
  let output[index] = -i(vsense)
  let index = index + 1
end

* steps between successive codes
let steps = output[1,15] - output[0,14]
let step_min_ua = vecmin(steps)*1e6
let step_max_ua = vecmax(steps)*1e6
let ibias_code0_ua = output[0]*1e6
let ibias_code15_ua = output[15]*1e6
print step_min_ua step_max_ua ibias_code0_ua ibias_code15_ua
.endc
.end
