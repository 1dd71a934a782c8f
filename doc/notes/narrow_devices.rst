Current errors in narrow mirror devices
=======================================

Seen
  A single 1 um wide NMOS for the 5 uA bias legs strayed by 8% over corners,
  and a sink of two 10 um fingers carried 146 uA in place of 100 uA.

Cause
  Narrow-width and wide-finger effects of the kit's models, which move the
  threshold with the finger width.

Fix
  Every mirror copy uses the 2 um finger of its unit. The 5 uA legs stack two
  VBN units in series (3% over corners) and the sink repeats the unit finger.
