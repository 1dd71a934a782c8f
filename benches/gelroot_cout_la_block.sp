Gelroot second output capacitor block: capacitance, gate current and admittance to 10 GHz
.param vdd=1.2

* VOUT sits at its regulated 1.0 V, which keeps the MOS capacitor in inversion.
xcout vout 0 gelroot_cout_la
Vac vout 0 dc 1.0 ac 1

* SPLIT COPY
* The kit's MOS model is quasi-static, so the block above shows no channel
* resistance. This copy has the sizes of gelroot_cout_la, with every 2 um
* finger of XMC cut along its length into eight 0.25 um sections in series.
* Four sections read about 0.2 dB less loss at 2 GHz, and eight are kept as
* the pessimistic figure. Junction areas are nearly zero, because source,
* drain and bulk all sit on VSS and the inner nodes are channel, not diffusion.
.subckt cout_la_split vout vss
XC1 vout vss cap_cmim w=32.4u l=32.4u
XC2 vout vss cap_cmim w=32.4u l=32.4u
XC3 vout vss cap_cmim w=32.4u l=32.4u
XC4 vout vss cap_cmim w=32.4u l=32.4u
XM1 vss vout n1 vss sg13_lv_nmos w=20088u l=0.25u ng=558 as=1e-18 ad=1e-18 ps=1e-12 pd=1e-12
XM2 n1 vout n2 vss sg13_lv_nmos w=20088u l=0.25u ng=558 as=1e-18 ad=1e-18 ps=1e-12 pd=1e-12
XM3 n2 vout n3 vss sg13_lv_nmos w=20088u l=0.25u ng=558 as=1e-18 ad=1e-18 ps=1e-12 pd=1e-12
XM4 n3 vout n4 vss sg13_lv_nmos w=20088u l=0.25u ng=558 as=1e-18 ad=1e-18 ps=1e-12 pd=1e-12
XM5 n4 vout n5 vss sg13_lv_nmos w=20088u l=0.25u ng=558 as=1e-18 ad=1e-18 ps=1e-12 pd=1e-12
XM6 n5 vout n6 vss sg13_lv_nmos w=20088u l=0.25u ng=558 as=1e-18 ad=1e-18 ps=1e-12 pd=1e-12
XM7 n6 vout n7 vss sg13_lv_nmos w=20088u l=0.25u ng=558 as=1e-18 ad=1e-18 ps=1e-12 pd=1e-12
XM8 n7 vout vss vss sg13_lv_nmos w=20088u l=0.25u ng=558 as=1e-18 ad=1e-18 ps=1e-12 pd=1e-12
.ends cout_la_split

* The same copy with whole fingers, so that the two differ only by the channel.
.subckt cout_la_whole vout vss
XC1 vout vss cap_cmim w=32.4u l=32.4u
XC2 vout vss cap_cmim w=32.4u l=32.4u
XC3 vout vss cap_cmim w=32.4u l=32.4u
XC4 vout vss cap_cmim w=32.4u l=32.4u
XMC vss vout vss vss sg13_lv_nmos w=20088u l=2u ng=558
.ends cout_la_whole

xsplit vsplit 0 cout_la_split
Vsplit vsplit 0 dc 1.0 ac 1
xwhole vwhole 0 cout_la_whole
Vwhole vwhole 0 dc 1.0 ac 1

.control
set num_threads=1

* GATE CURRENT AT 1.00 V
op
let ig_ua = -i(vac) * 1e6
print ig_ua

* ADMITTANCE
* Z = R + 1/(j w C) for each copy. The sweep runs past 10 GHz, since a
* measure exactly at its end is out of interval.
ac dec 20 1meg 12g
let w = 2 * pi * real(frequency)
let zl = -1 / i(vac)
let zs = -1 / i(vsplit)
let zw = -1 / i(vwhole)
let c_lumped = -1e12 / (w * imag(zl))
let r_lumped = real(zl) * 1e3
let c_split = -1e12 / (w * imag(zs))
let r_split = real(zs) * 1e3
meas ac cout_pf find c_lumped at=1e6
meas ac split_1mhz_pf find c_split at=1e6

* The least C up to 2 GHz, and R where the channel shows most. Below about
* 100 MHz R is the gate leakage seen through the capacitor, not a series loss.
meas ac lumped_c2g_pf min c_lumped from=1e6 to=2e9
meas ac lumped_r2g_mohm find r_lumped at=2e9
meas ac lumped_c10g_pf find c_lumped at=10e9
meas ac lumped_r10g_mohm find r_lumped at=10e9
meas ac split_c2g_pf min c_split from=1e6 to=2e9
meas ac split_r2g_mohm find r_split at=2e9
meas ac split_c10g_pf find c_split at=10e9
meas ac split_r10g_mohm find r_split at=10e9

* PSR LOSS
* Above loop 1's crossover VOUT's ripple follows the capacitor's impedance,
* so the ratio of the split copy's |Z| to the whole copy's is what the
* channel takes off the PSR that the block's lumped model gives.
let zloss_db = db(zs) - db(zw)
meas ac zloss_2g_db find zloss_db at=2e9
meas ac zloss_10g_db find zloss_db at=10e9

* AT THE LOAD STEP'S MINIMUM
alter vac dc = 0.9
ac lin 1 1meg 1meg
let cout_low_pf = abs(imag(i(vac))) / (2 * pi * 1e6) * 1e12
print cout_low_pf
.endc
.end
