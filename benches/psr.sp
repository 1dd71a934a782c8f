Gelroot supply rejection at 5 mA
.param vdd=1.2

* Gmin stepping in finer steps than ngspice's default finds the operating
* point at ss_cold, where the default falls back to a transient.
.option gminfactor=5

* SOURCES
Vsup vsup 0 dc {vdd} ac 1
Rsup vsup vin 0.5
Vref vrefs 0 1.0
Rref vrefs vref 10k
Ibias vin ibias 10u
Rbias vin ibias 1meg
* The load is a current source above 0.5 V, with no conductance at 1.00 V,
* and fades to nothing at 0 V, so the operating point is found at every corner.
Bload vout 0 i=5m*(1-exp(-max(v(vout),0)/0.1))

xdut vin vout vref ibias 0 gelroot_ldo

.nodeset v(vout)=1.0 v(xdut.x)=0.46 v(xdut.xloops.vg)=0.63

.control
op
let vout_op = v(vout)
print vout_op
* A regulator far from 1.00 V is in a wrong state, and its small-signal
* figures would mean nothing, so none are printed. The sweep runs past 10 GHz,
* since a measure exactly at its end is out of interval.
if abs(vout_op - 1.0) le 0.1
  ac dec 20 1 12G
  let psr_db = db(v(vin)) - db(v(vout))
  meas ac psr_min_db min psr_db from=1 to=2e9
  meas ac psr_10ghz_db find psr_db at=10e9
end
.endc
.end
