Gelroot dual IP with both channels off
.param vdd=1.2

* SOURCES
* Vmeas carries the IP's own current at VIN. The bias currents come from the
* supply ahead of it and stay on, so the IP must route them to VSS.
Vsup vsup 0 {vdd}
Rsup vsup vin_s 0.5
Vmeas vin_s vin 0
Vref vrefs 0 1.0
Rref vrefs vref 10k
Ibias1 vsup ibias1 10u
Rbias1 vsup ibias1 1meg
Ibias2 vsup ibias2 10u
Rbias2 vsup ibias2 1meg
Ren1 en1 0 1k
Ren2 en2 0 1k

* Each output starts at 0 V and X is left to settle where it will.
xdut vin vout1 vout2 vref ibias1 ibias2 en1 en2 0 gelroot_dual
.ic v(vout1)=0 v(vout2)=0

.tran 10n 20u 0 50n

.control
run
meas tran imeas avg i(Vmeas) from=15u to=20u
let ioff_ua = imeas * 1e6
print ioff_ua
meas tran vout1_off max v(vout1) from=15u to=20u
meas tran vout2_off max v(vout2) from=15u to=20u
.endc
.end
