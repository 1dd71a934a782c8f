Gelroot FVF block: shelf capacitance and C_X at X, sink current
.param vdd=1.2

* BIAS STAND-IN
Vsup vsup 0 {vdd}
Ibn vsup vbn 10u
XMbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
* VBN is held at AC. Through the diode's impedance the cascode's gate-drain
* capacitance at X would come back multiplied by the sink's mirror ratio and
* read as 0.6 pF of shelf. The loop benches see that path in the regulator.
Cbn vbn 0 1u

* X is held where the loop keeps it, with M8 on and VOUT at its target.
xfvf vout vset x vbn 0 gelroot_fvf
Vout vout 0 1.0
Vset vset 0 0.5
Vx x 0 dc 0.35 ac 1

.control
set num_threads=1
op

* SHELF AND C_X
* At 10 kHz the resistor is negligible against the shelf; at 1 GHz it hides the shelf.
ac lin 1 10k 10k
let shelf_pf = abs(imag(i(vx))) / (2 * pi * 1e4) * 1e12
print shelf_pf
ac lin 1 1g 1g
let x_ff = abs(imag(i(vx))) / (2 * pi * 1e9) * 1e15
print x_ff

* SINK CURRENT
* M8 is turned off so that Vx carries the sink alone, twelve units under their
* cascode.
alter vset dc = 1.0
op
let sink_ratio = -i(vx) / 10e-6
print sink_ratio
.endc
.end
