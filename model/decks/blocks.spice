* Instance lines of the blocks, one for each. A deck names those it holds on a
* line "* BLOCKS ...", and the bench puts them there. On VOUT2's channel the
* bench replaces gelroot_ldo and gelroot_cout by gelroot_ldo_la and gelroot_cout_la.
xbias vin ibias vbn vbp vcp vin enb 0 gelroot_bias
xea vin vref vrep vfb vset vbn vbp vcp vcp 0 gelroot_ea
xfvf vout vset x vbn 0 gelroot_fvf
xreplica vin vset vrep x vbn vin 0 gelroot_replica
xbuffer vin vout x vg vin 0 0 gelroot_buffer
xpass vin vg vout gelroot_pass
xcout vout 0 gelroot_cout
xdut vin vout vref ibias vin 0 gelroot_ldo
