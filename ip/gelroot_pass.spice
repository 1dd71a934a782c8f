.subckt gelroot_pass VIN VG VOUT
* four times d1, 104 fingers of 8u; carries 5.3 mA with VG at 0.56 V at ss, 1.15 V, 125 C
XP1 VOUT VG VIN VIN sg13_lv_pmos w=832u l=0.13u ng=104
.ends gelroot_pass
