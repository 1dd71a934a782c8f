.subckt gelroot_bias VIN IBIAS VBN VBP VCP EN ENB VSS

* VBN
* The diode sits on VBN and IBIAS reaches it through a short resistor, because
* the two ports are separate nets. The drop is a few mV at the pin only.
XRIN IBIAS VBN VSS rppd w=1u l=2u b=0                       ; about 0.6 kohm, carries no gate current
XMN0 VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1            ; VBN unit, 10 uA

* VBP
* Two VBN units in series give half the unit current. A single 1 um wide
* device strays by 8% over corners from the narrow-width effect, the stack by 3%.
XMN1A VBP VBN NP VSS sg13_lv_nmos w=2u l=1u ng=1            ; stacked units, 5 uA
XMN1B NP VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1            ; stacked units, 5 uA
XMP1 VBP VBP VIN VIN sg13_lv_pmos w=2u l=1u ng=1            ; VBP unit at 5 uA

* VCP
* The resistor drop sets the Vsd of the ea folding sources, about 0.27 V, and
* the diode copies the current density of the ea cascodes so their Vsg cancels.
XMN2A VCP VBN NC VSS sg13_lv_nmos w=2u l=1u ng=1            ; stacked units, 5 uA
XMN2B NC VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1            ; stacked units, 5 uA
XRCP VIN RCP VSS rppd w=0.5u l=100u b=0                     ; 51 kohm, 0.27 V at 5 uA
XMP2 VCP VCP RCP VIN sg13_lv_pmos w=10u l=0.5u ng=1         ; ea cascode W and current, both x1.25

* ENABLE
* Off, VBN goes to VSS and takes IBIAS, and VBP and VCP go to VIN, so every
* source and sink of the channel is off. The inverter draws no static current.
XIE1 ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XIE2 ENB EN VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
XMBN VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1         ; about 10 mV with IBIAS still on
XMBP VBP EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
XMCP VCP EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1

.ends gelroot_bias
