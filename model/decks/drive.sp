Gelroot model block: buffer and pass device with VOUT and X held
.param vdd=1.2

* SOURCES
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5

xbuffer vin vout x vg 0 gelroot_buffer
xpass vin vg vout gelroot_pass

* HELD NODES
Vout vout 0 1.0
Vx x 0 0.5

* OUTPUT CAPACITOR
* on a source of its own, so that its leakage is read apart
xcout vcout 0 gelroot_cout
Vcout vcout 0 1.0

* OPERATING POINT BY SUPPLY RAMP
* At ff_cold Newton iteration from ngspice's own start fails for any X, and
* the transient fallback is refused. The supply is ramped up with X at the
* sweeps' first point, and the ramp's last point sets the nodesets.
.param ns0=0 ns1=0 ns2=0 ns3=0
.nodeset v(vin)={ns0} v(vg)={ns1} v(xbuffer.n1)={ns2} v(xbuffer.s)={ns3}

.control
set wr_singlescale
set wr_vecnames
alter Vx dc = 0.55
let supply = @vsup[dc]
dc Vsup 0 $&supply 0.01
let k = 0
foreach net vin vg xbuffer.n1 xbuffer.s
  let last = v($net)[length(v($net)) - 1]
  alterparam ns$&k = $&last
  let k = k + 1
end
reset

* Both sweeps start in the middle of the range, where b1 carries a few
* hundred uA.
dc Vx 0.55 0.98 0.005
let vx = v(x)
let inet = i(Vout)
let vg = v(vg)
let ileak = i(Vcout)
wrdata drive_up.dat vx inet vg ileak
dc Vx 0.55 0.02 -0.005
let vx = v(x)
let inet = i(Vout)
let vg = v(vg)
let ileak = i(Vcout)
wrdata drive_down.dat vx inet vg ileak
.endc
.end
