Gelroot replica block: source current into X
.param vdd=1.2

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5

* BIAS STAND-IN
Ibn vin vbn 10u
XMbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1

xreplica vin vset vrep x vbn vin 0 gelroot_replica

* X is held where the FVF sink keeps it, and VSET puts VREP near 1 V.
Vset vset 0 0.45
Vx x 0 0.4
XCvrep vrep 0 cparasitic c=50f

.control
set num_threads=1
op
let irep_ua = i(vx) * 1e6
let vrep = v(vrep)
print irep_ua vrep
.endc
.end
