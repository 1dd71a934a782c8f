* gelroot_loops for the second output, with gelroot_cout_la and the wire
* loads of gelroot_ldo_la's floorplan.
.subckt gelroot_loops_la VIN VOUT VREF IBIAS EN VSS X XBUF VREP VREPEA VFB
xbias VIN IBIAS VBN VBP VCP EN ENB VSS gelroot_bias
xea VIN VREF VREPEA VFB VSET VBN VBP VCP VCB VSS gelroot_ea
xclamp VIN X VBN VCP VCB VSET ENB VSS gelroot_clamp
xreplica VIN VSET VREP X VBN EN VSS gelroot_replica
xfvf VOUT VSET X VBN VSS gelroot_fvf
xbuffer VIN VOUT XBUF VG EN ENB VSS gelroot_buffer
xpass VIN VG VOUT gelroot_pass
xcout VOUT VSS gelroot_cout_la

* WIRE LOADS
* The blocks above the capacitor sit as in gelroot_ldo. Its flat extraction,
* less that of the blocks, gives the same figures on every net but VOUT,
* which reaches 2.5 fF more into the capacitor's sheets than gelroot_ldo's.
xcw_vout VOUT VSS cparasitic c=32f
xcw_vfb VFB VSS cparasitic c=2f
xcw_x X VSS cparasitic c=3.8f
xcw_xbuf XBUF VSS cparasitic c=1f
xcw_vg VG VSS cparasitic c=1f
xcw_vset VSET VSS cparasitic c=15f
xcw_vrep VREP VSS cparasitic c=12f
xcw_vrepea VREPEA VSS cparasitic c=8f
xcw_vbn VBN VSS cparasitic c=56f
xcw_vbp VBP VSS cparasitic c=46f
xcw_vcp VCP VSS cparasitic c=34f
xcw_vcb VCB VSS cparasitic c=2f
xcw_vref VREF VSS cparasitic c=30f
.ends gelroot_loops_la
