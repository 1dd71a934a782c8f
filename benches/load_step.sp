Gelroot load step, 50 uA to 5 mA and back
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
Iload vout 0 pwl(0 50u 2u 50u 2.001u 5m 4u 5m 4.001u 50u)

* CHANNEL
* channel 2 is VOUT2's, with its MOS output capacitor
.if (selected == 2)
xdut vin vout vref ibias vin 0 gelroot_ldo_la
.else
xdut vin vout vref ibias vin 0 gelroot_ldo
.endif

.nodeset v(vout)=1.0 v(xdut.x)=0.72 v(xdut.vg)=0.86 v(xdut.vset)=0.5 v(xdut.xclamp.d)={vdd} v(xdut.xclamp.h)=0 v(xdut.xclamp.r)={vdd}
.tran 0.2n 6u 0 1n

.control
* A current source's own current is kept only when saved by name.
save all @iload[current]
run
meas tran vout_before avg v(vout) from=1.5u to=2u
meas tran vout_low min v(vout) from=2u to=4u
meas tran vout_loaded avg v(vout) from=3.5u to=4u
meas tran vout_high max v(vout) from=4u to=6u

* CLAMP ON THE STEP
* X dips on the edge; the clamp must not hold for it, so VSET moves only as
* loop 3 moves it.
meas tran x_min min v(xdut.x) from=2u to=2.1u
meas tran vset_before find v(xdut.vset) at=2u
meas tran vset_after find v(xdut.vset) at=2.1u
let vset_step_mv = (vset_after - vset_before) * 1000
print vset_step_mv
let undershoot_mv = (vout_before - vout_low) * 1000
let overshoot_mv = (vout_high - vout_loaded) * 1000
print undershoot_mv
print overshoot_mv

* CURVE FROM 1.5 US
* wrdata writes whole vectors, so the window is copied into a plot of its
* own, whose scale is the window's time.
let first = length(time) * mean(time lt 1.5u)
let last = length(time) - 1
let step_time = time[first,last]
let step_vout = v(vout)[first,last]
let step_iload = @iload[current][first,last]
set step_plot = $curplot
setplot new
let time = {$step_plot}.step_time
setscale time
let vout = {$step_plot}.step_vout
let iload = {$step_plot}.step_iload
set wr_singlescale
set wr_vecnames
wrdata load_step.dat vout iload
.endc
.end
