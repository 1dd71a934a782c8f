Undershoot on the 5 mA step
===========================

Seen
  ``load_step`` at tt gave 188 mV in the first cut, against 150 mV. VOUT
  reaches its minimum about 8.6 ns after the edge, while VG is still falling.

Cause
  X must fall by about 0.4 V before b1 carries its full-load current, and the
  series R-C at X holds it. As X falls, the 4.2 kohm resistor feeds the held
  capacitor's charge back into X, about 24 uA for each 0.1 V, against the
  100 uA of the sink. X stalls near 0.3 V and b1's gate drive follows VOUT
  down, since its source is at VOUT. The result sits on a steep edge: a
  sink of 90 uA in place of 100 uA left VOUT at 0.57 V until b1s took over.

Attempts
  Each with ``signoff sim signoff/gelroot.toml load_step --corner tt`` on the
  schematic, first cut.

  ===============================================  ===============  =========
  change                                           undershoot, mV   kept
  ===============================================  ===============  =========
  first cut                                        188.4
  sink of nine units (90 uA)                       429.4            no
  R-C capacitor 9.6 pF to 16 pF                    508.3            no
  K = 4 and M = 9, Cc 8 pF                         176.3            yes
  ===============================================  ===============  =========

  After the first cut the first cut's 176.5 mV at tt and 348.9 mV at ss_hot
  were worked on with the loop-1 change of ``doc/loop1_change.rst``. Each
  row is one ``signoff sim`` run of ``load_step`` on the schematic.

  ===================================================  ======  ======  ====
  change                                               tt, mV  ss_hot  kept
  ===================================================  ======  ======  ====
  shelf removed                                        59.2            no
  shelf capacitor 2.4 pF                               135.2           no
  Miller capacitor of 2 pF from VOUT to VG             177.9           no
  b1's source at VIN                                   92.1            no
  shelf capacitor on VOUT, 3.7 kohm, Cc 16 pF          106.0   135.0   no
  as above, nine-unit sink and an rhigh floor on b1    111.8   144.4   no
  400 pF of thin-oxide NMOS on VOUT, shelf 18 kohm     30.2    41.4    yes
  ===================================================  ======  ======  ====

  The shelf removed, the 2.4 pF shelf and b1 at VIN each cost the loop-1
  margin (1 to 24 degrees at 5 mA) or, for b1 at VIN, left VOUT at 1.06 V
  at 1.32 V with no load, because X then follows VIN. The last row is the
  design as built.

Fix
  The undershoot is set by the delay of the drive chain from X to VG over
  the output capacitance. 400 pF of thin-oxide NMOS capacitance under the
  MIM array raises Cout to about 500 pF, and the shelf capacitor now returns
  to VOUT, so a falling VOUT pulls X down with it instead of holding it.
  ``load_step`` gives 27 to 54 mV over the five corners (schematic,
  ``signoff sim``), the worst at ff_hot.
