Transient time on the extracted capacitor
=========================================

Seen
  The first drawing of the thin-oxide capacitor under the MIM array had 200
  PCells of 80u/2u with eight fingers each. With gelroot_cout extracted,
  ``loop_x`` took 648 s at ss_cold with 5 mA, against about 20 s for the
  other loop benches, and a whole ``signoff run`` took over 11 minutes.

Cause
  Magic extracts one transistor for each finger, so the block came out with
  1600 PSP devices where the schematic has one instance with ng. ``loop_x``
  holds two copies of the capacitor (the regulator's and the one that
  measures Cout) and runs a 3 us transient.

Fix
  The capacitor is now 224 fingers of 36 um by 4 um (112 PCells with two
  fingers each), the same gate area and about 400 pF. Each finger is
  contacted along its own poly strap, so the long fingers add little gate
  resistance, and a finger of 4 um length keeps the channel's own time
  constant near 0.1 ns. ``loop_x`` at ss_cold with 5 mA then takes 38 s
  (``signoff sim``, leaf blocks extracted).
