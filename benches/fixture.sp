* kudlna testbench fixture

.param code=8 iref_scale=1

* supply bond wire
.subckt vdd_feed BOARD VDD
lbond BOARD mid 1n
rbond mid VDD 0.1
.ends vdd_feed

* reference current from a cascoded source, 50 uA x iref_scale
.subckt iref_source IREF
iref 0 IREF {50u*iref_scale}
rout IREF 0 10meg
cout IREF 0 1p
.ends iref_source

* CMOS driver at VDD levels, 1 kohm output
.subckt driver SOURCE PIN
rout SOURCE PIN 1k
.ends driver

* TRIM pins at .param code
.subckt trim_pins TRIM3 TRIM2 TRIM1 TRIM0
vtrim3 t3 0 {vdd*floor(code/8)}
vtrim2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 t0 0 {vdd*(code-2*floor(code/2))}
xt3 t3 TRIM3 driver
xt2 t2 TRIM2 driver
xt1 t1 TRIM1 driver
xt0 t0 TRIM0 driver
.ends trim_pins

* static pins: EN high and TRIM at .param code
.subckt static_pins EN TRIM3 TRIM2 TRIM1 TRIM0
ven en 0 {vdd}
xen en EN driver
xtrim TRIM3 TRIM2 TRIM1 TRIM0 trim_pins
.ends static_pins

* RFIN bond wire, pad and ESD clamp
* The 0.15 pF of pad and clamp sits on the chip side, so it is part of the
* load that the module network matches.
.subckt rfin_pad BOARD RFIN
lbond BOARD mid 1n
rbond mid RFIN 0.1
cpad RFIN 0 0.15p
.ends rfin_pad

* mixer input
.subckt mixer_load RFOUT
cin RFOUT 0 250f
rin RFOUT 0 2k
.ends mixer_load
