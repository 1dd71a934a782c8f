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

Open
  A 12 um rhigh resistor from b1's mirror input to VSS brought A_x back to
  5.5 in a hand run, at about 10 uA of idle current, which the idle-current
  row cannot spare at present.
