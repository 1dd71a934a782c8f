Gelroot dual IP: both outputs over load
.param vdd=1.2

* Gmin stepping in finer steps than ngspice's default, as in the dc bench.
.option gminfactor=2 itl2=200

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
* Both outputs are swept together, each point started from the one before.
Iload1 vout1 0 0
Iload2 vout2 0 0

xdut vin vout1 vout2 vref ibias1 ibias2 vin vin 0 gelroot_dual
* An operating point at no load only seeds these nodesets, since at ss_hot it
* may need ngspice's transient fallback. The sweep that gives the figures
* then starts from them by Newton iteration.
.param ns0=1.0 ns1=1.0 ns2=0.72 ns3=0.86 ns4=0.5 ns5={vdd - 0.7} ns6={vdd} ns7=0 ns8={vdd} ns9=0.72 ns10=0.86 ns11=0.5 ns12={vdd - 0.7} ns13={vdd} ns14=0 ns15={vdd}
.nodeset v(vout1)={ns0} v(vout2)={ns1} v(xdut.xchannel1.x)={ns2} v(xdut.xchannel1.vg)={ns3} v(xdut.xchannel1.vset)={ns4} v(xdut.xchannel1.vcb)={ns5} v(xdut.xchannel1.xclamp.d)={ns6} v(xdut.xchannel1.xclamp.h)={ns7} v(xdut.xchannel1.xclamp.r)={ns8} v(xdut.xchannel2.x)={ns9} v(xdut.xchannel2.vg)={ns10} v(xdut.xchannel2.vset)={ns11} v(xdut.xchannel2.vcb)={ns12} v(xdut.xchannel2.xclamp.d)={ns13} v(xdut.xchannel2.xclamp.h)={ns14} v(xdut.xchannel2.xclamp.r)={ns15}

.dc Iload1 0 5.05m 250u Iload2 0 5m 5m

.control
* NODESETS FROM A FIRST OPERATING POINT
echo seed_start
op
let k = 0
foreach net vout1 vout2 xdut.xchannel1.x xdut.xchannel1.vg xdut.xchannel1.vset xdut.xchannel1.vcb xdut.xchannel1.xclamp.d xdut.xchannel1.xclamp.h xdut.xchannel1.xclamp.r xdut.xchannel2.x xdut.xchannel2.vg xdut.xchannel2.vset xdut.xchannel2.vcb xdut.xchannel2.xclamp.d xdut.xchannel2.xclamp.h xdut.xchannel2.xclamp.r
  let seed = v($net)
  alterparam ns$&k = $&seed
  let k = k + 1
end
reset
echo seed_end
run
meas dc vout1_high max v(vout1)
meas dc vout1_low min v(vout1)
meas dc vout2_high max v(vout2)
meas dc vout2_low min v(vout2)
let vout = vout1_high
print vout
let vout = vout1_low
print vout
let vout = vout2_high
print vout
let vout = vout2_low
print vout
.endc
.end
