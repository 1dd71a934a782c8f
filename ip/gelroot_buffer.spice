.subckt gelroot_buffer VIN VOUT X VG EN ENB VSS

* MAIN PATH
* b1 carries 270 uA at 5 mA, ss, -40 C with X at 0.33 V and N1 at 0.68 V
XB1 N1 X VOUT VOUT sg13_lv_pmos w=32u l=0.13u ng=4
* mirror unit at 0.2u for a lower threshold than 0.13u, so N1 leaves b1 room
XN1 N1 N1 VSS VSS sg13_lv_nmos w=6u l=0.2u ng=1
* floor of about 2 uA, so b1 keeps conducting at ff_hot with no load and the
* no-load crossover stays twice above the shelf's corner
XRF N1 VSS VSS rhigh w=0.5u l=55u b=0
* M = 9 units; with K = 4 the product K M of 36 keeps b1 at its X headroom
XN2 VG N1 VSS VSS sg13_lv_nmos w=54u l=0.2u ng=9

* START PATH
* b1s alone pulls the pass device past 5 mA with X at 0 V and VOUT at 0.5 V,
* at ss and both temperatures. It is 1.8u, not 1.2u, because the wind-up
* clamp holds X at its hold level, not at 0 V, while VSET starts from VSS, and
* a 1.2u b1s left a constant 5 mA load at 0.5 V at ss_cold and ss_hot. 1.8u
* starts 6 mA at both.
XB1S S X SW VIN sg13_lv_pmos w=1.8u l=0.13u ng=1
* source switch, ten times b1s, so that b1s keeps about 0.9 of its gm
XMSW SW ENB VIN VIN sg13_lv_pmos w=12u l=0.13u ng=4
* start mirror input, wide enough to leave b1s 0.4 V at 1.15 V
XN3 S S VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
* 14 units against XN3
XN4 VG S VSS VSS sg13_lv_nmos w=56u l=0.13u ng=14
* XN5 shorts the start mirror once VOUT is up. b1s has the whole of VIN - X as
* gate drive and would otherwise take a large share of the buffer's gm at
* 5 mA, and at ff, 125 C with no load it alone would push more than I_F
* into VOUT. It stays weak below VOUT = 0.6 V, where b1 cannot yet start.
XN5 S VOUT VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1

* DIODE
* a quarter of the pass device, 26 of its 8u fingers; K = 4 rather than 3 cuts
* the idle current of d1, and the no-load VG pole stays ten times above UGF1
XD1 VG VG VIN VIN sg13_lv_pmos w=208u l=0.13u ng=26

* ENABLE
* Off, the start path is opened at b1s's source and both mirror inputs are
* held at VSS, because X then floats near VSS and b1s would turn the pass
* device fully on. VG goes to VIN and VOUT to VSS. Nothing here touches X.
XMSD S ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMND N1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMGU VG EN VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1
XMOD VOUT ENB VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2          ; 500 pF to 20 mV in under 1 us at ss_hot

.ends gelroot_buffer
