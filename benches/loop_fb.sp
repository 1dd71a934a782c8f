Gelroot accuracy loop gain, broken at the VOUT sense input
.param vdd=1.2
.param iload=0

* Gmin stepping in finer steps than ngspice's default finds the operating
* point at ss_cold, where the default falls back to a transient.
.option gminfactor=5

* SOURCES
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vrefs 0 1.0
Rref vrefs vref 10k
Ibias vin ibias 10u
Rbias vin ibias 1meg
* The load is a current source above 0.5 V, with no conductance at 1.00 V,
* and fades to nothing at 0 V, so the operating point is found at every corner.
Bload vout 0 i={iload}*(1-exp(-max(v(vout),0)/0.1))

* BREAK AT VFB
* Vbreak carries the voltage injection into the amplifier's sense input,
* Ibreak the current injection into VOUT. Only one of them is on in each run.
Vbreak vfb vout dc 0 ac 1
Ibreak 0 vout dc 0 ac 0

xdut vin vout vref ibias 0 x x vrep vrep vfb gelroot_loops

.control
save v(vout) v(vfb) i(vbreak)
op
let vout_op = v(vout)
print vout_op

* VOLTAGE INJECTION
ac dec 20 1 10G
let tv = -v(vout)/v(vfb)

* CURRENT INJECTION
alter vbreak acmag = 0
alter ibreak acmag = 1
ac dec 20 1 10G
let ti = -(1 + i(vbreak))/i(vbreak)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
set wr_singlescale
set wr_vecnames
wrdata loop_fb.dat t
.endc
.end
