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

* GAIN pin at .param gain, 1 for high gain and 0 for low gain
.param gain=1
.subckt gain_pin GAIN
vgain level 0 {vdd*gain}
xgain level GAIN driver
.ends gain_pin

* static pins: EN high and TRIM at .param code
.subckt static_pins EN TRIM3 TRIM2 TRIM1 TRIM0
ven en 0 {vdd}
xen en EN driver
xtrim TRIM3 TRIM2 TRIM1 TRIM0 trim_pins
.ends static_pins

* RFIN pad: metal and ESD diodes to both rails, about 0.15 pF in all
* Behind the module's series C the diodes alone would hold RFIN only by their
* leakage; lna_cascode's bleed resistor sets its DC level.
.subckt esd_pad RFIN VDD VSS
cpad RFIN VSS 0.12p
xdnw RFIN VDD sky130_fd_pr__diode_pd2nw_05v5 area=20 perim=18
xdpw VSS RFIN sky130_fd_pr__diode_pw2nd_05v5 area=20 perim=18
.ends esd_pad

* RFIN bond wire and pad, all on the chip side of the module network
.subckt rfin_pad BOARD RFIN VDD VSS
lbond BOARD mid 1n
rbond mid RFIN 0.1
xesd RFIN VDD VSS esd_pad
.ends rfin_pad

* ground returns to the module ground
* The chip's VSS reaches the module ground through the exposed pad's
* downbonds: 0.1 nH and 0.03 ohm stand for four of about 0.4 nH and 0.12 ohm
* in parallel. VSSRF has one such downbond of its own. The resistors have a
* floor of 1 uohm, since ngspice sets a zero resistor to 1e-12 ohm and the
* operating point then fails on a singular matrix.
.param l_return=0.1n r_return=0.03
.subckt ground_return VSS
lreturn VSS mid {l_return}
rreturn mid 0 {max(r_return, 1u)}
.ends ground_return

.subckt rf_ground_return VSSRF
lreturn VSSRF mid {4*l_return}
rreturn mid 0 {max(4*r_return, 1u)}
.ends rf_ground_return

* package: supply bond wire, both ground returns, RFIN bond wire and pad
* Node 0 is the module ground, where the 50 ohm source, the module network
* and the degeneration coil return. The pad's ESD and metal sit on VSSRF.
.subckt package BOARD RFIN_BOARD VDD VSS VSSRF RFIN
xfeed BOARD VDD vdd_feed
xreturn VSS ground_return
xrfreturn VSSRF rf_ground_return
xpad RFIN_BOARD RFIN VDD VSSRF rfin_pad
.ends package

* mixer input, on the chip's VSS
.subckt mixer_load RFOUT VSS
cin RFOUT VSS 250f
rin RFOUT VSS 2k
.ends mixer_load
