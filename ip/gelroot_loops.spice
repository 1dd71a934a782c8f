* Each loop's break node comes out as a pair of ports, so the loop benches can
* open one loop with the other two closed. gelroot_ldo ties the pairs.
.subckt gelroot_loops VIN VOUT VREF IBIAS VSS X XBUF VREP VREPEA VFB
xbias VIN IBIAS VBN VBP VCP VSS gelroot_bias
xea VIN VREF VREPEA VFB VSET VBN VBP VCP VSS gelroot_ea
xreplica VIN VSET VREP X VBP gelroot_replica
xfvf VOUT VSET X VBN VSS gelroot_fvf
xbuffer VIN VOUT XBUF VG VSS gelroot_buffer
xpass VIN VG VOUT gelroot_pass
xcout VOUT VSS gelroot_cout

* WIRE LOADS
* Estimates until the layout is extracted. The sense line runs from the
* centre of the cap array back to the amplifier.
xcw_vout VOUT VSS cparasitic c=40f
xcw_vfb VFB VSS cparasitic c=20f
xcw_x X VSS cparasitic c=5f
xcw_xbuf XBUF VSS cparasitic c=5f
xcw_vg VG VSS cparasitic c=30f
xcw_vset VSET VSS cparasitic c=10f
xcw_vrep VREP VSS cparasitic c=3f
xcw_vrepea VREPEA VSS cparasitic c=5f
xcw_vbn VBN VSS cparasitic c=10f
xcw_vbp VBP VSS cparasitic c=10f
.ends gelroot_loops
