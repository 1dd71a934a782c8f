Replica error
=============

Seen
  Bench ``replica`` gives VREP - VOUT of -15.2 mV at no load and -8.5 mV at
  5 mA at tt, and -26.2 mV at ss_hot with no load.

Cause
  The ratio of the currents in M8 and M7 runs from 4.4 to 5.5 rather than 4.
  The sink's current rises with X through channel-length modulation, and at
  ss_hot the replica's source has 0.18 V across it where it needs 0.27 V to
  stay saturated.

Open
  A quarter of the error reaches VOUT, which stays within 1.0000 to 1.0066 V
  at every corner, load and supply (``signoff run``, schematic). M8 and M7
  of 14 and 3 fingers would centre the error, at the cost of the exact
  quarter-width copy.
