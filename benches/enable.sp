Gelroot channel switched on by its enable
.param vdd=1.2
.param channel=1
* .if takes no braces, so the channel reaches it through a parameter of its own.
.param selected={channel}
.param iload=0
.param toggles=0

* SOURCES
* The channel starts off, with VOUT at 0 V. EN rises at 2 us, with 10 ns
* edges, or first toggles 1 us high and 1 us low {toggles} times, so its
* last rising edge comes at 2 us + 2 us * toggles.
.param t_on={2u + 2u * toggles}
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vrefs 0 1.0
Rref vrefs vref 10k
Ibias vin ibias 10u
Rbias vin ibias 1meg
Vtoggle ent 0 pulse(0 {toggles > 0 ? vdd : 0} 2u 10n 10n {1u - 10n} 2u {max(toggles, 1)})
Ven ens ent pwl(0 0 {t_on} 0 {t_on + 10n} {vdd})
Ren ens en 1k
* The load draws {iload} at any VOUT above about 0.3 V, which is harder on the
* start path than a resistor, and fades to nothing at 0 V.
Bload vout 0 i={iload}*(1-exp(-max(v(vout),0)/0.1))

* CHANNEL
* channel 2 is VOUT2's, with its MOS output capacitor
.if (selected == 2)
xdut vin vout vref ibias en 0 gelroot_ldo_la
.else
xdut vin vout vref ibias en 0 gelroot_ldo
.endif

.csparam t_on={t_on}
.csparam t_read={t_on + 20u}
.csparam t_end={t_on + 23u}
.tran 10n {2u + 2u * toggles + 23u} 0 50n

.control
run
meas tran vout_off avg v(vout) from=1u to=2u

* STATE AT THE LAST RISING EDGE
* After fast toggles VOUT and VSET may not have reached VSS.
meas tran vout_start find v(vout) at=$&t_on
meas tran vset_start find v(xdut.vset) at=$&t_on
meas tran vout_20us find v(vout) at=$&t_read
meas tran vout_final avg v(vout) from=$&t_read to=$&t_end
let settle_error_pct = abs(vout_20us - vout_final) / vout_final * 100
print settle_error_pct
meas tran vout_peak max v(vout) from=2u to=$&t_end

* TIME TO 2 %
let v_low = vout_final * 0.98
meas tran t_reach when v(vout)=v_low rise=last
let reach_us = (t_reach - $&t_on) * 1e6
print reach_us

* CURVE
set wr_singlescale
set wr_vecnames
wrdata enable.dat v(en) v(vout)
.endc
.end
