* Both outputs of the IP. VOUT1 feeds the transimpedance amplifier and VOUT2
* the limiting amplifier. The channels share VIN, VSS and the VREF pin, and
* nothing else.
.subckt gelroot_dual VIN VOUT1 VOUT2 VREF IBIAS1 IBIAS2 EN1 EN2 VSS

* VREF FILTERS
* Each channel's 2 pF MIM on VREF in gelroot_ea is the filter's capacitor,
* 0.6 us with 300 kohm. A channel that wakes puts about 90 fC on its own VREF
* input, and through the shared pin that reached the other channel's VOUT
* as 2.5 mV at ff_hot with 50 kohm (1.0 mV with 300 kohm, schematic). Thin
* oxide on this path would turn its gate current into DC error in the
* resistor.
* l = 92.5 um: 1360 ohm/sq on the 0.46 um effective width is 3.24 kohm/um, plus 0.3 kohm of heads
XRVREF1 VREF VREF1 VSS rhigh w=0.5u l=92.5u b=0              ; 300 kohm at tt
XRVREF2 VREF VREF2 VSS rhigh w=0.5u l=92.5u b=0              ; 300 kohm at tt

* CHANNELS
xchannel1 VIN VOUT1 VREF1 IBIAS1 EN1 VSS gelroot_ldo
xchannel2 VIN VOUT2 VREF2 IBIAS2 EN2 VSS gelroot_ldo_la
.ends gelroot_dual
