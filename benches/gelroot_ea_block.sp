Gelroot error amplifier alone: capacitance at VSET and open-loop gain
.param vdd=1.2
.include $ROOT/ip/gelroot_bias.spice

* SUPPLY AND BIAS
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vrefs 0 1.0
Rref vrefs vref 10k
Ibias vin ibias 10u
xbias vin ibias vbn vbp vcp vin enb 0 gelroot_bias

* AMPLIFIER
* Vmeas carries only the amplifier's own current at VSET, so the gate load of
* M8 and M7 on the far side stays out of the capacitance figure.
xea vin vref vrep vfb vset vbn vbp vcp vcp 0 gelroot_ea
Vmeas vload vset 0
Cgate vload 0 0.2p
Iinj 0 vload dc 0 ac 0

* BALANCE SERVO
* VFB and VREP follow VSET to its target through a 1e9 s filter, so the loop
* is closed at DC and open in every AC sweep.
Vtarget vtarget 0 0.575
Bservo nservo 0 v = v(vref) + 0.05 * tanh(2000 * (v(vset) - v(vtarget)))
Rservo nservo nhold 1g
Chold nhold 0 1
Erep vrep 0 nhold 0 1
Efb nfb 0 nhold 0 1
Vfb vfb nfb dc 0 ac 1

.control
set num_threads=1
op

* OPEN-LOOP GAIN
ac lin 1 1 1
let ea_gain_db = vdb(vset)
print ea_gain_db

* CAPACITANCE AT VSET
alter @vfb[acmag] = 0
alter @iinj[acmag] = 1
ac lin 1 10meg 10meg
let ea_vset_pf = mag(i(vmeas)) / (2 * pi * 10e6 * mag(v(vset))) * 1e12
print ea_vset_pf
.endc
.end
