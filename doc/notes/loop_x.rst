Loop 1 opened at X
==================

Seen
  With the loop broken at X, the voltage-injection ratio at 5 mA was -170 at
  1 Hz, and at no load the phase of T rose by 180 degrees through a gain peak
  near 1.8 MHz. A Bode reading of the margin gave 389 degrees at no load.

Cause
  b1 takes its source from VOUT. With X opened, the path VOUT, b1's source,
  the mirror, VG, the pass device and back to VOUT stays closed, and it is
  positive feedback with a gain above one at DC. The opened circuit therefore
  has right-half-plane poles, and T alone cannot show stability.

Fix
  ``loop_x`` kicks the closed loop with a 20 uA, 20 ns pulse into X and
  measures the swing of VOUT early and late (``ring_early``, ``ring_late``).
  Where T shows open-loop right-half-plane poles, ``benches/measure.py``
  reads the margin as the angle between T and -1 at the last unity crossing,
  and only when the late swing is under a tenth of the early one. It prints
  ``open_rhp = 1`` beside the margin. ``loop_rep`` and ``loop_fb`` have no
  such kick and refuse such a T.

Closed-loop check
  ``loop_x`` also measures the closed-loop output impedance. With every
  injection at AC 0, so that the loop is closed, 1 A AC is driven into VOUT
  and Zout is written to ``loop_x_zout.dat``. ``benches/measure.py`` prints
  two more figures:

  - ``zout_peak``, the largest ``|Zout| 2 pi f Cout`` above 1 MHz, taken at the
    sweep points (20 a decade).
  - ``zout_pm_deg``, equal to ``2 asin(1/(2 zout_peak))``, the margin that
    peak implies, because ``Zout = Z_C/(1+T)`` near the crossover and
    ``|1+T|`` there is ``2 sin(PM/2)``. A peak below 0.5 fails the run.

  Cout is not typed in. The deck holds a second ``gelroot_cout``, which
  Ecout keeps at the voltage of VOUT through a 0 V sense source, so it sits
  at the same bias and draws nothing from the regulator. Its current over
  v(VOUT) at 1 MHz gives Cout at each corner (100.26 pF at tt).

  The check needs no Nyquist count, so it holds where the opened circuit has
  right-half-plane poles. It need not agree exactly with ``pm_deg``. The peak
  of ``1/|1+T|`` can lie off the crossover, and the impedance of VOUT with X
  opened still carries the local loop through b1's source, so it is not
  exactly Z_C.

  We ran ``signoff sim signoff/gelroot.toml loop_x --corner tt`` and
  ``--corner ff_cold`` on the schematic:

  =======  ======  =========  =========  ===========
  corner   load    pm_deg     zout_peak  zout_pm_deg
  =======  ======  =========  =========  ===========
  tt       0 mA    44.2       1.29       45.5
  tt       5 mA    39.8       1.53       38.2
  ff_cold  0 mA    38.4       1.45       40.3
  ff_cold  5 mA    32.4       1.77       32.8
  =======  ======  =========  =========  ===========

Attempts
  Each with ``signoff sim signoff/gelroot.toml loop_x --corner tt`` at 0 and
  5 mA, on the schematic.

  ==============================================  =========  =========  ====
  change                                          0 mA, deg  5 mA, deg  kept
  ==============================================  =========  =========  ====
  first cut (Cc 3 pF, sink of ten units, K = 3)   29.0       39.8
  Cc 8 pF                                         41.9       39.5       yes
  sink of nine units                              39.2       39.5       no
  R-C capacitor 9.6 pF to 16 pF                   44.8       39.8       no
  K = 4 and M = 9                                 42.8       39.8       yes
  amplifier tail 12 uA                            44.2       39.8       yes
  ==============================================  =========  =========  ====

  The two changes that were not kept raised the undershoot past 400 mV.

Open
  At tt the margin is 44.2 degrees at no load and 39.8 degrees at 5 mA
  (``signoff run``, schematic), against 45. An estimate from the pole
  frequencies of bench ``g1`` at 5 mA gives about 30 degrees to the X pole
  (573 MHz against a crossover of 202 MHz) and the mirror pole, and about 17
  more to the local loop through b1's source, since above the R-C shelf A_x
  is only about 3. At ff_hot with no load there is no
  figure, see ``ff_hot_no_load.rst``.
