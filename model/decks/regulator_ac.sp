Gelroot model reference: the regulator's supply rejection and output noise at one load
.param vdd=1.2
.param iload=5m

* Gmin stepping in finer steps than ngspice's default finds the first point
* of the load sweep at ss_cold, as in the psr bench.
.option gminfactor=5

* SOURCES
Vsup vsup 0 dc {vdd} ac 0
Rsup vsup vin 0.5
Vref vrefs 0 1.0
Rref vrefs vref 10k
Ibias vin ibias 10u
Rbias vin ibias 1meg
* The load is a current source above 0.5 V, with no conductance at 1.00 V,
* and fades to nothing at 0 V.
Vload load 0 {iload}
Bload vout 0 i=v(load)*(1-exp(-max(v(vout),0)/0.1))

* BLOCKS xdut

* OPERATING POINT BY LOAD SWEEP
* as in the psr bench: the sweep's last point sets the nodesets
.param ns0=0 ns1=0 ns2=0 ns3=0 ns4=0 ns5=0 ns6=0 ns7=0 ns8=0 ns9=0 ns10=0 ns11=0 ns12=0 ns13=0 ns14=0
.nodeset v(vout)={ns0} v(xdut.x)={ns1} v(xdut.vrep)={ns2} v(xdut.vg)={ns3} v(xdut.vset)={ns4} v(xdut.xreplica.gate)={ns5} v(xdut.xreplica.cascode)={ns6} v(xdut.xreplica.leg)={ns7} v(xdut.xreplica.leg1)={ns8} v(xdut.xreplica.leg2)={ns9} v(xdut.xreplica.leg3)={ns10} v(xdut.xreplica.leg4)={ns11} v(xdut.xreplica.leg5)={ns12} v(xdut.xreplica.leg6)={ns13} v(xdut.xreplica.leg7)={ns14}

.control
set wr_singlescale
set wr_vecnames
let top = @vload[dc]
dc Vload 0 $&top 0.25m
let k = 0
foreach net vout xdut.x xdut.vrep xdut.vg xdut.vset xdut.xreplica.gate xdut.xreplica.cascode xdut.xreplica.leg xdut.xreplica.leg1 xdut.xreplica.leg2 xdut.xreplica.leg3 xdut.xreplica.leg4 xdut.xreplica.leg5 xdut.xreplica.leg6 xdut.xreplica.leg7
  let last = v($net)[length(v($net)) - 1]
  alterparam ns$&k = $&last
  let k = k + 1
end
reset

op
let vout = v(vout)
wrdata regulator_op.dat vout

alter Vsup ac = 1
ac dec 20 1 10G
let transfer = v(vout)/v(vsup)
wrdata regulator_psr.dat transfer
alter Vsup ac = 0

noise v(vout) Vsup dec 20 1 10G
setplot previous
let density = onoise_spectrum
wrdata regulator_noise.dat density
.endc
.end
