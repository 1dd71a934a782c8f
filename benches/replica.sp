Gelroot replica against M8: VREP - VOUT at no load and at 5 mA
.param vdd=1.2

* SUPPLY AND LOAD
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Iload vout 0 0

* BIAS STAND-IN
Ibn vin vbn 10u
XMbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1

* VSET DRIVE
Vset vsetsrc 0 0.5
Rset vsetsrc vset 10k
XCset1 vset 0 cap_cmim w=51.6u l=51.6u
XCset2 vset 0 cap_cmim w=51.6u l=51.6u

* FAST LOOP
* The buffer and pass device stay in so that X sits where the load puts it.
xfvf vout vset x vbn 0 gelroot_fvf
xreplica vin vset vrep x vbn vin 0 gelroot_replica
xbuffer vin vout x vg vin 0 0 gelroot_buffer
xpass vin vg vout gelroot_pass
xcout vout 0 gelroot_cout

* LOADS OF THE NEXT STAGES
XCwx x 0 cparasitic c=10f
XCwvg vg 0 cparasitic c=30f
XCwvrep vrep 0 cparasitic c=50f

* VOUT is held at 1.00 V and VSET is searched until this source carries no
* current.
Vforce vout 0 1.0

.control
set num_threads=1

foreach load 0 5m
  alter iload dc = $load

  * VSET SEARCH
  * The search only seeds the operating point below, so a fallback in it
  * voids nothing.
  echo seed_start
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
  echo seed_end

  * OPERATING POINT
  op
  let balanced = abs(i(vforce)) lt 1e-6
  set balanced = "$&balanced"
  set deltas = "$&v(vrep)"
  set xs = "$&v(x)"

  * FIGURE
  setplot new
  if $balanced
    echo "load $load A, X at $xs V"
    let delta_mv = ($deltas - 1.0)*1e3
    print delta_mv
  else
    echo "no figure at load $load A: VSET search left the forcing source unbalanced"
  end
end
.endc
.end
