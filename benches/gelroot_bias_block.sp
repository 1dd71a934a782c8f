Gelroot bias block: VBP copy current
.param vdd=1.2

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Iin vin ibias 10u

xbias vin ibias vbn vbp vcp vin enb 0 gelroot_bias

* NEXT STAGES
* One VBP unit copy held at mid-rail stands for the ea and replica sources.
XMcopy vcopy vbp vin vin sg13_lv_pmos w=2u l=1u ng=1
Vcopy vcopy 0 0.6
XCvbn vbn 0 cparasitic c=200f
XCvbp vbp 0 cparasitic c=200f
XCvcp vcp 0 cparasitic c=100f

.control
set num_threads=1
op
let ibp_ua = i(vcopy) * 1e6
let vbn = v(vbn)
let vcp = v(vcp)
print ibp_ua vbn vcp
.endc
.end
