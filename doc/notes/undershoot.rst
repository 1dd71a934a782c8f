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
  schematic.

  ===============================================  ===============  =========
  change                                           undershoot, mV   kept
  ===============================================  ===============  =========
  first cut                                        188.4
  sink of nine units (90 uA)                       429.4            no
  R-C capacitor 9.6 pF to 16 pF                    508.3            no
  K = 4 and M = 9, Cc 8 pF                         176.3            yes
  ===============================================  ===============  =========

Open
  176.5 mV at tt and 348.9 mV at ss_hot (``signoff run``, schematic). The
  R-C sets both the gain of X above the loop-1 crossover and the clamp on
  X's swing, so the next step is a shelf whose large-signal clamp does not
  follow its small-signal level, or more standing current in b1 at light
  load, paid for by the idle current.
