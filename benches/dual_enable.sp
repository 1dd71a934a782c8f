Gelroot dual IP: one channel switched on and off beside the other at 5 mA
.param vdd=1.2
.param switched=1
* .if takes no braces, so the switched channel reaches it through a parameter of its own.
.param selected={switched}

* SOURCES
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vrefs 0 1.0
Rref vrefs vref 10k
Ibias1 vin ibias1 10u
Rbias1 vin ibias1 1meg
Ibias2 vin ibias2 10u
Rbias2 vin ibias2 1meg

* ENABLES
* The switched channel's EN rises at 2 us and falls at 10 us, 10 ns edges.
Vsw ens 0 pwl(0 0 2u 0 2.01u {vdd} 10u {vdd} 10.01u 0)
Ven_on enh 0 {vdd}
.if (selected == 2)
Ren1 enh en1 1k
Ren2 ens en2 1k
.else
Ren1 ens en1 1k
Ren2 enh en2 1k
.endif

* LOADS
* Both outputs carry 5 mA at 1.00 V, the switched one through a resistor.
Rload1 vout1 0 200
Rload2 vout2 0 200

xdut vin vout1 vout2 vref ibias1 ibias2 en1 en2 0 gelroot_dual

.tran 2n 14u 0 10n

.csparam switched={switched}

.control
run
if switched = 2
  let vquiet = v(vout1)
else
  let vquiet = v(vout2)
end
meas tran quiet_before avg vquiet from=1.5u to=2u
meas tran quiet_high max vquiet from=2u to=14u
meas tran quiet_low min vquiet from=2u to=14u
let enable_cross_mv = max(quiet_high - quiet_before, quiet_before - quiet_low) * 1000
print enable_cross_mv
.endc
.end
