Gelroot brown-outs from the regulated point, one depth after another
.param vdd=1.2
.param channel=1
* .if takes no braces, so the channel reaches it through a parameter of its own.
.param selected={channel}
.param iload=0

* SOURCES
* Six dips, 5 us apart from 2 us on: VIN falls to each depth in 100 ns, stays
* there for 1 us and comes back in 100 ns. The deepest comes last, since it
* takes VSET furthest from its regulated level.
.param d1=0.9 d2=0.85 d3=0.8 d4=0.7 d5=0.5 d6=0
Vsup vsup 0 pwl(0 {vdd}
+ 2u {vdd} 2.1u {d1} 3.1u {d1} 3.2u {vdd}
+ 7u {vdd} 7.1u {d2} 8.1u {d2} 8.2u {vdd}
+ 12u {vdd} 12.1u {d3} 13.1u {d3} 13.2u {vdd}
+ 17u {vdd} 17.1u {d4} 18.1u {d4} 18.2u {vdd}
+ 22u {vdd} 22.1u {d5} 23.1u {d5} 23.2u {vdd}
+ 27u {vdd} 27.1u {d6} 28.1u {d6} 28.2u {vdd})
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

.nodeset v(vout)=1.0 v(xdut.x)=0.6 v(xdut.vg)=0.8 v(xdut.vset)=0.5 v(xdut.xclamp.d)={vdd} v(xdut.xclamp.h)=0 v(xdut.xclamp.r)={vdd}
.tran 5n 32u 0 10n

.control
run

* EACH DEPTH
* The peak is read over the 4.8 us from the start of each dip, and VOUT just
* before each dip shows that it starts from the regulated point.
let start = 2u
let vout_peak = 0
let start_error_mv = 0
meas tran vout_first avg v(vout) from=1.5u to=2u
foreach depth 900 850 800 700 500 0
  let from = start - 0.5u
  meas tran before avg v(vout) from=$&from to=$&start
  let until = start + 4.8u
  meas tran peak max v(vout) from=$&start to=$&until
  let peak_$depth = peak
  print peak_$depth
  let vout_peak = max(vout_peak, peak)
  let start_error_mv = max(start_error_mv, abs(before - vout_first) * 1000)
  let start = start + 5u
end
print vout_peak start_error_mv

* CURVE
set wr_singlescale
set wr_vecnames
wrdata brownout.dat v(vin) v(vout)
.endc
.end
