FVF gain lost at ff_hot with no load
====================================

Seen
  At ff_hot with no load, X sits at 0.955 V, M8 is in triode and A_x is
  about 1.2 (bench ``g1``). ``loop_x`` finds no pole at X there, because X's
  impedance never turns capacitive, and prints no margin.

Cause
  b1 carries about 0.7 uA. At such low current the NMOS mirror gives two to
  three times its width ratio, and the fast hot subthreshold currents let
  little current reach b1, so X rises toward VOUT.

Attempts
  Each with ``signoff sim`` of ``dc`` and ``loop_x`` at ff_hot on the
  schematic, after the loop-1 change. X is given at 1.32 V with no load.

  ============================================  ======  ==========  ====
  change                                        X, V    loop_x 0mA  kept
  ============================================  ======  ==========  ====
  none (400 pF on VOUT, no floor)               \-       41 deg      no
  rhigh floor of 0.36 Mohm from N1 to VSS       0.91    51 deg      yes
  b1 of 44u/0.18u                               0.87    57 deg      no
  5 uA floor from VBN                           0.85    59 deg      no
  start mirror at l=0.5u against leakage        0.91                no
  b1's mirror at l=0.3u against DIBL            0.91    46 deg      no
  ============================================  ======  ==========  ====

  The longer b1 cost 4 degrees at 5 mA at ff_cold, and the 5 uA floor took
  the idle current to 200.3 uA. At ff_hot with no load b1 carries about
  1.5 uA, because the mirror output runs at a much higher Vds than its diode
  and gives about 22 times its input in weak inversion, and b1s with its
  shunt carries 12 uA.

Open
  X stays at 0.91 V, so M8 keeps about 90 mV across it and A_x is lower there.
  The loop keeps its margin at ff_hot (49.7 degrees at no load). At ff with
  1.15 V and 125 C, a crossing outside the five corners, X sits so close to
  VOUT that the impedance of X never turns capacitive. ``loop_x`` first gave
  no figure there, because ``benches/measure.py`` dropped the margin with the
  pole figure. The margin now prints on its own: 53.9 degrees at X and 56.3
  degrees from the output impedance (``doc/crossings.rst``). The case is
  closed.
