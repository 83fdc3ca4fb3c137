* divider with noise shares known by hand, and a MOSFET whose noise does not reach the output
vsrc in 0 dc 0 ac 1
rsrc in mid 50
xload mid out 0 load
xbias drain bias

.subckt load A OUT G
r1 A OUT 100
r2 OUT G 200
.ends load

* its own supply and drain, so its transfer to the output is zero
.subckt bias_branch D
vdd supply 0 1.8
rd supply D 10k
m1 D D 0 0 nmos_test w=10u l=1u
.model nmos_test nmos level=14 version=4.8
.ends bias_branch

.subckt bias D
xbranch D bias_branch
.ends bias

.options sparse

.control
noise v(out) vsrc lin 3 2.42g 2.46g 1
setplot noise1
set filetype=ascii
write noise_2g44.raw
.endc
.end
