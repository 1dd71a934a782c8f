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

Open
  The clamp needs VOUT above about 0.79 V at ss_cold to outrun the
  amplifier. A deeper brown-out at ss_cold with 5 mA still overshoots:
  1.096 V for VIN at 0.85 V and 1.094 V at 0.7 V, against 1.000 V at 0.9 V
  (``signoff sim signoff/gelroot.toml startup --corner ss_cold --at
  iload=0.005 --at vbrown=0.85``, schematic). At tt the same holds down to
  0.8 V, and 0.7 V gives 1.096 V. A clamp that holds VSET under VOUT less
  the source-gate voltage of an M8 copy would not need that headroom, but
  the copy tried first leaked too much at ff_hot. The case stands in
  ``signoff/pending``.
