Gelroot dual IP: both outputs over load
.param vdd=1.2

* Gmin stepping in finer steps than ngspice's default, as in the dc bench.
.option gminfactor=2 itl2=200

* SOURCES
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vref vrefs 0 1.0
Rref vrefs vref 10k
Ibias1 vin ibias1 10u
Rbias1 vin ibias1 1meg
Ibias2 vin ibias2 10u
Rbias2 vin ibias2 1meg

* LOADS
* Both outputs are swept together, each point started from the one before.
Iload1 vout1 0 0
Iload2 vout2 0 0

xdut vin vout1 vout2 vref ibias1 ibias2 vin vin 0 gelroot_dual
.nodeset v(vout1)=1.0 v(vout2)=1.0

.dc Iload1 0 5.05m 50u Iload2 0 5m 5m

.control
run
meas dc vout1_high max v(vout1)
meas dc vout1_low min v(vout1)
meas dc vout2_high max v(vout2)
meas dc vout2_low min v(vout2)
let vout = vout1_high
print vout
let vout = vout1_low
print vout
let vout = vout2_high
print vout
let vout = vout2_low
print vout
.endc
.end
