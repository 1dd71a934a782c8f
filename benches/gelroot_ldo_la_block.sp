Gelroot second output regulator block: output voltage at no load
.param vdd=1.2

* SOURCES
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vrefs 0 1.0
Rref vrefs vref 10k
Ibias vin ibias 10u
Rbias vin ibias 1meg

xdut vin vout vref ibias vin 0 gelroot_ldo_la

.nodeset v(vout)=1.0 v(xdut.x)=0.72 v(xdut.vg)=0.86

.control
set num_threads=1
op
let vout = v(vout)
print vout
.endc
.end
