* The regulator as drawn. gelroot_loops holds the same blocks with each break
* node as a pair of ports and estimated wire loads, for the loop benches.
.subckt gelroot_ldo VIN VOUT VREF IBIAS VSS
xbias VIN IBIAS VBN VBP VCP VSS gelroot_bias
xea VIN VREF VREP VOUT VSET VBN VBP VCP VSS gelroot_ea
xreplica VIN VSET VREP X VBN VSS gelroot_replica
xfvf VOUT VSET X VBN VSS gelroot_fvf
xbuffer VIN VOUT X VG VSS gelroot_buffer
xpass VIN VG VOUT gelroot_pass
xcout VOUT VSS gelroot_cout
.ends gelroot_ldo
