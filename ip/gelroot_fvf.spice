.subckt gelroot_fvf VOUT VSET X VBN VSS

* COMMON-GATE DEVICE
* 12 fingers of 2.8u, wide for a low Vdsat since X comes within 0.1 V of VOUT
* at ff_hot with no load. The short channel lowers A_x and lifts the pole at X.
XM8 X VSET VOUT VOUT sg13_lv_pmos w=33.6u l=0.13u ng=12

* SINK FOR I_F + I_R
* Twelve 2u/1u VBN units under a cascode on the same gate, about 103 uA. The
* cascode, nearly four times as wide, holds N9 at 0.09 to 0.15 V, so the current
* drops by 2 to 3 % as X falls with load, against 6 to 8 % for plain units,
* and M8 keeps its ratio to M7. The cascode's finger count and width move the
* current by several percent, and 23 fingers of 4u centre VREP - VOUT.
XM9 N9 VBN VSS VSS sg13_lv_nmos w=24u l=1u ng=12              ; VBN units
XM9C X VBN N9 VSS sg13_lv_nmos w=92u l=1u ng=23               ; cascode, 4u fingers

* GAIN SHELF AT X
* 8.7k in series with 19.2 pF to VOUT lowers A_x above 0.95 MHz, at least
* twice below the no-load crossover, and sets the 5 mA crossover under the
* pole at X.
* The capacitor returns to VOUT so that b1's drive VOUT - X is gm8 R times
* the VOUT error, and a falling VOUT pulls X down with it. It is split in
* four because the kit's cmim cell stops at 8 pF.
XR1 X XRC VSS rppd w=0.5u l=16.5u b=0
XC1 XRC VOUT cap_cmim w=56.6u l=56.6u
XC2 XRC VOUT cap_cmim w=56.6u l=56.6u
XC3 XRC VOUT cap_cmim w=56.6u l=56.6u
XC4 XRC VOUT cap_cmim w=56.6u l=56.6u
.ends gelroot_fvf
