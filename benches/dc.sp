Gelroot DC operating points over load
.param vdd=1.2
.param channel=1
* .if takes no braces, so the channel reaches it through a parameter of its own.
.param selected={channel}

* Gmin stepping in finer steps than ngspice's default finds the operating
* point at ss_cold, where the default falls back to a transient.
* Each later point of the sweep may take 200 iterations, since with the
* wind-up clamp in place one step at tt with 5 mA needed more than 50.
.option gminfactor=2 itl2=200

* SOURCES
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vrefs 0 1.0
Rref vrefs vref 10k
Ibias vin ibias 10u
Rbias vin ibias 1meg
Iload vout 0 0

* CHANNEL
* channel 2 is VOUT2's, with its MOS output capacitor
.if (selected == 2)
xdut vin vout vref ibias vin 0 gelroot_ldo_la
.else
xdut vin vout vref ibias vin 0 gelroot_ldo
.endif

* An operating point at no load only seeds these nodesets, since at ss_hot it
* may need ngspice's transient fallback. The sweep that gives the figures
* then starts from them by Newton iteration.
.param ns0=1.0 ns1=0.72 ns2=0 ns3=0.86 ns4=0.5 ns5=0 ns6=0 ns7=0 ns8=0 ns9=0 ns10=0 ns11=0 ns12=0 ns13=0 ns14={vdd - 0.7} ns15={vdd} ns16=0 ns17={vdd}
.nodeset v(vout)={ns0} v(xdut.x)={ns1} v(xdut.vrep)={ns2} v(xdut.vg)={ns3} v(xdut.vset)={ns4} v(xdut.xbuffer.n1)={ns5} v(xdut.xbuffer.s)={ns6} v(xdut.xfvf.xrc)={ns7} v(xdut.xea.fa)={ns8} v(xdut.xea.fb)={ns9} v(xdut.xea.tail)={ns10} v(xdut.xea.ma)={ns11} v(xdut.xreplica.gate)={ns12} v(xdut.xreplica.cascode)={ns13} v(xdut.vcb)={ns14} v(xdut.xclamp.d)={ns15} v(xdut.xclamp.h)={ns16} v(xdut.xclamp.r)={ns17}

* Each sweep point is an operating point started from the one before, and
* 0, 50 uA, 0.5 mA and 5 mA all fall on the 50 uA grid. The sweep runs one
* step past 5 mA, since a measure exactly at its end is out of interval.
.dc Iload 0 5.05m 50u

.control
* NODESETS FROM A FIRST OPERATING POINT
echo seed_start
op
let k = 0
foreach net vout xdut.x xdut.vrep xdut.vg xdut.vset xdut.xbuffer.n1 xdut.xbuffer.s xdut.xfvf.xrc xdut.xea.fa xdut.xea.fb xdut.xea.tail xdut.xea.ma xdut.xreplica.gate xdut.xreplica.cascode xdut.vcb xdut.xclamp.d xdut.xclamp.h xdut.xclamp.r
  let seed = v($net)
  alterparam ns$&k = $&seed
  let k = k + 1
end
reset
echo seed_end
run
meas dc vout_0 find v(vout) at=0
meas dc vout_50u find v(vout) at=50u
meas dc vout_500u find v(vout) at=500u
meas dc vout_5m find v(vout) at=5m
meas dc vout_high max v(vout) from=50u to=5m
meas dc vout_low min v(vout) from=50u to=5m
meas dc vx_5ma find v(xdut.x) at=5m

* CURVE
* Written ahead of the printed figures, since the vector vout set below for
* printing replaces the node voltage of the sweep.
set wr_singlescale
set wr_vecnames
wrdata dc_vout.dat v(vout) v(xdut.x)

let vout = vout_0
print vout
let vout = vout_50u
print vout
let vout = vout_500u
print vout
let vout = vout_5m
print vout
let load_reg_mv = (vout_high - vout_low) * 1000
print load_reg_mv
.endc
.end
