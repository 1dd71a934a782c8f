.subckt gelroot_ea VIN VREF VREP VFB VSET VBN VBP VCP VCB VSS

* INPUT UNITS
* Every input is built of one 2 um / 2 um unit so the weights 4 : 1 : 3 are
* exact and the units can share a common-centroid array.
XMR1 FA VREF TAIL VSS sg13_lv_nmos w=2u l=2u ng=1            ; unit, 4 um^2 for matching
XMR2 FA VREF TAIL VSS sg13_lv_nmos w=2u l=2u ng=1            ; unit, 4 um^2 for matching
XMR3 FA VREF TAIL VSS sg13_lv_nmos w=2u l=2u ng=1            ; unit, 4 um^2 for matching
XMR4 FA VREF TAIL VSS sg13_lv_nmos w=2u l=2u ng=1            ; unit, 4 um^2 for matching
XMP1 FB VREP TAIL VSS sg13_lv_nmos w=2u l=2u ng=1            ; unit, 4 um^2 for matching
XMF1 FB VFB TAIL VSS sg13_lv_nmos w=2u l=2u ng=1             ; unit, 4 um^2 for matching
XMF2 FB VFB TAIL VSS sg13_lv_nmos w=2u l=2u ng=1             ; unit, 4 um^2 for matching
XMF3 FB VFB TAIL VSS sg13_lv_nmos w=2u l=2u ng=1             ; unit, 4 um^2 for matching

* TAIL
XMT TAIL VBN VSS VSS sg13_lv_nmos w=2.1u l=1u ng=1           ; 12 uA, W trimmed for its Vds against the VBN diode

* FOLDING SOURCES
* L is 2 um rather than the 1 um of the VBP unit to reach 10 um^2 for
* matching. W is set for 10 uA at the Vsd that VCP leaves them.
XMSA FA VBP VIN VIN sg13_lv_pmos w=8.8u l=2u ng=1            ; 10 uA, 18 um^2 for matching
XMSB FB VBP VIN VIN sg13_lv_pmos w=8.8u l=2u ng=1            ; 10 uA, 18 um^2 for matching

* CASCODES
XMCA MA VCP FA VIN sg13_lv_pmos w=8u l=0.5u ng=1              ; 4 uA, density of the VCP diode
XMCB VSET VCB FB VIN sg13_lv_pmos w=8u l=0.5u ng=1            ; 4 uA, density of the VCP diode

* MIRROR LOAD
* A plain mirror gives only about 35 dB with this kit's NMOS output
* conductance, so the mirror is cascoded. The resistor sets the Vds of the
* lower pair near 0.2 V, which keeps VSET free down to about 0.3 V.
XRM MA MB VSS rppd w=0.5u l=60u b=0                          ; 31 kohm, Vds of the lower pair
XMKA MB MA SA VSS sg13_lv_nmos w=4u l=0.5u ng=1              ; weak inversion, low Vgs for headroom
XMKB VSET MA SB VSS sg13_lv_nmos w=4u l=0.5u ng=1            ; weak inversion, low Vgs for headroom
XMLA SA MB VSS VSS sg13_lv_nmos w=3u l=3.4u ng=1             ; 10 um^2 for matching
XMLB SB MB VSS VSS sg13_lv_nmos w=3u l=3.4u ng=1             ; 10 um^2 for matching

* CAPACITORS
* Cc is 24 pF so that loops 2 and 3 cross well below the no-load crossover of
* loop 1, which at ff_hot sits near 2 MHz, and take little of its phase.
XCC1 VSET VSS cap_cmim w=51.6u l=51.6u                       ; Cc sixth, 4 pF
XCC2 VSET VSS cap_cmim w=51.6u l=51.6u                       ; Cc sixth, 4 pF
XCC3 VSET VSS cap_cmim w=51.6u l=51.6u                       ; Cc sixth, 4 pF
XCC4 VSET VSS cap_cmim w=51.6u l=51.6u                       ; Cc sixth, 4 pF
XCC5 VSET VSS cap_cmim w=51.6u l=51.6u                       ; Cc sixth, 4 pF
XCC6 VSET VSS cap_cmim w=51.6u l=51.6u                       ; Cc sixth, 4 pF
XCR VREF VSS cap_cmim w=36.5u l=36.5u                        ; 2 pF, 20 ns with the 10 kohm source
.ends gelroot_ea
