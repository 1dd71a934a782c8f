Gelroot buffer block: current gain from b1 to the pass device at 5 mA
.param vdd=1.2
.include $ROOT/ip/gelroot_pass.spice

* SUPPLY AND X
* One DC sweep of ctl ramps the supply with X at 0.55 V (ctl 0 to 1), takes X
* down to 0 V (1 to 2) and then up to 0.8 V (2 to 3), where the figures are
* read. A sweep of X that starts at 0 V, with the pass device far past 5 mA,
* reached its first point only by the transient fallback at ss_cold.
Vctl ctl 0 0
Bsup vsup 0 v = pwl(v(ctl), 0, 0, 1, {vdd}, 3, {vdd})
Rsup vsup vin 0.5
Bx x 0 v = pwl(v(ctl), 0, 0.55, 1, 0.55, 2, 0, 3, 0.8)

* BUFFER AND ITS LOAD
* The pass device takes VG as in the regulator. Its drain and the b1 source
* are held at 1.0 V by separate sources, so each current is seen alone.
xbuffer vin vout_b x vg vin 0 0 gelroot_buffer
xpass vin vg vout_p gelroot_pass
Vb vout_b 0 1.0
Vp vout_p 0 1.0

.control
set num_threads=1
dc Vctl 0 3 0.0025
meas dc x_5ma find v(x) when i(vp)=5m fall=1 from=2
meas dc ib1_5ma find i(vb) when i(vp)=5m fall=1 from=2
let gain = -5e-3 / ib1_5ma
let ib1_ua = -ib1_5ma * 1e6
print x_5ma ib1_ua gain
.endc
.end
