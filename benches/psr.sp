Gelroot supply rejection at 5 mA
.param vdd=1.2
.param channel=1
* .if takes no braces, so the channel reaches it through a parameter of its own.
.param selected={channel}

* Gmin stepping in finer steps than ngspice's default finds the first
* point of the load sweep at ss_cold.
* Each later point of the sweep may take 200 iterations, since with the
* wind-up clamp in place one step at tt with 5 mA needed more than 50.
.option gminfactor=5 itl2=200

* SOURCES
Vsup vsup 0 dc {vdd} ac 1
Rsup vsup vin 0.5
Vref vrefs 0 1.0
Rref vrefs vref 10k
Ibias vin ibias 10u
Rbias vin ibias 1meg
* The load is a current source above 0.5 V, with no conductance at 1.00 V,
* and fades to nothing at 0 V.
Vload load 0 5m
Bload vout 0 i=v(load)*(1-exp(-max(v(vout),0)/0.1))

* OPERATING POINT BY LOAD SWEEP
* At ss_cold with 5 mA Newton iteration from ngspice's own start fails, and
* the transient fallback is refused. The load is swept up from zero, and
* the sweep's last point sets the nodesets of the operating point. The
* replica's stack nodes are among them, since gmin stepping stalls on them,
* and the clamp's logic nodes. The sweep's first point may itself need the
* transient fallback (ss_hot, with the clamp); the operating point that the
* figures come from must then be found by Newton iteration from the
* nodesets, or the bench's check voids it.
.dc Vload 0 5m 0.25m
.param ns0=0 ns1=0 ns2=0 ns3=0 ns4=0 ns5=0 ns6=0 ns7=0 ns8=0 ns9=0 ns10=0 ns11=0 ns12=0 ns13=0 ns14=0 ns15=0 ns16=0 ns17=0 ns18=0 ns19=0 ns20=0 ns21=0 ns22=0 ns23={vdd} ns24=0 ns25={vdd}
.nodeset v(vout)={ns0} v(xdut.x)={ns1} v(xdut.vrep)={ns2} v(xdut.vg)={ns3} v(xdut.vset)={ns4} v(xdut.xbuffer.n1)={ns5} v(xdut.xbuffer.s)={ns6} v(xdut.xfvf.xrc)={ns7} v(xdut.xea.fa)={ns8} v(xdut.xea.fb)={ns9} v(xdut.xea.tail)={ns10} v(xdut.xea.ma)={ns11} v(xdut.xreplica.gate)={ns12} v(xdut.xreplica.cascode)={ns13} v(xdut.xreplica.leg)={ns14} v(xdut.xreplica.leg1)={ns15} v(xdut.xreplica.leg2)={ns16} v(xdut.xreplica.leg3)={ns17} v(xdut.xreplica.leg4)={ns18} v(xdut.xreplica.leg5)={ns19} v(xdut.xreplica.leg6)={ns20} v(xdut.xreplica.leg7)={ns21} v(xdut.vcb)={ns22} v(xdut.xclamp.d)={ns23} v(xdut.xclamp.h)={ns24} v(xdut.xclamp.r)={ns25}

* CHANNEL
* channel 2 is VOUT2's, with its MOS output capacitor
.if (selected == 2)
xdut vin vout vref ibias vin 0 gelroot_ldo_la
.else
xdut vin vout vref ibias vin 0 gelroot_ldo
.endif

.control
* NODESETS FROM THE SWEEP
echo seed_start
run
let k = 0
foreach net vout xdut.x xdut.vrep xdut.vg xdut.vset xdut.xbuffer.n1 xdut.xbuffer.s xdut.xfvf.xrc xdut.xea.fa xdut.xea.fb xdut.xea.tail xdut.xea.ma xdut.xreplica.gate xdut.xreplica.cascode xdut.xreplica.leg xdut.xreplica.leg1 xdut.xreplica.leg2 xdut.xreplica.leg3 xdut.xreplica.leg4 xdut.xreplica.leg5 xdut.xreplica.leg6 xdut.xreplica.leg7 xdut.vcb xdut.xclamp.d xdut.xclamp.h xdut.xclamp.r
  let last = v($net)[length(v($net)) - 1]
  alterparam ns$&k = $&last
  let k = k + 1
end
reset
* The sweep only seeds the nodesets, so a fallback in it voids nothing.
echo seed_end

* OPERATING POINT
op
let vout_op = v(vout)
print vout_op
* A regulator far from 1.00 V is in a wrong state, and its small-signal
* figures would mean nothing, so none are printed. The sweep runs past 10 GHz,
* since a measure exactly at its end is out of interval.
if abs(vout_op - 1.0) le 0.1
  ac dec 20 1 12G
  let psr_db = db(v(vin)) - db(v(vout))
  meas ac psr_min_db min psr_db from=1 to=2e9
  meas ac psr_10ghz_db find psr_db at=10e9
  set wr_singlescale
  set wr_vecnames
  wrdata psr.dat psr_db
end
.endc
.end
