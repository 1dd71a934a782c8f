Gelroot model block: error amplifier balance over the VSET range
.param vdd=1.2
.param vrep_step=0

* SOURCES
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vrefs 0 1.0
Rref vrefs vref 10k
Ibias vin ibias 10u
Rbias vin ibias 1meg

* BLOCKS xbias xea

* NEXT STAGE ON VSET
* M8 and M7 load VSET by their gates. X is held where the buffer keeps it.
* BLOCKS xfvf xreplica
* X sits high enough that the FVF's wind-up clamp stays off, as in regulation.
Vx x 0 0.8

* BALANCE SERVO
* VFB and VREP follow one level, which the servo moves until VSET sits at its
* target. The 1e9 s filter leaves the servo open at every AC frequency.
Vtarget vtarget 0 0.575
Bservo nservo 0 v = v(vref) + 0.15 * tanh(500 * (v(vset) - v(vtarget)))
Rservo nservo nhold 1g
Chold nhold 0 1
Eout vout 0 nhold 0 1
Efb vfb 0 nhold 0 1
Erep nrep 0 nhold 0 1
Vrep vrep nrep dc {vrep_step}

.control
set wr_singlescale
set wr_vecnames

* LEVEL OVER THE VSET RANGE
dc Vtarget 0.25 0.9 0.01
let level = v(vfb)
let pin = v(vref)
let reached = v(vset)
wrdata amplifier_level.dat reached level pin

* VREP RAISED BY 10 MV
alterparam vrep_step = 10m
reset
dc Vtarget 0.25 0.9 0.01
let level = v(vfb)
let reached = v(vset)
wrdata amplifier_step.dat reached level
.endc
.end
