Error amplifier gain with a plain mirror
========================================

Seen
  The first amplifier, with a plain NMOS mirror load, gave 33 to 38 dB.

Cause
  The kit's low-voltage NMOS has an Early voltage of only 3 to 7 V, even at
  L = 10 um, so the mirror's output conductance set the gain.

Fix
  The mirror is cascoded, with a 31 kohm rppd in the diode branch setting
  the Vds of the lower pair near 0.2 V. Bench ``ea`` gave 47.8 to 56.8 dB
  over the five corners with a 16 uA tail, and gives 51.9 dB at tt with the
  present 12 uA tail (schematic). The other corners were not run again.
