Gelroot quiescent current at no load
.param vdd=1.2
.param channel=1
* .if takes no braces, so the channel reaches it through a parameter of its own.
.param selected={channel}

* SOURCES
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vrefs 0 1.0
Rref vrefs vref 10k
Ibias vin ibias 10u
Rbias vin ibias 1meg

* CHANNEL
* channel 2 is VOUT2's, with its MOS output capacitor
.if (selected == 2)
xdut vin vout vref ibias vin 0 gelroot_ldo_la
.else
xdut vin vout vref ibias vin 0 gelroot_ldo
.endif

.nodeset v(vout)=1.0 v(xdut.x)=0.72 v(xdut.vg)=0.86 v(xdut.vset)=0.5 v(xdut.xclamp.d)={vdd} v(xdut.xclamp.h)=0 v(xdut.xclamp.r)={vdd}
* The current is averaged over a settled stretch of a transient, because an
* operating point can sit in a state the circuit never reaches by itself.
.tran 10n 20u 0 50n

.control
run
meas tran isup avg i(Vsup) from=15u to=20u
meas tran vout_iq avg v(vout) from=15u to=20u
let iq_ua = -isup * 1e6
print iq_ua
.endc
.end
