Gelroot model block: fast loop with VSET held
.param vdd=1.2
.param iload=0 vset=0.5 vout_hold=1.0 vx_guess=0.6 vg_guess=0.8
.param cout_c=100p cout_r=0.1m cout_i=0 cout_g=0

* SOURCES
Vsup vsup 0 dc {vdd} ac 0
Rsup vsup vin 0.5
Ibias vin ibias 10u
Rbias vin ibias 1meg
Iload vout 0 dc {iload} ac 0
Vset vset 0 dc {vset} ac 0

* BLOCKS xbias xfvf xreplica xbuffer xpass

* OUTPUT CAPACITOR
* The capacitor block's capacitance and series resistance, and its gate
* current and conductance at 1.00 V, written by the bench.
Ccout vout ncout {cout_c}
Rcout ncout 0 {cout_r}
Bcout vout 0 i = {cout_i} + {cout_g} * (v(vout) - 1.0)

* NEXT STAGE
* The amplifier loads VREP and VOUT with its input units. Its own output
* works into the held VSET.
Vref vrefs 0 1.0
Rref vrefs vref 10k
* BLOCKS xea
Vsense vfb vout 0

* WIRE LOADS
* The top level's own wiring, from the drawn regulator, written by the bench.
.include wiring.spice

* HELD VOUT
* The inductor holds VOUT at the DC model's point for the operating point and
* leaves it free at every AC frequency. With VOUT free Newton's iteration fell
* back to a transient at ss, -40 C and 1.20 V.
Vhold vhold 0 {vout_hold}
Lhold vhold vout 1e9
.nodeset v(x)={vx_guess} v(vg)={vg_guess}

.control
set wr_singlescale
set wr_vecnames
op
let vout = v(vout)
let vx = v(x)
let ihold = i(Vhold)
wrdata loop_op.dat vout vx ihold
* DEVICE PROBES

* TRANSFERS TO VOUT AND VREP
alter Vsup ac = 1
ac dec 20 1 10G
let hin = v(vout)
let rin = v(vrep)
alter Vsup ac = 0
alter Vset ac = 1
ac dec 20 1 10G
let hset = v(vout)
let rset = v(vrep)
alter Vset ac = 0

* OUTPUT IMPEDANCE
* Iload draws its AC current out of VOUT.
alter Iload ac = 1
ac dec 20 1 10G
let zloop = -v(vout)
wrdata loop_ac.dat ac1.hin ac1.rin ac2.hset ac2.rset zloop
alter Iload ac = 0

* NOISE AT VOUT AND VREP
noise v(vout) Vset dec 20 1 10G
setplot previous
let density = onoise_spectrum
wrdata loop_noise_vout.dat density
noise v(vrep) Vset dec 20 1 10G
setplot previous
let density = onoise_spectrum
wrdata loop_noise_vrep.dat density
.endc
.end
