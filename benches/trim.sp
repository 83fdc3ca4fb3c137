* kudlna supply current at one trim code, no RF, for the production trim
.include ../cells/kudlna.sp
.include fixture.sp
.include ../module/match.sp

vdd board 0 {vdd}
xpkg board rfin_board vdd_chip vss_chip vssrf_chip rfin package
xiref iref iref_source
xpins en t3 t2 t1 t0 static_pins
rsrc mod 0 50
xmatch mod rfin_board match_network
xgain gain gain_pin
xdut vdd_chip vss_chip vssrf_chip 0 rfin rfout iref en t3 t2 t1 t0 gain kudlna
xmix rfout vss_chip mixer_load

* code as set in the deck's tail
.csparam trim_code={code}

.control
* The current is averaged over a transient, since a failed operating point
* only shows there. The result is set to -1 before its meas, so a failed meas
* reads -1 and never some other current.
tran 1n 300n 0 2n
let supply_ma = -1000*i(vdd)
let idd_ma = -1
meas tran idd_ma avg supply_ma from=100n to=300n
echo "trim code $&trim_code current $&idd_ma mA"
.endc
.end
