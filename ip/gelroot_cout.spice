.subckt gelroot_cout VOUT VSS
* 100 cells of 1.0 pF make the 100 pF output capacitor
XC1 VOUT VSS cap_cmim w=25.8u l=25.8u
XC2 VOUT VSS cap_cmim w=25.8u l=25.8u
XC3 VOUT VSS cap_cmim w=25.8u l=25.8u
XC4 VOUT VSS cap_cmim w=25.8u l=25.8u
XC5 VOUT VSS cap_cmim w=25.8u l=25.8u
XC6 VOUT VSS cap_cmim w=25.8u l=25.8u
XC7 VOUT VSS cap_cmim w=25.8u l=25.8u
XC8 VOUT VSS cap_cmim w=25.8u l=25.8u
XC9 VOUT VSS cap_cmim w=25.8u l=25.8u
XC10 VOUT VSS cap_cmim w=25.8u l=25.8u
XC11 VOUT VSS cap_cmim w=25.8u l=25.8u
XC12 VOUT VSS cap_cmim w=25.8u l=25.8u
XC13 VOUT VSS cap_cmim w=25.8u l=25.8u
XC14 VOUT VSS cap_cmim w=25.8u l=25.8u
XC15 VOUT VSS cap_cmim w=25.8u l=25.8u
XC16 VOUT VSS cap_cmim w=25.8u l=25.8u
XC17 VOUT VSS cap_cmim w=25.8u l=25.8u
XC18 VOUT VSS cap_cmim w=25.8u l=25.8u
XC19 VOUT VSS cap_cmim w=25.8u l=25.8u
XC20 VOUT VSS cap_cmim w=25.8u l=25.8u
XC21 VOUT VSS cap_cmim w=25.8u l=25.8u
XC22 VOUT VSS cap_cmim w=25.8u l=25.8u
XC23 VOUT VSS cap_cmim w=25.8u l=25.8u
XC24 VOUT VSS cap_cmim w=25.8u l=25.8u
XC25 VOUT VSS cap_cmim w=25.8u l=25.8u
XC26 VOUT VSS cap_cmim w=25.8u l=25.8u
XC27 VOUT VSS cap_cmim w=25.8u l=25.8u
XC28 VOUT VSS cap_cmim w=25.8u l=25.8u
XC29 VOUT VSS cap_cmim w=25.8u l=25.8u
XC30 VOUT VSS cap_cmim w=25.8u l=25.8u
XC31 VOUT VSS cap_cmim w=25.8u l=25.8u
XC32 VOUT VSS cap_cmim w=25.8u l=25.8u
XC33 VOUT VSS cap_cmim w=25.8u l=25.8u
XC34 VOUT VSS cap_cmim w=25.8u l=25.8u
XC35 VOUT VSS cap_cmim w=25.8u l=25.8u
XC36 VOUT VSS cap_cmim w=25.8u l=25.8u
XC37 VOUT VSS cap_cmim w=25.8u l=25.8u
XC38 VOUT VSS cap_cmim w=25.8u l=25.8u
XC39 VOUT VSS cap_cmim w=25.8u l=25.8u
XC40 VOUT VSS cap_cmim w=25.8u l=25.8u
XC41 VOUT VSS cap_cmim w=25.8u l=25.8u
XC42 VOUT VSS cap_cmim w=25.8u l=25.8u
XC43 VOUT VSS cap_cmim w=25.8u l=25.8u
XC44 VOUT VSS cap_cmim w=25.8u l=25.8u
XC45 VOUT VSS cap_cmim w=25.8u l=25.8u
XC46 VOUT VSS cap_cmim w=25.8u l=25.8u
XC47 VOUT VSS cap_cmim w=25.8u l=25.8u
XC48 VOUT VSS cap_cmim w=25.8u l=25.8u
XC49 VOUT VSS cap_cmim w=25.8u l=25.8u
XC50 VOUT VSS cap_cmim w=25.8u l=25.8u
XC51 VOUT VSS cap_cmim w=25.8u l=25.8u
XC52 VOUT VSS cap_cmim w=25.8u l=25.8u
XC53 VOUT VSS cap_cmim w=25.8u l=25.8u
XC54 VOUT VSS cap_cmim w=25.8u l=25.8u
XC55 VOUT VSS cap_cmim w=25.8u l=25.8u
XC56 VOUT VSS cap_cmim w=25.8u l=25.8u
XC57 VOUT VSS cap_cmim w=25.8u l=25.8u
XC58 VOUT VSS cap_cmim w=25.8u l=25.8u
XC59 VOUT VSS cap_cmim w=25.8u l=25.8u
XC60 VOUT VSS cap_cmim w=25.8u l=25.8u
XC61 VOUT VSS cap_cmim w=25.8u l=25.8u
XC62 VOUT VSS cap_cmim w=25.8u l=25.8u
XC63 VOUT VSS cap_cmim w=25.8u l=25.8u
XC64 VOUT VSS cap_cmim w=25.8u l=25.8u
XC65 VOUT VSS cap_cmim w=25.8u l=25.8u
XC66 VOUT VSS cap_cmim w=25.8u l=25.8u
XC67 VOUT VSS cap_cmim w=25.8u l=25.8u
XC68 VOUT VSS cap_cmim w=25.8u l=25.8u
XC69 VOUT VSS cap_cmim w=25.8u l=25.8u
XC70 VOUT VSS cap_cmim w=25.8u l=25.8u
XC71 VOUT VSS cap_cmim w=25.8u l=25.8u
XC72 VOUT VSS cap_cmim w=25.8u l=25.8u
XC73 VOUT VSS cap_cmim w=25.8u l=25.8u
XC74 VOUT VSS cap_cmim w=25.8u l=25.8u
XC75 VOUT VSS cap_cmim w=25.8u l=25.8u
XC76 VOUT VSS cap_cmim w=25.8u l=25.8u
XC77 VOUT VSS cap_cmim w=25.8u l=25.8u
XC78 VOUT VSS cap_cmim w=25.8u l=25.8u
XC79 VOUT VSS cap_cmim w=25.8u l=25.8u
XC80 VOUT VSS cap_cmim w=25.8u l=25.8u
XC81 VOUT VSS cap_cmim w=25.8u l=25.8u
XC82 VOUT VSS cap_cmim w=25.8u l=25.8u
XC83 VOUT VSS cap_cmim w=25.8u l=25.8u
XC84 VOUT VSS cap_cmim w=25.8u l=25.8u
XC85 VOUT VSS cap_cmim w=25.8u l=25.8u
XC86 VOUT VSS cap_cmim w=25.8u l=25.8u
XC87 VOUT VSS cap_cmim w=25.8u l=25.8u
XC88 VOUT VSS cap_cmim w=25.8u l=25.8u
XC89 VOUT VSS cap_cmim w=25.8u l=25.8u
XC90 VOUT VSS cap_cmim w=25.8u l=25.8u
XC91 VOUT VSS cap_cmim w=25.8u l=25.8u
XC92 VOUT VSS cap_cmim w=25.8u l=25.8u
XC93 VOUT VSS cap_cmim w=25.8u l=25.8u
XC94 VOUT VSS cap_cmim w=25.8u l=25.8u
XC95 VOUT VSS cap_cmim w=25.8u l=25.8u
XC96 VOUT VSS cap_cmim w=25.8u l=25.8u
XC97 VOUT VSS cap_cmim w=25.8u l=25.8u
XC98 VOUT VSS cap_cmim w=25.8u l=25.8u
XC99 VOUT VSS cap_cmim w=25.8u l=25.8u
XC100 VOUT VSS cap_cmim w=25.8u l=25.8u
* Thin-oxide NMOS under the MIM array, about 400 pF. Both loop-1 crossovers
* fall by five against poles that stay put. Thick oxide loses half its
* capacitance by 1 GHz at l=1u and made the closed loop peak more. Fingers of
* 36u by 4u keep the extracted device count, and so the transient time, low.
XMC VSS VOUT VSS VSS sg13_lv_nmos w=8064u l=4u ng=224
.ends gelroot_cout
