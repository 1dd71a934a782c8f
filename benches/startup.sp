Gelroot start-up on a 10 us supply ramp
.param vdd=1.2
.param channel=1
* .if takes no braces, so the channel reaches it through a parameter of its own.
.param selected={channel}
.param iload=0

* SOURCES
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vin 0.5
Vref vrefs 0 1.0
Rref vrefs vref 10k
Ibias vin ibias 10u
Rbias vin ibias 1meg
* The load is a resistor, which draws {iload} at 1.00 V.
Rload vout 0 {1 / max(iload, 1e-9)}

* CHANNEL
* channel 2 is VOUT2's, with its MOS output capacitor
.if (selected == 2)
xdut vin vout vref ibias vin 0 gelroot_ldo_la
.else
xdut vin vout vref ibias vin 0 gelroot_ldo
.endif

* A 10 ns limit on the step, because at ss_cold with no load a 20 ns limit
* ran into a time step too small at 8.2 us, while the clamp toggles during the
* ramp (extracted).
.tran 10n 50u 0 10n

.control
run
meas tran vout_30us find v(vout) at=30u
meas tran vout_final avg v(vout) from=48u to=50u
let settle_error_pct = abs(vout_30us - vout_final) / vout_final * 100
print settle_error_pct

* PEAKS
meas tran vout_peak max v(vout) from=0 to=50u

* CURVE
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vin) v(vout)
.endc
.end
