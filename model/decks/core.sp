Gelroot model block: FVF core and replica with VOUT and X held
.param vdd=1.2

* SOURCES
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Ibias vin ibias 10u
Rbias vin ibias 1meg

* BLOCKS xbias xfvf xreplica

* HELD NODES
Vout vout 0 1.0
Vx x 0 0.6

* VSET SERVO
* VSET moves until M8 and M7 carry exactly the sink's current, so the source
* on X carries none. Its reach is bounded to 0.05 to 0.95 V, since an
* unbounded servo finds a false balance at ss_cold with VSET tens of volts
* high, and its gain leaves a few nA on X.
Bservo vset 0 v = 0.5 + 0.45 * tanh(1e8 * i(Vx))
.nodeset v(vset)=0.5

.control
set wr_singlescale
set wr_vecnames
dc Vx 0.2 0.98 0.01
let vx = v(x)
let vset = v(vset)
let vrep = v(vrep)
let im8 = -i(Vout)
let residual = i(Vx)
wrdata core.dat vx vset vrep im8 residual
.endc
.end
