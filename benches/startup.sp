Gelroot start-up on a 10 us supply ramp, then a brown-out
.param vdd=1.2
.param iload=0
.param vbrown=0.9

* SOURCES
* The brown-out takes VIN to vbrown in 100 ns at 50 us, holds it for 1 us and
* brings it back in 100 ns, after the start-up figures are taken.
Vsup vsup 0 pwl(0 0 10u {vdd} 50u {vdd} 50.1u {vbrown} 51.1u {vbrown} 51.2u {vdd})
Rsup vsup vin 0.5
Vref vrefs 0 1.0
Rref vrefs vref 10k
Ibias vin ibias 10u
Rbias vin ibias 1meg
* The load is a resistor, which draws {iload} at 1.00 V.
Rload vout 0 {1 / max(iload, 1e-9)}

xdut vin vout vref ibias 0 gelroot_ldo

.tran 10n 60u 0 20n

.control
run
meas tran vout_30us find v(vout) at=30u
meas tran vout_final avg v(vout) from=48u to=50u
let settle_error_pct = abs(vout_30us - vout_final) / vout_final * 100
print settle_error_pct

* PEAKS
meas tran vout_peak max v(vout) from=0 to=48u
meas tran vout_peak_brownout max v(vout) from=50u to=60u

* CLAMP
* VSET's swing while the wind-up clamp holds it during the brown-out
meas tran vset_ripple pp v(xdut.vset) from=50.7u to=51.1u

* CURVE
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vin) v(vout)
.endc
.end
