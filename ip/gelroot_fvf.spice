.subckt gelroot_fvf VOUT VSET X VBN VSS

* COMMON-GATE DEVICE
* 12 fingers of 2.8u, wide for a low Vdsat since X comes within 0.25 V of VOUT at no load
XM8 X VSET VOUT VOUT sg13_lv_pmos w=33.6u l=0.25u ng=12

* SINK FOR I_F + I_R
* ten copies of the 2u/1u VBN unit, about 110 uA at the Vds that X sets; nine
* copies left X too slow on the load step; still saturated with X at 0.3 V
XM9 X VBN VSS VSS sg13_lv_nmos w=20u l=1u ng=10

* GAIN SHELF AT X
* 4.2k in series with 9.6 pF cuts A_x from about 16 to about 3 above 4 MHz,
* below the no-load crossover. The capacitor is split in two because the
* kit's cmim cell stops at 8 pF.
XR1 X XRC VSS rppd w=0.5u l=8u b=0
XC1 XRC VSS cap_cmim w=56.6u l=56.6u
XC2 XRC VSS cap_cmim w=56.6u l=56.6u

.ends gelroot_fvf
