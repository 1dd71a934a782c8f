Gelroot brown-out from the regulated point
.param vdd=1.2
.param channel=1
* .if takes no braces, so the channel reaches it through a parameter of its own.
.param selected={channel}
.param iload=0
.param vbrown=0.8

* SOURCES
* VIN falls to vbrown in 100 ns at 2 us, stays there for 1 us and comes back
* in 100 ns.
Vsup vsup 0 pwl(0 {vdd} 2u {vdd} 2.1u {vbrown} 3.1u {vbrown} 3.2u {vdd})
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

.nodeset v(vout)=1.0 v(xdut.x)=0.6 v(xdut.vg)=0.8
.tran 5n 10u 0 10n

.control
run
meas tran vout_before avg v(vout) from=1.5u to=2u
meas tran vout_peak max v(vout) from=2u to=10u
meas tran vout_end avg v(vout) from=9.5u to=10u

* HOLD
* VSET's move between the start of the dip and VIN's return
meas tran vset_before find v(xdut.vset) at=2u
meas tran vset_return find v(xdut.vset) at=3.1u
let vset_drift_mv = (vset_return - vset_before) * 1000
print vset_drift_mv

* CURVE
set wr_singlescale
set wr_vecnames
wrdata brownout.dat v(vin) v(vout)
.endc
.end
