* The regulator as drawn. gelroot_loops holds the same blocks with each break
* node as a pair of ports and estimated wire loads, for the loop benches.
.subckt gelroot_ldo VIN VOUT VREF IBIAS EN VSS
xbias VIN IBIAS VBN VBP VCP EN ENB VSS gelroot_bias
xea VIN VREF VREP VOUT VSET VBN VBP VCP VCB VSS gelroot_ea
xclamp VIN X VBN VCP VCB VSET ENB VSS gelroot_clamp
xreplica VIN VSET VREP X VBN EN VSS gelroot_replica
xfvf VOUT VSET X VBN VSS gelroot_fvf
xbuffer VIN VOUT X VG EN ENB VSS gelroot_buffer
xpass VIN VG VOUT gelroot_pass
xcout VOUT VSS gelroot_cout
.ends gelroot_ldo
