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

* RFIN pad: metal and ESD diodes to both rails, about 0.15 pF in all
* Behind the module's series C the diodes alone would hold RFIN only by their
* leakage; lna_cascode's bleed resistor sets its DC level.
.subckt esd_pad RFIN VDD
cpad RFIN 0 0.12p
xdnw RFIN VDD sky130_fd_pr__diode_pd2nw_05v5 area=20 perim=18
xdpw 0 RFIN sky130_fd_pr__diode_pw2nd_05v5 area=20 perim=18
.ends esd_pad

* RFIN bond wire and pad, all on the chip side of the module network
.subckt rfin_pad BOARD RFIN VDD
lbond BOARD mid 1n
rbond mid RFIN 0.1
xesd RFIN VDD esd_pad
.ends rfin_pad

* mixer input
.subckt mixer_load RFOUT
cin RFOUT 0 250f
rin RFOUT 0 2k
.ends mixer_load
