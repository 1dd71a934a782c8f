.subckt gelroot_clamp VIN X VBN VCP VCB VSET ENB VSS

* DETECTOR OF X'S COLLAPSE
* MD is a sink unit turned round, gate on VBN and source on X, so it conducts
* only once X falls under the sink's own saturation voltage, which happens
* only while M8 is off. In regulation X stays 0.3 V or more above VSS.
XMD D VBN X VSS sg13_lv_nmos w=1u l=1u ng=1                  ; half a sink unit
XMU D VSS VIN VIN sg13_lv_pmos w=0.15u l=8u ng=1             ; weak pull-up

* HOLD LOGIC
* H rises through a weak PMOS into a gate capacitor and falls fast, so the
* hold asserts 8 to 16 ns after X collapses and a shorter dip of X never
* reaches the cascode. A larger capacitor lets the amplifier wind VSET up
* further before a brown-out holds.
XIH1 H D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XIH2 H D VIN VIN sg13_lv_pmos w=0.15u l=6u ng=1
XCH VSS H VSS VSS sg13_lv_nmos w=1u l=1u ng=1                ; delay capacitor, gate on H
XIR1 R H VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XIR2 R H VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1

* OUTPUT CASCODE GATE
* Released, VCB follows VCP. Holding, VCB goes to VIN and turns off the
* cascode that charges VSET, so the amplifier can still pull VSET down but
* never winds it up while loop 1 is saturated.
XMG VCB R VCP VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMH VCB R VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1

* OFF STATE
* Off, VSET goes to VSS, so the channel starts with VSET under its regulated
* level. The device is thick-oxide, because a thin-oxide one with its gate at
* VSS leaks 3 to 7 nA at ff_hot whatever its length, most of the 10 nA that
* VSET may take in regulation. This one leaks about 20 pA there and still
* sinks 12 uA or more at ss_hot with VIN on its gate.
XMVD VSET ENB VSS VSS sg13_hv_nmos w=1.2u l=1u ng=1
.ends gelroot_clamp
