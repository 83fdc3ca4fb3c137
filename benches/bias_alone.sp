* lna_bias alone: DAC current in, copies of M1, the cascode and the stage-2 load on its outputs
.include fixture.sp

* DAC output at code 6 and nominal IREF (54 uA at tt), with the reference
* source's 10 Mohm // 1 pF
.subckt ibias_sink IBIAS
idac IBIAS 0 54u
rout IBIAS 0 10meg
cout IBIAS 0 1p
.ends ibias_sink

vdd board 0 {vdd}
xfeed board vdd_chip vdd_feed
ven en_source 0 {vdd}
xen en_source en driver
xsink sink ibias_sink
vibias ibias sink 0
xreturn vss_chip ground_return
xdut ibias en vb1 vbc vbp vdd_chip vss_chip lna_bias

* stage 1 as in lna_cascode, Ls and Ld as their series resistance
* The cascode holds M1's drain at VDD less its own Vgs, as in the amplifier.
xrg vb1 g1 0 sky130_fd_pr__res_high_po w=0.35 l=90
xm1 cas g1 ls 0 sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=120
+ ad=43.5 as=44.2 pd=34.8 ps=40.4
rls ls 0 1.53
xm2 ld vbc cas 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
+ ad=29 as=31 pd=12 ps=23
rld ld ld_supply 18.52
vld ld_supply 0 {vdd}

* stage-2 load as in lna_fb, drain held at 0.8 V where stage 2's gate sits
xmp d2 vbp load_supply load_supply sky130_fd_pr__pfet_01v8 w=624 l=0.5 nf=48
+ ad=90.5 as=94.3 pd=14 ps=41
vload load_supply 0 {vdd}
vd2 d2 0 0.8

.control
tran 2n 2u
meas tran ibias avg i(vibias) from=1.5u to=2u
meas tran im1 avg i(vld) from=1.5u to=2u
meas tran iload avg i(vload) from=1.5u to=2u
meas tran idd avg i(vdd) from=1.5u to=2u
meas tran vcas avg v(cas) from=1.5u to=2u
let m1_per_ibias = -im1/ibias
let load2_per_ibias = -iload/ibias
let m1_ma = -im1*1e3
let load2_ma = -iload*1e3
let ibias_ua = ibias*1e6
let idd_bias_ua = -idd*1e6
let vcas_v = vcas
print m1_per_ibias load2_per_ibias m1_ma load2_ma ibias_ua idd_bias_ua vcas_v
.endc
.end
