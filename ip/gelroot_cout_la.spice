.subckt gelroot_cout_la VOUT VSS

* MIM
* Four cells of 32.4 um square, 4,200 um^2 and about 6.3 pF, all the MIM that
* this channel has left once its Cc, shelf and VREF capacitor are counted.
XC1 VOUT VSS cap_cmim w=32.4u l=32.4u
XC2 VOUT VSS cap_cmim w=32.4u l=32.4u
XC3 VOUT VSS cap_cmim w=32.4u l=32.4u
XC4 VOUT VSS cap_cmim w=32.4u l=32.4u

* MOS CAPACITOR
* About 500 pF of thin-oxide NMOS in inversion. The channel's own RC grows
* with L^2, so 2 um puts its corner near 8 GHz, where 4 um would lose 16 % of
* the capacitance by 2 GHz. Fingers of 36 um, gated from both ends, keep every
* part of the diffusion within 20 um of a substrate tie (LU.b), and the poly's
* RC at a quarter of that of a 36 um finger gated from one end (558 fingers,
* six rows of 93).
XMC VSS VOUT VSS VSS sg13_lv_nmos w=20088u l=2u ng=558
.ends gelroot_cout_la
