Gelroot model block: error amplifier transfers and noise at one VSET
.param vdd=1.2
.param vset_target=0.5

* SOURCES
Vsup vsup 0 dc {vdd} ac 0
Rsup vsup vin 0.5
Vref vrefs 0 1.0
Rref vrefs vref 10k
Ibias vin ibias 10u
Rbias vin ibias 1meg

* BLOCKS xbias xea

* NEXT STAGE ON VSET
* BLOCKS xfvf xreplica
* X sits high enough that the FVF's wind-up clamp stays off, as in regulation.
Vx x 0 0.8

* WIRE LOADS
* The top level's own wiring, from the drawn regulator, written by the bench.
.include wiring.spice

* BALANCE SERVO
* As in amplifier.sp. The 1e9 s filter leaves the servo open at every AC
* frequency, and its resistor is kept out of the noise analysis.
Vtarget vtarget 0 {vset_target}
Bservo nservo 0 v = v(vref) + 0.15 * tanh(500 * (v(vset) - v(vtarget)))
Rservo nservo nhold 1g noisy=0
Chold nhold 0 1
Eout vout 0 nhold 0 1
Efb nfb 0 nhold 0 1
Vfb vfb nfb dc 0 ac 0
Erep nrep 0 nhold 0 1
Vrep vrep nrep dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let reached = v(vset)
let level = v(vfb)
wrdata amplifier_op.dat reached level
* DEVICE PROBES

* TRANSFERS TO VSET
alter Vfb ac = 1
ac dec 20 1 10G
let afb = v(vset)
alter Vfb ac = 0
alter Vrep ac = 1
ac dec 20 1 10G
let arep = v(vset)
alter Vrep ac = 0
alter Vsup ac = 1
ac dec 20 1 10G
let ain = v(vset)
wrdata amplifier_ac.dat ac1.afb ac2.arep ain
alter Vsup ac = 0

* NOISE AT VSET
noise v(vset) Vsup dec 20 1 10G
setplot previous
let density = onoise_spectrum
wrdata amplifier_noise.dat density
.endc
.end
