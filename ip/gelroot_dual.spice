* Both outputs of the IP. VOUT1 feeds the transimpedance amplifier and VOUT2
* the limiting amplifier. The channels share VIN, VSS and the VREF pin, and
* nothing else.
.subckt gelroot_dual VIN VOUT1 VOUT2 VREF IBIAS1 IBIAS2 EN1 EN2 VSS
xch1 VIN VOUT1 VREF1 IBIAS1 EN1 VSS gelroot_ldo
xch2 VIN VOUT2 VREF2 IBIAS2 EN2 VSS gelroot_ldo_la

* VREF FILTERS
* Each amplifier's 2 pF MIM on VREF sits behind its own 49 kohm, 98 ns, so the
* kick of one amplifier's inputs reaches the other through two poles. Thin
* oxide on this path would turn its gate current into DC error in the
* resistor.
XRF1 VREF VREF1 VSS rhigh w=0.5u l=15u b=0
XRF2 VREF VREF2 VSS rhigh w=0.5u l=15u b=0
.ends gelroot_dual
