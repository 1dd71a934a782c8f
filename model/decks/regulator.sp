Gelroot model reference: the regulator's DC sweep over load
.param vdd=1.2

* Gmin stepping in finer steps than ngspice's default finds the operating
* point at ss_cold, as in the dc bench.
.option gminfactor=2

* SOURCES
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vrefs 0 1.0
Rref vrefs vref 10k
Ibias vin ibias 10u
Rbias vin ibias 1meg
Iload vout 0 0

* BLOCKS xdut

* An operating point at no load only seeds these nodesets, as in the dc bench.
.param ns0=1.0 ns1=0.72 ns2=0 ns3=0.86 ns4=0.5 ns5=0 ns6=0 ns7=0 ns8=0 ns9=0 ns10=0 ns11=0 ns12=0 ns13=0 ns14={vdd-0.7} ns15={vdd} ns16=0 ns17={vdd}
.nodeset v(vout)={ns0} v(xdut.x)={ns1} v(xdut.vrep)={ns2} v(xdut.vg)={ns3} v(xdut.vset)={ns4} v(xdut.xbuffer.n1)={ns5} v(xdut.xbuffer.s)={ns6} v(xdut.xfvf.xrc)={ns7} v(xdut.xea.fa)={ns8} v(xdut.xea.fb)={ns9} v(xdut.xea.tail)={ns10} v(xdut.xea.ma)={ns11} v(xdut.xreplica.gate)={ns12} v(xdut.xreplica.cascode)={ns13} v(xdut.vcb)={ns14} v(xdut.xclamp.d)={ns15} v(xdut.xclamp.h)={ns16} v(xdut.xclamp.r)={ns17}

.control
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

set wr_singlescale
set wr_vecnames
dc Iload 0 5m 50u
let vout = v(vout)
let vx = v(xdut.x)
let vset = v(xdut.vset)
let vrep = v(xdut.vrep)
wrdata regulator.dat vout vx vset vrep
.endc
.end
