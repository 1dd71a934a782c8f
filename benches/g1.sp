Gelroot fast loop: G1, gain at X and the poles at X and VG
.param vdd=1.2
.param iload=0

* SUPPLY AND LOAD
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Iload vout 0 {iload}

* BIAS STAND-IN
Ibn vin vbn 10u
XMbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1

* VSET DRIVE
* The ea holds VSET on its 8 pF compensation capacitor, which is copied here.
Vset vsetsrc 0 0.5
Rset vsetsrc vset 10k
XCset1 vset 0 cap_cmim w=51.6u l=51.6u
XCset2 vset 0 cap_cmim w=51.6u l=51.6u

* FAST LOOP
xfvf vout vset x vbn 0 gelroot_fvf
xreplica vin vset vrep x vbn vin 0 gelroot_replica
xbuffer vin vout x vg vin 0 0 gelroot_buffer
xpass vin vg vpass gelroot_pass
Vpass vpass vout 0
xcout vcout 0 gelroot_cout
Vcout vout vcout 0

* LOADS OF THE NEXT STAGES
* Wire estimates as in gelroot_loops, and the ea's VREP input unit.
XCwx x 0 cparasitic c=10f
XCwvg vg 0 cparasitic c=30f
XCwvout vout 0 cparasitic c=40f
XCwvrep vrep 0 cparasitic c=50f

* VOUT is held at 1.00 V and VSET is searched until this source carries no
* current, which is the point where the FVF would regulate by itself.
Vforce vout 0 dc 1.0 ac 0
Ix 0 x dc 0 ac 0
Ivg 0 vg dc 0 ac 0

.control
set num_threads=1

* VSET SEARCH
dc vset 0.1 0.95 2m
let iforce = i(vforce)
meas dc vset_coarse find v(vsetsrc) when iforce=0
let lo = vset_coarse - 4m
let hi = vset_coarse + 4m
set vlo = "$&lo"
set vhi = "$&hi"
dc vset $vlo $vhi 20u
let iforce = i(vforce)
meas dc vset_fine find v(vsetsrc) when iforce=0
set vq = "$&vset_fine"
alter vset dc = $vq

* OPERATING POINT
op
let residual = abs(i(vforce))
let balanced = residual lt 1e-6
set settled = "$&balanced"
set vxs = "$&v(x)"
set vgs = "$&v(vg)"

* G1 AND GAIN AT X
alter vforce ac = 1
ac dec 20 1k 10g
let g1 = mag(i(vpass))
let gx = mag(v(x))
let ycout = mag(i(vcout))
meas ac g1_lf find g1 at=1k
meas ac ax_lf find gx at=1k
meas ac y_1meg find ycout at=1meg
let cout = y_1meg/(2*pi*1meg)

* With the R-C at X, G1 falls before the crossover, so UGF1 is taken where
* |G1| equals the admittance of the output capacitor.
let loopgain = g1/(2*pi*frequency*cout)
meas ac fc when loopgain=1 fall=last
set g1s = "$&g1_lf"
set axs = "$&ax_lf"
set fcs = "$&fc"

* POLE AT X
* The R-C shelf pulls the phase of Z_X down once at a few MHz, so the pole is
* taken at the last -45 degree crossing.
alter vforce ac = 0
alter ix ac = 1
ac dec 40 1k 100g
let phx = 180/pi*cph(v(x))
meas ac fx when phx=-45 fall=last
set fxs = "$&fx"

* POLE AT VG
alter ix ac = 0
alter ivg ac = 1
ac dec 40 1k 100g
let phg = 180/pi*cph(v(vg))
meas ac fvg when phg=-45 fall=1
set fvgs = "$&fvg"

* FIGURES
setplot new
if $settled
  let g1_ms = $g1s*1e3
  let ax = $axs
  let vx = $vxs
  let vg = $vgs
  let ugf1_mhz = $fcs/1e6
  let fx_mhz = $fxs/1e6
  let fvg_mhz = $fvgs/1e6
  print g1_ms ax vx vg ugf1_mhz fx_mhz fvg_mhz
else
  echo "no figures: VSET search left the forcing source unbalanced"
end
.endc
.end
