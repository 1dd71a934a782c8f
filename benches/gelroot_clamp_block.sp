Gelroot wind-up clamp alone: level of X at which it holds, and its delays
.param vdd=1.2

* SUPPLY AND BIAS
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Ibias vin ibias 10u
xbias vin ibias vbn vbp vcp vin enb 0 gelroot_bias

* CLAMP
* VCB loads the clamp as the gate of the amplifier's output cascode does.
xclamp vin x vbn vcp vcb vset enb 0 gelroot_clamp
Ccb vcb 0 10f
Vset vset 0 0.5
Vx x 0 pwl(0 0.4 10n 0.4 11n 0 500n 0 501n 0.4)

.control
set num_threads=1
op

* HOLD LEVEL
* X falls from its regulated range towards VSS. The clamp holds once VCB has
* crossed half-way from VCP to VIN.
dc Vx 0.4 0 -1m
let half = (v(vin) + v(vcp)) / 2
let over = v(vcb) - half
meas dc x_hold find v(x) when over=0 rise=1
let x_hold_mv = x_hold * 1000
print x_hold_mv

* DELAYS
* X collapses in 1 ns at 10 ns and comes back at 500 ns.
tran 0.1n 700n
let half = (v(vin) + v(vcp)) / 2
let over = v(vcb) - half
meas tran t_hold when over=0 rise=1
meas tran t_release when over=0 fall=1
let hold_delay_ns = (t_hold - 11n) * 1e9
let release_delay_ns = (t_release - 501n) * 1e9
print hold_delay_ns release_delay_ns
.endc
.end
