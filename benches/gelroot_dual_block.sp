Gelroot dual IP block: both outputs at no load
.param vdd=1.2

* SOURCES
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vrefs 0 1.0
Rref vrefs vref 10k
Ibias1 vin ibias1 10u
Rbias1 vin ibias1 1meg
Ibias2 vin ibias2 10u
Rbias2 vin ibias2 1meg

xdut vin vout1 vout2 vref ibias1 ibias2 vin vin 0 gelroot_dual

.nodeset v(vout1)=1.0 v(xdut.xchannel1.x)=0.72 v(xdut.xchannel1.vg)=0.86
.nodeset v(vout2)=1.0 v(xdut.xchannel2.x)=0.72 v(xdut.xchannel2.vg)=0.86

.control
set num_threads=1
op
let vout1 = v(vout1)
let vout2 = v(vout2)
print vout1 vout2
.endc
.end
