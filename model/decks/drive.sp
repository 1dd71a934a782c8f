Gelroot model block: buffer and pass device with VOUT and X held
.param vdd=1.2
.param x_top=0.98

* SUPPLY AND X
* One DC sweep of ctl ramps the supply with X at 0.55 V (ctl 0 to 1), takes X
* down to 0.02 V (1 to 2) and then up to x_top (2 to 3), each point started
* from the one before. Separate analyses with nodesets fell back to a
* transient operating point at ff_cold and at -40 C with 1.26 V. Near the top
* b1 turns off and VG is left to d1's leakage, where Newton iteration can
* fail, so the bench lowers x_top until the sweep runs clean.
Vctl ctl 0 0
Bsup vsup 0 v = pwl(v(ctl), 0, 0, 1, {vdd}, 3, {vdd})
Rsup vsup vin 0.5
Bx x 0 v = pwl(v(ctl), 0, 0.55, 1, 0.55, 2, 0.02, 3, {x_top})

* BLOCKS xbuffer xpass

* HELD VOUT
Vout vout 0 1.0

.control
set wr_singlescale
set wr_vecnames
dc Vctl 0 3 0.0025
let control = v(ctl)
let vx = v(x)
let inet = i(Vout)
let vg = v(vg)
wrdata drive.dat control vx inet vg
.endc
.end
