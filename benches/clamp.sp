Gelroot wind-up clamp at the regulated point: its current into VSET
.param vdd=1.2
.param iload=0

* SUPPLY AND REGULATOR
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vrefs 0 1.0
Rref vrefs vref 10k
Ibias vin ibias 10u
Rbias vin ibias 1meg
Iload vout 0 0
xdut vin vout vref ibias vin 0 gelroot_ldo
.nodeset v(vout)=1.0 v(xdut.x)=0.6 v(xdut.vg)=0.8 v(xdut.vset)=0.5 v(xdut.xclamp.d)={vdd} v(xdut.xclamp.h)=0 v(xdut.xclamp.r)={vdd}
* AMPLIFIER PAIR
* Two amplifiers on one bias block, each with VSET held at the regulator's.
* Amplifier a has the clamp on its output cascode and on VSET, amplifier b
* has its cascode gate on VCP and nothing on VSET. The difference of their
* VSET currents is what the clamp adds or takes.
Ibias_pair vin ibias_pair 10u
xbias_pair vin ibias_pair vbn vbp vcp vin enb 0 gelroot_bias
xea_a vin vref vrep vfb vset_a vbn vbp vcp vcb 0 gelroot_ea
xclamp vin x vbn vcp vcb vset_a enb 0 gelroot_clamp
xea_b vin vref vrep vfb vset_b vbn vbp vcp vcp 0 gelroot_ea
Vset_a vset_a 0 0.5
Vset_b vset_b 0 0.5
Vx x 0 0.5
Vfb vfb 0 1.0
Vrep vrep 0 1.0

.option gminfactor=2 itl2=200
.csparam iload_end={iload + 1e-6}
.csparam iload_step={(iload + 1e-6) / 100}

.control
set num_threads=1

* The regulator reaches its point by a sweep of the load from zero in a
* hundred steps, each started from the one before, as in the dc bench.
dc Iload 0 $&iload_end $&iload_step

* REGULATED POINT
let last = length(v(vout)) - 1
let vset_reg = v(xdut.vset)[last]
let x_reg = v(xdut.x)[last]
let vout_reg = v(vout)[last]
let vrep_reg = v(xdut.vrep)[last]
alter vset_a dc = vset_reg
alter vset_b dc = vset_reg
alter vx dc = x_reg
alter vfb dc = vout_reg
alter vrep dc = vrep_reg
print x_reg vset_reg
dc Iload 0 $&iload_end $&iload_step
let last = length(v(vout)) - 1

* CLAMP CURRENT
let clamp_vset_na = (i(vset_b)[last] - i(vset_a)[last]) * 1e9
print clamp_vset_na
.endc
.end
