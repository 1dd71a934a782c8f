Gelroot dual IP idle current, both channels on at no load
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
.nodeset v(vout1)=1.0 v(vout2)=1.0

* As in the iq bench, the current is averaged over a settled stretch of a
* transient.
.tran 10n 20u 0 50n

.control
run
meas tran isup avg i(Vsup) from=15u to=20u
let iq_ua = -isup * 1e6
print iq_ua
.endc
.end
