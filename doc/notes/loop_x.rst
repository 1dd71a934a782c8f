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

Open
  At tt the margin is 44.2 degrees at no load and 39.8 degrees at 5 mA
  (``signoff run``, schematic), against 45. At ff_hot with no load there is
  no figure, see ``ff_hot_no_load.rst``.
