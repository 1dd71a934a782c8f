Loop 1 and loop 3 too close at no load
======================================

Seen
  ``loop_x`` at tt, no load, gave 29 degrees with Cc = 3 pF. ``loop_fb``
  crossed at 6.7 MHz and loop 1 at 12 MHz, so the two loops shared their
  phase near the loop-1 crossover.

Cause
  The unit gm of the amplifier came out near 30 uS rather than the 60 uS of
  the plan, but loop 3 still sat within a factor of two of the no-load loop-1
  crossover, which itself fell to about 12 MHz.

Fix
  Cc went to 8 pF (two 4 pF cap_cmim) and the amplifier tail to 12 uA. Loop 3
  now crosses at 0.9 to 2.2 MHz with 100 degrees or more, except 51 degrees
  at ff_hot with no load, and ``loop_x`` at tt, no load, reads 44.2 degrees
  (``signoff run``, schematic).
