.subckt gelroot_replica VIN VSET VREP X VBN EN VSS

* REPLICA
* three of the twelve 2.8u/0.13u fingers of M8, a quarter of its width
XM7 X VSET VREP VREP sg13_lv_pmos w=8.4u l=0.13u ng=3

* SOURCE
* 16 times the diode in weak inversion, 17.7 to 20.1 uA over corners, so it
* stays saturated with the 0.15 V that VIN leaves it at 1.15 V
XM10A VREP GATE VIN VIN sg13_lv_pmos w=32u l=1u ng=8
XM10B VREP GATE VIN VIN sg13_lv_pmos w=32u l=1u ng=8
XM10C VREP GATE VIN VIN sg13_lv_pmos w=32u l=1u ng=8
XM10D VREP GATE VIN VIN sg13_lv_pmos w=32u l=1u ng=8

* DIODE
* XM12 holds the diode's drain 20 to 60 mV under VREP at 1.15 V, so the diode
* sees about the Vsd of the source and the ratio stays 16 from 1.15 to 1.32 V.
* A narrower cascode brings CASCODE closer to VREP, but its mismatch could then
* lift it above VREP.
XM11 CASCODE GATE VIN VIN sg13_lv_pmos w=8u l=1u ng=2           ; two fingers of the source
XM12 GATE VSET CASCODE VIN sg13_lv_pmos w=2.8u l=0.13u ng=1     ; one M7 finger at a fifth of its density
XM13 GATE CASCODE LEG VSS sg13_lv_nmos w=1u l=1u ng=1           ; holds the stack's drain off VIN

* COPY OF THE SINK
* Eight VBN units in series draw 1.2 uA and follow the cascoded sink at X
* within 0.6 % over corners. A single narrow device strays by 30 %.
XM14A LEG VBN LEG1 VSS sg13_lv_nmos w=2u l=1u ng=1
XM14B LEG1 VBN LEG2 VSS sg13_lv_nmos w=2u l=1u ng=1
XM14C LEG2 VBN LEG3 VSS sg13_lv_nmos w=2u l=1u ng=1
XM14D LEG3 VBN LEG4 VSS sg13_lv_nmos w=2u l=1u ng=1
XM14E LEG4 VBN LEG5 VSS sg13_lv_nmos w=2u l=1u ng=1
XM14F LEG5 VBN LEG6 VSS sg13_lv_nmos w=2u l=1u ng=1
XM14G LEG6 VBN LEG7 VSS sg13_lv_nmos w=2u l=1u ng=1
XM14H LEG7 VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1

* ENABLE
* Off, the source's gate goes to VIN, since its diode's stack alone would leave
* the wide source leaking into VREP and through M7 into X.
XMGU GATE EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1

.ends gelroot_replica
