Gelroot output capacitor block: capacitance at 1 MHz
.param vdd=1.2

* VOUT sits at its regulated 1.0 V, which keeps the MOS capacitor in inversion.
xcout vout 0 gelroot_cout
Vac vout 0 dc 1.0 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let cout_pf = abs(imag(i(vac))) / (2 * pi * 1e6) * 1e12
print cout_pf
.endc
.end
