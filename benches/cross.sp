Gelroot dual IP: a load step on one output seen at the other
.param vdd=1.2
.param stepped=1
.param iother=0
* .if takes no braces, so the stepped output reaches it through a parameter of its own.
.param selected={stepped}

* SOURCES
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vrefs 0 1.0
Rref vrefs vref 10k
Ibias1 vin ibias1 10u
Rbias1 vin ibias1 1meg
Ibias2 vin ibias2 10u
Rbias2 vin ibias2 1meg

* LOADS
* The stepped output goes from 50 uA to 5 mA at 1 us and back at 2 us, with
* 1 ns edges. The quiet output carries {iother}.
.if (selected == 2)
Istep vout2 0 pwl(0 50u 1u 50u 1.001u 5m 2u 5m 2.001u 50u)
Iquiet vout1 0 {iother}
.else
Istep vout1 0 pwl(0 50u 1u 50u 1.001u 5m 2u 5m 2.001u 50u)
Iquiet vout2 0 {iother}
.endif

xdut vin vout1 vout2 vref ibias1 ibias2 vin vin 0 gelroot_dual
.nodeset v(vout1)=1.0 v(vout2)=1.0

.tran 0.2n 3u 0 1n

.csparam stepped={stepped}

.control
run
if stepped = 2
  let vquiet = v(vout1)
  let vloud = v(vout2)
else
  let vquiet = v(vout2)
  let vloud = v(vout1)
end
meas tran quiet_before avg vquiet from=0.5u to=1u
meas tran quiet_high max vquiet from=1u to=3u
meas tran quiet_low min vquiet from=1u to=3u
let cross_mv = max(quiet_high - quiet_before, quiet_before - quiet_low) * 1000
print cross_mv
meas tran loud_before avg vloud from=0.5u to=1u
meas tran loud_low min vloud from=1u to=2u
let step_undershoot_mv = (loud_before - loud_low) * 1000
print step_undershoot_mv

* CURVE
set wr_singlescale
set wr_vecnames
wrdata cross.dat v(vout1) v(vout2)
.endc
.end
