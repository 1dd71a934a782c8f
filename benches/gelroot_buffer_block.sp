Gelroot buffer block: current gain from b1 to the pass device at 5 mA
.param vdd=1.2
.include $ROOT/ip/gelroot_pass.spice

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5

* BUFFER AND ITS LOAD
* The pass device takes VG as in the regulator. Its drain and the b1 source
* are held at 1.0 V by separate sources, so each current is seen alone.
xbuffer vin vout_b x vg 0 gelroot_buffer
xpass vin vg vout_p gelroot_pass
Vb vout_b 0 1.0
Vp vout_p 0 1.0
Vx x 0 0.3

.control
set num_threads=1
dc vx 0 0.8 0.002
meas dc x_5ma find v(x) when i(vp)=5m fall=1
meas dc ib1_5ma find i(vb) when i(vp)=5m fall=1
let gain = -5e-3 / ib1_5ma
let ib1_ua = -ib1_5ma * 1e6
print x_5ma ib1_ua gain
.endc
.end
