Gelroot pass block: current at full gate drive and 150 mV dropout
.param vdd=1.2

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5

xpass vin vg vout gelroot_pass

* VG at ground is the buffer's full drive, and 150 mV is what VOUT leaves at VIN = 1.15 V.
Vg vg 0 0
Vdrop vin vout 0.15

.control
set num_threads=1
op
let ipass_ma = -i(vdrop) * 1e3
let vout = v(vout)
print ipass_ma vout
.endc
.end
