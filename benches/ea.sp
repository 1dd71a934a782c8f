Gelroot error amplifier gain and systematic offset
.param vdd=1.2

* SOURCES
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vsense vin vinea 0
Vref vrefs 0 1.0
Rref vrefs vref 10k
Ibias vinea ibias 10u
Rbias vinea ibias 1meg

* BIAS AND AMPLIFIER
xbias vinea ibias vbn vbp vcp vinea enb 0 gelroot_bias
xea vinea vref vrep vfb vset vbn vbp vcp vcp 0 gelroot_ea
xcw_vset vset 0 cparasitic c=10f

* NEXT STAGE ON VSET
* The FVF and the replica load VSET with M8 and M7. X is held where the
* buffer would put it, so both stay in saturation. The replica's source runs
* from VIN, so ea_iq_ua stays the bias and the amplifier alone.
xfvf vout vset x vbn 0 gelroot_fvf
xreplica vin vset vrep x vbn vin 0 gelroot_replica
Vx x 0 0.5

* BALANCE SERVO
* The servo moves VFB and VREP together until VSET sits at the target. Its
* reach is clamped to 50 mV around VREF to keep the solver away from states
* with the inputs cut off, and its output is filtered with a time constant of
* 1e9 s, so the loop is open at every frequency of the AC sweep.
Vtarget vtarget 0 0.575
Bservo nservo 0 v = v(vref) + 0.05 * tanh(2000 * (v(vset) - v(vtarget)))
Rservo nservo nhold 1g
Chold nhold 0 1
Erep vrep 0 nhold 0 1
Eout vout 0 nhold 0 1
Efb nfb 0 nhold 0 1
Vfb vfb nfb dc 0 ac 1

.control
set num_threads=1

* OFFSET OVER THE VSET RANGE
* A figure is printed only where the servo brought VSET within 5 mV of its
* target, since a clamped servo leaves VFB at the clamp.
alter Vtarget dc=0.30
op
let offset = (v(vfb) - v(vref)) * 1000
if abs(v(vset) - 0.30) < 5m
  echo "ea_offset_low_mv = $&offset"
end
alter Vtarget dc=0.85
op
let offset = (v(vfb) - v(vref)) * 1000
if abs(v(vset) - 0.85) < 5m
  echo "ea_offset_high_mv = $&offset"
end
alter Vtarget dc=0.575
op
let ea_offset_mv = (v(vfb) - v(vref)) * 1000
let ea_iq_ua = i(Vsense) * 1e6
if abs(v(vset) - 0.575) < 5m
  print ea_offset_mv ea_iq_ua
end

* GAIN AND CROSSOVER
ac dec 20 1 10g
let gain_db = vdb(vset)
let phase_deg = 180 / pi * cph(v(vset))
meas ac gain_1hz find gain_db at=1
meas ac phase_1hz find phase_deg at=1
meas ac unity_hz when gain_db=0
meas ac phase_unity find phase_deg when gain_db=0
let ea_gain_db = gain_1hz
let ea_ugf_mhz = unity_hz / 1e6
let ea_pm_deg = 180 - (phase_1hz - phase_unity)
print ea_gain_db ea_ugf_mhz ea_pm_deg
.endc
.end
