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
  right-half-plane poles. It reads lower than ``pm_deg`` wherever the phase
  of T keeps falling past the crossover, because the peak of ``1/|1+T|`` then
  lies above the crossover and above its value there. In the first cut the
  two agreed within 2 degrees. After the loop-1 change they part by up to 12
  degrees, since the shelf now sets a low crossover and the pole at X keeps
  taking phase above it. The row is read at X, and both readings are shown.

  ``signoff sim signoff/gelroot.toml loop_x`` at every corner, schematic:

  =======  ============  ============  ============  ============
  corner   0 mA pm_deg   0 mA zout     5 mA pm_deg   5 mA zout
  =======  ============  ============  ============  ============
  tt       59.6          53.7          62.2          50.3
  ss_cold  65.7          55.3          63.3          50.2
  ss_hot   60.4          54.7          67.2          51.9
  ff_cold  57.6          51.6          59.6          49.0
  ff_hot   50.5          55.3          62.0          50.8
  =======  ============  ============  ============  ============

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

  After the first cut, with ``signoff sim`` of ``loop_x`` at tt (and at
  ff_cold where given) on the schematic. Each later row keeps the ones
  above it unless it says otherwise.

  ===================================================  ========  ========  ====
  change                                               0 mA      5 mA      kept
  ===================================================  ========  ========  ====
  shelf capacitor on VOUT, 3.7 kohm                    39.4      42.4      no
  Cc 16 pF with the above                              44.6      39.8      no
  rhigh floor on b1 and a nine-unit sink               40.7      39.6      no
  100 pF of thick-oxide MOS on VOUT                    43.8      50.6      no
  200 pF of thin-oxide MOS on VOUT, shelf 3.7 kohm     40.8      57.0      no
  the same with no shelf                               40.9      19.2      no
  400 pF thin oxide, M8 l=0.13u, shelf 18 kohm 9.6 pF  63.5      51.4      no
  ff_cold of the above                                 59.2      48.7
  shelf 5.8 kohm and 19.2 pF, Cc 24 pF                 59.6      62.2      yes
  ff_cold of the above                                 57.6      59.6
  ===================================================  ========  ========  ====

  The thick-oxide capacitor raised the reading at X but made the closed loop
  peak more (``zout_pm_deg`` of 20 degrees at 5 mA), because at l=1u it loses
  half its capacitance by 1 GHz. The shelf alone trades the two ends: a
  weaker shelf helps 5 mA and hurts no load, since the no-load crossover then
  falls into the shelf's phase dip. The larger Cout lowers both crossovers
  against poles that stay where they are, which the shelf could not.

Shelf corner against the no-load crossover
  ``loop_x`` also prints the shelf's corner, read where the divider
  v(XRC)/v(X) of its R-C falls through -45 degrees with VOUT held
  (``shelf_mhz``), and the no-load crossover over it (``ugf_shelf_ratio``),
  which the row ``shelf_clearance`` holds at 2 or more. With 5.8 kohm and
  19.2 pF the corner sat at 1.74 MHz at ff_hot (bcs) against a crossover of
  1.77 MHz, so loop 1 crossed inside the shelf's phase dip. Attempts, each
  with ``signoff sim`` of ``loop_x`` at ff_hot and ff_cold, schematic:

  ==============================================  =======  ===========  ===========  ====
  change                                          ratio    ff_hot 0 mA  ff_cold 5mA  kept
  ==============================================  =======  ===========  ===========  ====
  none (5.8 kohm, rhigh floor 110 um)             1.02     49.7 deg     59.6 deg
  shelf resistor 8.7 kohm                         1.56     52.7 deg     53.9 deg     no
  shelf resistor 11.6 kohm                        2.12     54.1 deg     50.3 deg     no
  rhigh floor 55 um                               1.43     53.1 deg     58.6 deg     no
  8.7 kohm and floor 55 um                        2.23     56.5 deg     53.8 deg     yes
  ==============================================  =======  ===========  ===========  ====

  The no-load crossover hardly follows the shelf's resistor (1.77 to
  1.87 MHz for twice the resistance), while the 5 mA crossover does, so a
  lower corner alone costs margin at 5 mA. The doubled floor on b1 raises the
  no-load crossover to 2.6 MHz at ff_hot, and the idle current by 1.8 uA.
  The 11.6 kohm step left ``zout_pm_deg`` at 42.6 degrees at ff_cold with
  5 mA. On the drawn blocks the kept version gives 2.19 at ff_hot.
