* lna_fb alone: stage-2 gain from IN to the mixer, fed from a model of stage 1's output
.include fixture.sp

vstage vdd 0 {vdd}
vsupply supply 0 {vdd}

* stage 1's output at LD: the load coil from VDD, the de-Q network and M2's
* drain, driven by M2's signal current
lld supply ld_r 14.5n
rld ld_r in 18.52
cdeq in deq 2.1p
rdeq deq 0 215
cm2 in 0 0.2p
im2 0 in dc 0 ac 1m

* VBP from a diode like lna_bias's xpd at 50 uA, so that the load mirrors 24 times that
xpd vbp vbp supply supply sky130_fd_pr__pfet_01v8 w=26 l=0.5 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
ibias vbp 0 50u

* FB tied to G, as in the amplifier
xgain gain gain_pin
xdut in g g out vbp vdd 0 gain lna_fb
xmix out 0 mixer_load
rport out 0 50

.control
* G carries the drain's DC voltage through Rf
op
let drain_v = v(g)
let stage2_ma = -i(vstage)*1e3
print drain_v stage2_ma

ac lin 1 2.44g 2.44g
let stage2_gain_db = db(v(out)/v(in))
print stage2_gain_db
.endc
.end
