Gelroot model block: output capacitor, gate current and admittance at VOUT

* BLOCKS xcout
Vout vout 0 dc 1.0 ac 1

.control
set wr_singlescale
set wr_vecnames

* GATE CURRENT
dc Vout 0.9 1.1 0.01
let vout = v(vout)
let current = -i(Vout)
wrdata capacitor_dc.dat vout current

* ADMITTANCE AT 1.00 V
ac dec 20 1 10G
let admittance = -i(Vout)
wrdata capacitor_ac.dat admittance
.endc
.end
