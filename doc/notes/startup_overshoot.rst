Overshoot when the supply comes up
==================================

Seen
  The start-up bench's 10 us ramp took VOUT to 1.104 V at ss_cold with 5 mA
  and 1.126 V with no load, and a brown-out (VIN to 0.9 V in 100 ns, held
  1 us, back in 100 ns) to 1.155 V at tt with 5 mA and 1.194 V with no load
  (``signoff sim`` of ``startup`` with VOUT's peaks added, schematic). The
  start-up rows read VOUT only 20 us after the ramp, so none of them saw it.

Cause
  The waveforms show VSET at 0.85 V at the end of the ramp at ss_cold with
  5 mA, against 0.44 V in regulation. While VIN is below VREF plus the
  dropout, loop 3 winds the amplifier's output up to its rail. M8 is then
  off, the sink holds X at 0 V, b1 and b1s drive the pass device fully on,
  and VOUT follows VIN until Cc has been slewed back by the amplifier's
  10 uA, about 1 us.

Fix
  A clamp in the FVF block (``doc/windup_change.rst``). MI, a copy of b1 at a
  thirty-second of its width, outruns a 20 uA sink from VBN only when b1 is
  driven at over twice its 5 mA current, which happens only with X
  collapsed. Its excess goes into a diode, and MP, twice that diode, pulls
  VSET down until M8 conducts again. The new rows ``startup_peak`` (0 and
  5 mA) and ``brownout_peak`` (5 mA) hold VOUT's peak to 1.05 V at every
  corner, and the planted fault ``tests/faults/windup_clamp_gate_on_vss.patch``
  must fail ``startup_peak``.

Attempts
  Each with ``signoff sim`` of ``startup`` at the corners named, schematic.
  Peaks in V, ramp with no load and brown-out with 5 mA, unless said.

  ======================================================  ===================================  ====
  clamp                                                   result                               kept
  ======================================================  ===================================  ====
  MI 0.5u/2u against a 1 uA MS, L high-impedance,         tt 1.023 and 1.000, ss_cold 1.018    no
  MP 2u/0.5u                                              and 1.000; the review showed MI
                                                          within 5 mV of tripping at ss_cold
                                                          with 5 mA, and a limit cycle
  a 1/40 copy of M8 against a fixed 0.8 uA, diode at L,   VOUT 0.955 V at ff_hot in            no
  MP 20u/0.5u                                             regulation, from MP's leakage
                                                          (2.9 uA); ramp peak 1.047 at tt
  MI b1/32 against a 25 uA MS, diode at L, MP 4u/2u       every peak at or under 1.026 V;      no
                                                          at ss_cold with 5 mA VSET still
                                                          rose 0.1 V during the brown-out
  the same with a 20 uA MS                                every peak at or under 1.019 V       yes
  ======================================================  ===================================  ====

Faults of that clamp
  It conducted in regulation at hot corners (node L at 36 to 49 mV at ff_hot,
  1.15 V, 5 mA, so MP pulled VSET and cost 2.3 mV of VOUT), and its detector
  keyed on VOUT - X, which b1 sees at 0.67 V in regulation at ss_cold with
  5 mA and at only about 0.6 V in a dip to 0.7 V. Dips to 0.70 to 0.85 V at
  ss_cold with 5 mA still overshot to 1.09 to 1.10 V. A pull-down strong
  enough to out-sink the amplifier at ss_cold leaks more than the 10 nA that
  VSET may take at ff_hot.

Second fix
  Conditional integration (``doc/clamp_enable_change.rst``). A new block,
  gelroot_clamp, detects X's collapse with MD, an NMOS with its gate on VBN
  and its source on X, which conducts only once X falls under the sink's own
  saturation voltage. While X is collapsed it turns off the amplifier's
  output cascode on the charging side (XMCB's gate goes from VCP to VIN), so
  the amplifier cannot wind VSET up, while its mirror can still pull VSET
  down. No clamp device touches VSET in regulation. Of the plan's two
  designs this is the one that needs no reference level, and it holds at
  any depth of dip because X collapses at any depth.

  The hold acts on the charging side alone. A hold of both sides keeps VSET
  wherever it was when X collapsed, and a VSET above its regulated level with
  X collapsed (Cc charged at power-up, or an enable rising onto an undefined
  VSET) then never lets go while VOUT rides at VIN. With the discharging side
  free, VOUT above VREF pulls VSET down until M8 conducts.

Attempts on the second clamp
  Each with ``signoff sim`` of the benches named, schematic, five corners.

  ==========================================  =====================================  ====
  variant                                     result                                 kept
  ==========================================  =====================================  ====
  fast hold (inverters of 0.6u/0.13u), VSET   brown-out peak 1.0065 V at worst;      no
  pull-down of thin oxide 0.3u/6u             ``clamp`` 5.6 nA into VSET at
                                              ff_hot from the pull-down's leakage
  pull-down of two thin-oxide 0.3u/4u in      3.6 nA at ff_hot; the middle node      no
  series                                      rises only 30 mV
  pull-down of thick oxide 0.6u/1u            0.5 nA at ff_hot, the rest being the   no
                                              cascode's gate path
  as above with the review's mends (slow      brown-out 1.037 V (ss_cold, no load,   no
  hold with a 2u/2u gate capacitor on H,      0.7 V), ramp 1.029 V (tt, no load)
  12u start-path switch, thick-oxide
  pull-down 1.2u/1u)
  the same with a 1u/1u capacitor on H        brown-out 1.029 V (ff_cold, no load,   yes
                                              0.7 V); hold after 8 to 16 ns
  the same without the capacitor on H         brown-out 1.021 V, ramp 1.031 V        no
  ==========================================  =====================================  ====

  A capacitor on H was kept although the hold without it peaks 8 mV lower,
  because it keeps a dip of X of a few nanoseconds from holding the amplifier
  while its mirror pulls VSET down (review row E2). The first drawing had the
  capacitor's gate on VSS and its drain on H, a junction capacitor only; it
  now has its gate on H. On the load step X does
  not come below 0.277 V (ss_cold, 0 to 5 mA in 100 ps), against a hold level
  of 82 to 186 mV.

Load regulation with and without the clamp
  At ff_hot and 1.15 V, where the first clamp cost 2.3 mV. Without the clamp
  means XMCB's gate tied to VCP in a copy of the netlist.

  ==================  =============  ================
  view                with clamp     without clamp
  ==================  =============  ================
  schematic           0.5953 mV      0.5952 mV
  ==================  =============  ================

  (``signoff sim signoff/gelroot.toml dc --corner ff_hot --at vdd=1.15
  --schematic --samples 0``, and the same on a copy of ip/ with the fault
  ``tests/faults/clamp_cascode_gate_on_vcp.patch`` applied by hand.)

Start path against the clamp
  The clamp holds X near its hold level, not at VSS, while VSET is still
  low, so the start path has less gate drive than it was sized for. With a
  constant 5 mA load a channel switched on at ss_cold or ss_hot stayed at
  0.56 V or 0.47 V (schematic). Attempts, each on the ``enable`` bench with a
  constant-current load, schematic:

  ==========================================  =====================================  ====
  change                                      result                                 kept
  ==========================================  =====================================  ====
  XN5 let go of the start mirror while the    ss_hot starts, ss_cold stays at        no
  clamp holds                                 0.576 V
  XMO, a PMOS from VIN gated by VOUT, lets    starts at every corner, but a loaded   no
  go of the hold when VOUT is far below VIN   brown-out to 0.7 V overshoots to
                                              1.118 V
  b1s 2u                                      starts 6.5 mA; idle 195.6 uA at tt     no
  b1s 1.6u                                    6 mA stays at 0.50 V at ss_hot         no
  b1s 1.8u                                    starts 6 mA at every corner; idle      yes
                                              194.1 uA at tt (189.8 with 1.2u)
  ==========================================  =====================================  ====
