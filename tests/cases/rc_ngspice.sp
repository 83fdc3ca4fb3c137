Passive two-port for the Touchstone reader test: series 20 ohm, shunt 1 pF, series 5 nH, written by wrs2p
* Remake rc_ngspice.s2p with "ngspice -b rc_ngspice.sp" in this folder. test_rf.py checks the
* file against the same ladder computed in numpy, so the element values must stay in step.

v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
r1 in mid 20
c1 mid 0 1p
l1 mid out 5n

.control
set num_threads=1
sp lin 8 2.36e9 2.5e9
let Rbase = 50
wrs2p rc_ngspice.s2p
quit
.endc

.end
