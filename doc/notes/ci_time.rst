Sign-off time with the dual IP
==============================

Seen
  With the clamp, the enable and the dual IP's rows, one ``signoff run
  signoff/gelroot.toml`` took 41 min on 8 cores, against a CI budget of
  30 min for everything. The spec check alone took 25 min and the planted
  faults 16 min. The largest shares of simulation time were the load step
  (10 runs of about 200 s), the brown-out (120 runs), the enable (40 runs)
  and the model, whose core deck ran into its 900 s limit at ss_cold.

Cause
  - The load-step and cross-regulation decks held the time step to 0.2 ns
    over the whole run, although only the 1 ns edges need it.
  - The brown-out bench ran one transient for each depth.
  - The model's core deck started its sweep of X at 0.1 V, where the
    cascoded sink sits deep in triode and the first point did not converge at
    ss_cold.

Fix
  - The load step and the cross-regulation bench take at most 1 ns between
    points, and ngspice still steps finely at the edges, which are
    breakpoints. At tt the undershoot reads 47.66 mV against 47.48 mV at
    0.2 ns (extracted), the overshoot 32.32 against 32.09 mV, and the run
    time falls from about 200 s to about 40 s.
  - One brown-out run takes the six depths in turn, 5 us apart, and prints
    VOUT before each dip, which stays within 0.03 mV of the first.
  - The enable and cross-regulation runs are shorter (the enable reads VOUT
    20 us after the last edge and averages the 3 us after that).
  - The core deck sweeps X from 0.2 V, below the lowest X in regulation
    (0.33 V at ss_cold with 5 mA).
