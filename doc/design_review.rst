Design review
=============

The plan was reviewed before any circuit existed, by hand calculation from the
kit's model cards, and each finding was folded into the architecture. A second
reading of the plan added case 10, and the first transistor-level circuit
showed case 11. The table keeps the failing case, how bad it was, what was
done, and the row, bench or test that now covers it. Rows named here are those
of ``signoff/gelroot.limits.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Start-up at 5 mA (200 ohm), ss_cold and tt: a trip-point start-up aid let
       go near 0.5 V, where b1 (source at VOUT) cannot turn the pass device on.
     - high
     - The trip-point aid was dropped. b1s, with its source at VIN and its gate
       at X, turns the pass device on whenever X is low, whatever VOUT is.
     - ``startup_settling`` and ``startup_vout`` at 0 and 5 mA, every corner
       (bench ``startup``)
   * - 2
     - A regulator locked low settles perfectly, and an AC bench takes whatever
       operating point ngspice lands in, including the transient fallback.
     - high
     - ``startup`` prints ``vout_final`` beside the settling error. DC and AC
       benches void their figures when the log shows the transient fallback
       (``benches/measure.py opcheck``), and AC benches print nothing with VOUT
       more than 100 mV from 1.00 V. Nodesets on VOUT, X and VG.
     - ``startup_vout``; ``tests/test_measure.py``. The planted fault that
       removes b1s is not built yet (listed in ``signoff/pending``).
   * - 3
     - Loop 2 (break at VREP) has a gain of 1/3 at DC with loops 1 and 3 closed,
       so it never crosses unity and has no phase margin.
     - medium
     - The loop script prints the margin at the last unity crossing, or
       ``pm_deg = 180`` with the peak gain when there is none.
     - ``pm_loop_rep``; ``tests/test_measure.py`` (known margin, peak of 1/3)
   * - 4
     - At 5 mA the pole at X sat at or below the loop-1 crossover (ff_hot, tt),
       for 20 to 40 degrees of margin.
     - high
     - I_F raised to 80 uA, mirror ratio M raised to 8, a 50 fF budget on C_X,
       a series R-C at X, and loop 1 judged at ff_cold and ff_hot.
     - ``pm_loop_x`` at every corner, 0 and 5 mA; ``loop_x`` prints ``fx_mhz``
       and ``ugf_mhz``
   * - 5
     - The pass device sized cold could not carry 5 mA at ss, 1.15 V, 125 C, and
       sat deep in triode hot, for 12 to 13 dB of PSR.
     - high
     - The pass device is sized at ss, 1.15 V, 125 C with gm_p >= gds_p, K near 3,
       and the corner ss_hot exists so every row sees the case.
     - ``psr``, ``undershoot``, ``vout_accuracy``, ``load_regulation`` at ss_hot
   * - 6
     - The PSR minimum sits at the loop-1 crossover, 13 to 16 dB at ss_cold,
       not at the flat mid-band figure.
     - medium
     - PSR is budgeted at the crossover, G1/gds_p of about 6 for a 55 degree
       margin, and the bench sweeps to 10 GHz at 20 points a decade.
     - ``psr`` at every corner
   * - 7
     - An NMOS diode under M7 moved the replica's drain against X, for +-10 mV
       on VOUT.
     - medium
     - M7's drain goes to X and the sink carries I_F + I_R, so M7 and M8 share
       one drain voltage.
     - ``vout_accuracy``, ``load_regulation``; bench ``replica``
   * - 8
     - The VOUT error budget did not close (22.9 mV of 25).
     - medium
     - 7 mV for the FVF load term, 2 um / 2 um input units and 10 um^2 load
       devices in the amplifier, and the replica line cut to 1 mV by fix 7.
     - ``vout_accuracy``, ``load_regulation``, ``vout_mismatch``
   * - 9
     - About 130 simulations fit the CI time only with small-signal DC and AC
       benches.
     - low
     - ``dc`` is a DC sweep of operating points and ``psr`` an AC run. Only
       ``load_step``, ``startup`` and ``iq`` are transients.
     - The CI time recorded in the README
   * - 10
     - Start-up at ss_cold, 1.15 V, 200 ohm: with b1 and b1s on one mirror
       input, b1 conducts backwards into the low VOUT and takes about half of
       b1s's current, so VOUT can hold near 0.5 V.
     - high
     - b1s has its own NMOS mirror pulling on VG, so no node is shared with
       b1's drain, and it is sized for 5 mA at ss_cold and ss_hot. A small
       NMOS gated by VOUT shunts that mirror's input once VOUT is up, so b1s
       keeps to a few percent of the buffer's gm in regulation. A DC sweep of
       VOUT from 0.1 to 1.0 V with X at 0 V (a run outside CI on the first
       sizes with K = 3, schematic) found the pass current at least 2.1 times
       the 200 ohm load current at every corner. K = 4 gives the start path a
       third more pull on the pass device.
     - ``startup_vout`` at 5 mA, ss_cold and ss_hot
   * - 11
     - Loop 1 broken at X, every corner: b1's source at VOUT keeps a local
       loop (VOUT, b1, mirror, VG, pass device) closed, and it is positive
       feedback with a gain above one, so the opened circuit has
       right-half-plane poles and a Bode margin read from T means nothing.
     - medium
     - ``loop_x`` kicks the closed loop and checks that it settles, and the
       margin is read as the angle between T and -1 at the last crossing
       (``doc/notes/loop_x.rst``).
     - ``pm_loop_x``; ``tests/test_measure.py`` (right-half-plane pole with a
       known margin, and a loop that does not settle)
