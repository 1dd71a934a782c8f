Gelroot fast loop gain, broken at X
.param vdd=1.2
.param channel=1
* .if takes no braces, so the channel reaches it through a parameter of its own.
.param selected={channel}
.param iload=0
.include $ROOT/ip/gelroot_loops.spice
.include $ROOT/ip/gelroot_loops_la.spice

* Gmin stepping in finer steps than ngspice's default finds the first
* point of the load sweep at ss_cold.
* Each later point of the sweep may take 200 iterations, since with the
* wind-up clamp in place one step at tt with 5 mA needed more than 50.
.option gminfactor=5 itl2=200

* SOURCES
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vrefs 0 1.0
Rref vrefs vref 10k
Ibias vin ibias 10u
Rbias vin ibias 1meg
* The load is a current source above 0.5 V, with no conductance at 1.00 V,
* and fades to nothing at 0 V.
Vload load 0 {iload}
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
.dc Vload 0 {iload + 1u} {iload/20 + 0.1u}
.param ns0=0 ns1=0 ns2=0 ns3=0 ns4=0 ns5=0 ns6=0 ns7=0 ns8=0 ns9=0 ns10=0 ns11=0 ns12=0 ns13=0 ns14=0 ns15=0 ns16=0 ns17=0 ns18=0 ns19=0 ns20=0 ns21=0 ns22=0 ns23=0 ns24={vdd} ns25=0 ns26={vdd}
.nodeset v(vout)={ns0} v(x)={ns1} v(xbuf)={ns2} v(vrep)={ns3} v(xdut.vg)={ns4} v(xdut.vset)={ns5} v(xdut.xbuffer.n1)={ns6} v(xdut.xbuffer.s)={ns7} v(xdut.xfvf.xrc)={ns8} v(xdut.xea.fa)={ns9} v(xdut.xea.fb)={ns10} v(xdut.xea.tail)={ns11} v(xdut.xea.ma)={ns12} v(xdut.xreplica.gate)={ns13} v(xdut.xreplica.cascode)={ns14} v(xdut.xreplica.leg)={ns15} v(xdut.xreplica.leg1)={ns16} v(xdut.xreplica.leg2)={ns17} v(xdut.xreplica.leg3)={ns18} v(xdut.xreplica.leg4)={ns19} v(xdut.xreplica.leg5)={ns20} v(xdut.xreplica.leg6)={ns21} v(xdut.xreplica.leg7)={ns22} v(xdut.vcb)={ns23} v(xdut.xclamp.d)={ns24} v(xdut.xclamp.h)={ns25} v(xdut.xclamp.r)={ns26}

* BREAK AT X
* Vbreak carries the voltage injection into the buffer side, Ibreak the
* current injection into the FVF side. Only one of them is on in each run.
* The pulse on Ibreak kicks the closed loop in the transient at the end.
Vbreak xbuf x dc 0 ac 1
Ibreak 0 x dc 0 ac 0 pulse(0 20u 50n 1n 1n 20n 1)

* Holds VOUT for the impedance run only. It stays at zero for the loop runs,
* since a capacitor does not move the operating point.
Chold vout 0 0

* OUTPUT IMPEDANCE
* Iout drives VOUT for the Zout run only. The copy of the output capacitor
* follows VOUT through Ecout, so it sits at the same bias and draws nothing
* from the regulator. Its current over v(vout) gives Cout at this corner.
Iout 0 vout dc 0 ac 0
Ecout cout_copy 0 vout 0 1
Vcout cout_copy cout_sense dc 0
.if (selected == 2)
xcout_copy cout_sense 0 gelroot_cout_la
.else
xcout_copy cout_sense 0 gelroot_cout
.endif

* CHANNEL
* channel 2 is VOUT2's, with its MOS output capacitor
.if (selected == 2)
xdut vin vout vref ibias vin 0 x xbuf vrep vrep vout gelroot_loops_la
.else
xdut vin vout vref ibias vin 0 x xbuf vrep vrep vout gelroot_loops
.endif

.control
save v(vout) v(x) v(xbuf) i(vbreak) i(vcout) v(vrep) v(xdut.vg) v(xdut.vset) v(xdut.xbuffer.n1) v(xdut.xbuffer.s) v(xdut.xfvf.xrc) v(xdut.xea.fa) v(xdut.xea.fb) v(xdut.xea.tail) v(xdut.xea.ma) v(xdut.xreplica.gate) v(xdut.xreplica.cascode) v(xdut.xreplica.leg) v(xdut.xreplica.leg1) v(xdut.xreplica.leg2) v(xdut.xreplica.leg3) v(xdut.xreplica.leg4) v(xdut.xreplica.leg5) v(xdut.xreplica.leg6) v(xdut.xreplica.leg7) v(xdut.vcb) v(xdut.xclamp.d) v(xdut.xclamp.h) v(xdut.xclamp.r)

* NODESETS FROM THE SWEEP
echo seed_start
run
let k = 0
foreach net vout x xbuf vrep xdut.vg xdut.vset xdut.xbuffer.n1 xdut.xbuffer.s xdut.xfvf.xrc xdut.xea.fa xdut.xea.fb xdut.xea.tail xdut.xea.ma xdut.xreplica.gate xdut.xreplica.cascode xdut.xreplica.leg xdut.xreplica.leg1 xdut.xreplica.leg2 xdut.xreplica.leg3 xdut.xreplica.leg4 xdut.xreplica.leg5 xdut.xreplica.leg6 xdut.xreplica.leg7 xdut.vcb xdut.xclamp.d xdut.xclamp.h xdut.xclamp.r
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

* VOLTAGE INJECTION
ac dec 20 1 10G
let tv = -v(x)/v(xbuf)

* CURRENT INJECTION
alter vbreak acmag = 0
alter ibreak acmag = 1
ac dec 20 1 10G
let ti = -(1 + i(vbreak))/i(vbreak)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
set wr_singlescale
set wr_vecnames
wrdata loop_x.dat t

* X IMPEDANCE, VOUT HELD
alter chold = 1
ac dec 20 1 10G
let zx = v(x)
wrdata loop_x_zx.dat zx
let shelf = v(xdut.xfvf.xrc)/v(x)
wrdata loop_x_shelf.dat shelf

* CLOSED-LOOP KICK
* The X break leaves the local loop through b1's source closed, so the opened
* circuit can have right-half-plane poles. The ring-down of the closed loop
* then shows whether the Nyquist count comes out right.
alter chold = 0
tran 1n 3u 0 1n
meas tran ring_early pp v(vout) from=100n to=600n
meas tran ring_late pp v(vout) from=2.5u to=3u

* CLOSED-LOOP OUTPUT IMPEDANCE
alter ibreak acmag = 0
alter iout acmag = 1
ac dec 20 1 10G
let zout = v(vout)
let ycout = i(vcout)/v(vout)
wrdata loop_x_zout.dat zout
wrdata loop_x_cout.dat ycout
.endc
.end
