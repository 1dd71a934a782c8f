Operating points at the slow cold corner
========================================

Seen
  At ss_cold ngspice fell back to its transient operating point in several
  loop and PSR runs, so those benches printed nothing. Nodesets tuned at tt
  (VSET 0.5 V) made it worse at ss_cold, where VSET sits at 0.43 V.

Cause
  Gmin and source stepping both failed at -40 C. Which runs failed changed
  with the nodesets and with the gmin factor, with no single setting that
  served every bench.

Fix
  The loop and PSR benches load VOUT through a current that fades to zero
  near 0 V (it has no conductance at 1.00 V), the loop benches keep no
  nodesets, and the DC, PSR and loop benches set ngspice's gmin factor
  themselves (2 for ``dc``, 5 for the others).

Open
  ``loop_fb`` at 5 mA still falls back at ss_cold and ss_hot, and prints no
  margin there.
