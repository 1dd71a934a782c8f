.subckt gelroot_ldo VIN VOUT VREF IBIAS VSS
xloops VIN VOUT VREF IBIAS VSS X X VREP VREP VOUT gelroot_loops
.ends gelroot_ldo
