Gelroot model reference: the regulator's DC sweep over load
.param vdd=1.2

* Gmin stepping in finer steps than ngspice's default finds the operating
* point at ss_cold, as in the dc bench.
.option gminfactor=2

* SOURCES
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vrefs 0 1.0
Rref vrefs vref 10k
Ibias vin ibias 10u
Rbias vin ibias 1meg
Iload vout 0 0

* BLOCKS xdut

.nodeset v(vout)=1.0 v(xdut.x)=0.72 v(xdut.vg)=0.86

.control
set wr_singlescale
set wr_vecnames
dc Iload 0 5m 50u
let vout = v(vout)
let vx = v(xdut.x)
let vset = v(xdut.vset)
let vrep = v(xdut.vrep)
wrdata regulator.dat vout vx vset vrep
.endc
.end
