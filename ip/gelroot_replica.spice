.subckt gelroot_replica VIN VSET VREP X VBP

* REPLICA
* three of the twelve 2.8u/0.13u fingers of M8, a quarter of its width
XM7 X VSET VREP VREP sg13_lv_pmos w=8.4u l=0.13u ng=3

* SOURCE
* four copies of the 2u/1u VBP unit, 20 uA
XM10 VREP VBP VIN VIN sg13_lv_pmos w=8u l=1u ng=4

.ends gelroot_replica
