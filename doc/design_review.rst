Design review
=============

The plan was reviewed before any circuit existed, by hand calculation from the
kit's model cards, and each finding was folded into the architecture. A second
reading of the plan added case 10, and the first transistor-level circuit
showed case 11. Rows 12 to 31 come from the first cut, the change to loop 1
and the layout, and row 32 from the model. Rows D1 to D8 are the findings of
the review of the drawn regulator, and rows W1 to W4 the two reviews of the
first wind-up clamp (``doc/windup_change.rst``). Rows R1 to R5 are the review
of the second output and the repairs, C1 to C4 the review of the planned
replacement clamp, and E1 to E3 the review of the clamp and enable that were
built (``doc/clamp_enable_change.rst``). Row E4 is the project's own, found on
the extracted dual IP after the review, and row E5 concerns the documents.
Rows L1 and L2 are breaks of the kit's layout rules that the DRC deck, as
signoff runs it, does not report. The
table keeps the failing case, how bad it was, what was done, and the row,
bench or test that now covers it. Rows named here are those of
``signoff/gelroot.limits.toml``.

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
     - ``startup_vout``; ``tests/test_measure.py``; the planted fault
       ``tests/faults/start_path_gate_on_vin.patch``, which turns b1s off
       and must fail ``startup_vout``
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
   * - 12
     - Loop 1 at tt with 5 mA, broken between the buffer and the pass gate: b1
       driven by VOUT - X closes a positive current loop of gain K M through
       its source, so T sits at -180 degrees at 1 Hz.
     - high
     - The shelf capacitor returns to VOUT, so above the shelf corner b1's
       drive is gm8 R times the VOUT error with no -1 term, and ``loop_x``
       prints the closed-loop output-impedance peak and its margin beside
       ``pm_deg`` (``doc/notes/loop_x.rst``).
     - ``pm_loop_x`` at every corner and load; ``zout_pm_deg`` printed by
       ``loop_x``; ``tests/test_measure.py``
   * - 13
     - Load step at tt, 50 uA to 5 mA in 1 ns: the shelf's capacitor held X
       near 0.31 V, and VOUT fell by 176.5 mV (348.9 mV at ss_hot).
     - high
     - 400 pF of thin-oxide NMOS capacitance under the MIM array and the
       shelf returned to VOUT. ``load_step`` gives 27 to 54 mV over the five
       corners (schematic, ``signoff sim``).
     - ``undershoot`` at every corner
   * - 14
     - ff_hot with no load: b1 carried 0.7 uA, X rose to 0.955 V and
       ``loop_x`` printed no margin.
     - high
     - An rhigh floor from N1 to VSS and the larger Cout give a figure of
       51 degrees. X still sits at 0.91 V there, so M8 keeps only about
       90 mV (``doc/notes/ff_hot_no_load.rst``).
     - ``pm_loop_x`` at ff_hot, 0 mA
   * - 15
     - ``loop_x`` over the ten runs: the loop-1 crossover ran from 8 to
       265 MHz, while the undershoot wants speed at the light-load end and
       the pole at X wants the heavy-load end low.
     - medium
     - Cout of about 500 pF moves both ends down by five against poles that
       stay put, and the shorter M8 lifts the pole at X. No bias follows the
       load.
     - ``ugf_mhz`` and ``fx_mhz`` printed by ``loop_x``
   * - 16
     - ``iq`` at tt: 198.6 of 200 uA, so no fix could buy current.
     - medium
     - The sink went from ten to nine units. ``iq`` gives 191.5 uA with the
       rhigh floor and about 4.5 uA of gate leakage of the thin-oxide
       capacitor (schematic).
     - ``quiescent_current``
   * - 17
     - ``loop_fb`` at ss_cold and ss_hot with 5 mA reached its operating point
       only by ngspice's transient fallback.
     - medium
     - The loop and PSR benches sweep the load from zero and set nodesets
       from the sweep's last point, so Newton iteration finds the point
       (``doc/notes/operating_points.rst``). The fallback is still refused.
     - ``pm_loop_x``, ``pm_loop_rep``, ``pm_loop_fb`` and ``psr`` at every
       corner and load
   * - 18
     - ss_hot at 1.15 V: the replica's source had 0.18 V across it where it
       needs 0.27 V, and VREP - VOUT reached -26 mV.
     - low
     - The source is now a weak-inversion mirror of 16 to 1 from a cascoded
       diode on a copy of the sink's unit, and stays saturated at 1.15 V.
       The sink at X is cascoded on VBN, so its current no longer follows X.
       VREP - VOUT is at worst -2.6 mV (ss_hot, 1.15 V, no load, schematic),
       against -15.3 mV at first, within the budget's 4 mV
       (``doc/notes/replica_error.rst``).
     - ``replica_delta`` (the project's own) and
       ``vout_accuracy``; bench ``replica`` in ``doc/crossings.rst``
   * - 19
     - ``psr`` at ss_hot: 16.7 dB against 15, and some loop-1 fixes cost PSR.
     - medium
     - Every loop-1 attempt was judged on ``psr`` at ss_hot as well. With the
       larger Cout it gives 25.9 dB.
     - ``psr`` at every corner
   * - 20
     - Load step at ff_hot, first version of the loop-1 change: 174.3 mV
       (191 mV in a stand-in), because X sat at 0.91 V before the step.
     - high
     - About 400 pF of thin-oxide MOS capacitance on VOUT. ``load_step``
       gives 84.7 mV at ff_hot (schematic).
     - ``undershoot`` at ff_hot
   * - 21
     - ff_hot with no load: M8 had 66 mV across it against a vdsat of about
       0.2 V, and the rhigh floor carried only 0.49 uA, because N1 falls to
       0.1 V there.
     - high
     - Not mended. A longer b1, a 5 uA floor from VBN and longer mirrors
       were tried (``doc/notes/ff_hot_no_load.rst``), and each cost margin
       or idle current. X stays at 0.91 V, the loop keeps 50.5 degrees there.
     - ``pm_loop_x`` at ff_hot, 0 mA; ``doc/crossings.rst``
   * - 22
     - Loop 1 at X, ff_cold with 5 mA and no load, first version: 29.5 and
       27.8 degrees in a stand-in, 32 degrees in the change's own runs.
     - high
     - The larger Cout, the shorter M8 and the shelf at 5.8 kohm and
       19.2 pF. ``loop_x`` gives 59.6 and 57.6 degrees there.
     - ``pm_loop_x`` at ff_cold
   * - 23
     - The rhigh floor raised loop 1's no-load gain at ff_cold by 12 dB and
       cost 5 degrees there.
     - medium
     - Kept, since at ff_hot it is what gives a figure at all. With Cout of
       about 500 pF the no-load margin at ff_cold is 57.6 degrees.
     - ``pm_loop_x`` at ff_cold, 0 mA
   * - 24
     - ss_cold with 5 mA: the loop and PSR benches found no operating point
       without the transient fallback.
     - medium
     - Load sweep and nodesets before the operating point (row 17).
     - ``pm_loop_x``, ``psr`` at ss_cold
   * - 25
     - The rhigh floor is 0.36 Mohm at tt, not 0.3, and spans 213 to
       518 kohm over corners and temperature.
     - low
     - Values restated in the change and the netlist.
     - none needed
   * - 26
     - Second version, 5 mA at every corner: the margin from the output
       impedance peak was 40.9 to 44.7 degrees, below 45.
     - high
     - The shelf went to 5.8 kohm and 19.2 pF, which lowers the 5 mA
       crossover from about 110 to 60 to 90 MHz. Both readings are now
       49.0 degrees or more at 5 mA. The row is read at X.
     - ``pm_loop_x``; ``zout_pm_deg`` printed by ``loop_x``
   * - 27
     - Second version, ff_hot with no load: loop 3 crossed near 1 MHz, next to
       loop 1's 2 MHz, so the margin depended on the amplifier's gm.
     - medium
     - Cc raised from 16 to 24 pF. ``loop_x`` gives 50.5 degrees there with
       the real amplifier.
     - ``pm_loop_x`` at ff_hot, 0 mA
   * - 28
     - Supply crossing, ss_cold at 1.32 V with 5 mA: 39.8 degrees in a
       stand-in (44.9 in the project's own run of the second version).
     - medium
     - The shelf change of row 26. ``loop_x`` gives 57.4 degrees there, and
       the case is kept in ``crossings/crossings.toml``.
     - ``doc/crossings.rst``
   * - 29
     - The thin-oxide capacitor's gate leakage was quoted low: 5.0 uA at tt
       and 36 uA at ff_hot from the kit's model, 172 uA at ff_hot with
       1.32 V on the gate during start-up.
     - low
     - Figures restated. The idle current at tt is 191.5 uA, and start-up
       settles at every corner.
     - ``quiescent_current``, ``startup_settling``
   * - 30
     - ``loop_x`` at ss_cold with 5 mA on the extracted output capacitor: the
       first drawing had 1600 fingers, and the run took 648 s.
     - medium
     - 224 fingers of 36 um by 4 um (``doc/notes/extracted_runtime.rst``).
       The same run takes 38 s.
     - The CI time recorded in the README
   * - 31
     - DRC of the leaf blocks and gelroot_ldo checked together: MIM.gR counts
       the leaf blocks' MIM twice and fails every cell.
     - low
     - gelroot_ldo has its own analog configuration
       (``doc/notes/mim_density.rst``).
     - ``signoff/gelroot_ldo_drawn.toml``
   * - 32
     - PSR at 5 mA on the extracted regulator against the same blocks
       extracted one by one: the minimum falls from 30.4 to 26.0 dB at tt, near
       50 to 100 MHz. VIN ripple reaches VBN, and through it the sink at X,
       over the top level's wiring (VBN to VBP 22 fF, VBP to VCP 18 fF).
     - low
     - None. The psr row holds with 7.3 dB to spare at ss_hot. The model reads
       the top level's wiring capacitance from the extracted regulator, so its
       PSR agrees with the transistors (``doc/notes/model.rst``).
     - ``psr``; bench ``model`` prints both figures
   * - D1
     - ``loop_x`` at ff, 1.15 V, 125 C with no load printed no margin, because
       ``benches/measure.py`` dropped it with the X-pole figure when Z_X never
       turns capacitive. The open list gave a cause that did not hold.
     - medium
     - The margin and the output-impedance margin print whatever the pole
       figure does. The crossing gives 53.9 degrees at X (56.3 from the output
       impedance), recorded in ``doc/crossings.rst``, and the open-list entry
       is gone. ``vout_accuracy`` does cover ff_hot at 1.15 V.
     - ``tests/test_measure.py::test_margin_without_x_pole``;
       ``signoff sim crossings/crossings.toml loop_x --corner ff_hot_lv``
   * - D2
     - The replica's source leaves saturation at 1.15 V at every corner, so
       M8 and M7 carry 4.4 to 5.5 : 1 and VOUT moves 17 mV per volt of VIN.
     - medium
     - The source is a weak-inversion mirror of 16 to 1 from a cascoded diode
       of its own on a copy of the sink's unit, and stays saturated at 1.15 V
       (row 18). With the sink at X cascoded on VBN as well, VREP - VOUT is
       at worst -2.6 mV on the schematic against the budget's 4 mV, after
       four recorded attempts on the source (``doc/notes/replica_error.rst``).
       The extracted figure waits for the sink's layout.
     - bench ``replica``, row ``replica_delta`` at 1.15 and 1.32 V;
       ``vout_accuracy``, ``vout_mismatch``
   * - D3
     - ``pm_loop_rep`` reads 180 degrees whenever loop 2 stays below unity, so a
       peak of -0.5 dB would pass.
     - medium
     - A row ``loop_rep_peak`` holds the peak to -6 dB or less at every corner
       and both loads. Worst today -9.4 dB (ff_cold, 5 mA).
     - ``loop_rep_peak``;
       ``tests/test_measure.py::test_peak_of_minus_3_db_breaks_the_peak_row``
   * - D4
     - The README's start-up row had its loads swapped, because the table was
       typed by hand.
     - low
     - The README's tables are written by ``doc/readme_tables.py`` from the
       sign-off runs' ``values.csv``.
     - ``tests/test_readme_tables.py``
   * - D5
     - The shelf's corner (1.74 MHz at ff_hot) sat at the no-load crossover
       (1.77 MHz), where loop 1 has its lowest margin.
     - medium
     - ``loop_x`` prints ``shelf_mhz`` and ``ugf_shelf_ratio``. The shelf's
       resistor went from 5.8 to 8.7 kohm and b1's floor doubled, so the ratio
       is 2.19 at ff_hot on the drawn blocks (attempts in
       ``doc/notes/loop_x.rst``).
     - row ``shelf_clearance`` (2 or more at no load, every corner)
   * - D6
     - VOUT overshoots to 1.107 V on the 10 us ramp at ss_cold and to 1.159 V
       after a brown-out to 0.9 V at tt, because loop 3 winds VSET up while
       VIN is low.
     - high
     - A wind-up clamp in the FVF block (``doc/windup_change.rst``,
       ``doc/notes/startup_overshoot.rst``).
     - rows ``startup_peak`` and ``brownout_peak``; the planted fault
       ``tests/faults/windup_clamp_gate_on_vss.patch`` must fail
       ``startup_peak``
   * - D7
     - Two channels as drawn hold 193,400 um^2 of MIM, over the kit's
       recommended MIM.gR for a whole chip.
     - medium
     - VOUT2's output capacitor is thin-oxide MOS with at most 4,300 um^2 of
       MIM, and Cc and the shelf stay MIM.
     - ``gelroot_ldo_la``'s own analog configuration, with MIM.gR in its DRC
   * - D8
     - The MOS capacitor leaks 4.8 uA at tt and 35.5 uA at ff_hot, which rules
       out MOS capacitance at 1.0 V on a high-impedance node.
     - low
     - Counted in the idle current and the model. The reference's filter
       capacitors, when they come, are MIM.
     - ``quiescent_current``; bench ``model``
   * - W1
     - First clamp, ss_cold with 5 mA in regulation: the narrow, long MI
       carried 0.97 uA at b1's drive of 0.67 V against 0.96 uA in MS, so it
       sat 5 mV from tripping.
     - high
     - MI is b1 at a thirty-second of its width and the same length, against
       a 20 uA MS, so the trip is a ratio of currents (1.6 at ss_cold).
     - ``vout_accuracy`` and ``vout_mismatch``; ``doc/windup_change.rst``
   * - W2
     - First clamp, every corner during a brown-out: the high-impedance L put
       a pole at 1 to 2 MHz under the local loop's crossover, and VSET held a
       limit cycle of 145 to 190 ns in the reviewer's decks.
     - high
     - L is a diode and MP mirrors it. The second review measured 71 to 79
       degrees on a stand-in, and the start-up bench prints ``vset_ripple``,
       VSET's swing while the clamp holds it (3 mV at most, schematic).
     - bench ``startup`` (``vset_ripple``), ``brownout_peak``
   * - W3
     - Second clamp, ss_cold with 5 mA: MP reaches the amplifier's 10 uA only
       while VOUT stays above about 0.79 V, so a brown-out to 0.86 V or lower
       brings the wind-up back (1.070 V on the reviewer's stand-in at 0.9 V).
     - medium
     - Closed by the clamp of row R2, which replaced this one.
     - ``brownout_peak`` at six depths
   * - W4
     - Second clamp, ss_hot with 5 mA: MI lifts L to about 0.1 V across MS,
       so MP draws 0.14 uA (0.31 uA at +3 sigma) from VSET and VOUT falls by
       1.4 mV (3.1 mV).
     - low
     - None at the time. The clamp was replaced (row R1), and the new one
       takes no current from VSET.
     - ``load_regulation``, ``vout_mismatch``, ``clamp_vset_current``
   * - R1
     - The first wind-up clamp conducted in regulation at hot corners: at
       ff_hot, 1.15 V, 5 mA its node L sat at 42 mV and MP's leakage cost
       2.3 mV of VOUT and of load regulation.
     - high
     - The clamp is replaced by conditional integration in a block of its
       own, gelroot_clamp, with no device on VSET in regulation but a
       thick-oxide off-state pull-down. Load regulation at ff_hot, 1.15 V
       with and without the clamp is in ``doc/notes/startup_overshoot.rst``.
     - ``clamp_vset_current`` (bench ``clamp``, 10 nA at every corner, 0 and
       5 mA, 1.15 and 1.32 V); ``load_regulation``
   * - R2
     - Brown-outs to 0.70 to 0.85 V at ss_cold with 5 mA overshot to 1.09 to
       1.10 V, because the clamp's detector needed VOUT above about 0.79 V.
     - high
     - The detector keys on X against the sink's own saturation voltage
       (MD, gate on VBN, source on X), which works at any depth of dip, and
       stops the amplifier from charging VSET while X is collapsed.
     - ``brownout_peak`` and ``vout2_brownout_peak`` (bench ``brownout``: 0,
       0.5, 0.7, 0.8, 0.85, 0.9 V, both loads, every corner);
       ``startup_peak``; the planted fault
       ``tests/faults/clamp_cascode_gate_on_vcp.patch``
   * - R3
     - ``replica_delta`` carried ``out_of_reach`` while the sink at X, the term
       left, had not been tried.
     - medium
     - The sink is cascoded within X's headroom (twelve VBN units under 23
       cascode fingers on VBN), its current falls by 2 to 3 % over the load
       against 6 to 8 %, and the row is met. Loop 1's margin at ff_hot is read
       beside it in ``doc/notes/replica_error.rst``.
     - ``replica_delta``, ``pm_loop_x``, ``x_headroom``
   * - R4
     - The idle current left 8 uA of the dual IP's 400 uA for the enables.
     - medium
     - The enable is CMOS logic and switches only, with no static current
       with EN high or low. Each channel's share is printed by its own iq row.
     - ``quiescent_current``, ``vout2_quiescent_current``,
       ``dual_idle_current``, ``off_current``
   * - R5
     - The model left out the clamp's pull on VSET (1.23 mV at ff_hot) and did
       not run on VOUT2.
     - medium
     - The clamp no longer pulls VSET. The model bench runs on either channel
       and takes the output capacitor from its own block run.
     - ``model_agreement``, ``vout2_model_agreement``, ``vout2_model_vout``
   * - C1
     - VSET moves 20 to 40 mV with load, so a fixed clamp level either lets
       the no-load recovery overshoot or acts at 5 mA.
     - high
     - No level on VSET is used. The clamp keys on loop 1's saturation (X
       collapsed) and stops integration.
     - ``brownout_peak`` at both loads; ``load_regulation``
   * - C2
     - A copy of M8 fed from VREF would draw current through the shared
       10 kohm.
     - medium
     - Nothing of the clamp touches VREF.
     - ``cross_regulation``, ``enable_cross``
   * - C3
     - A pull-down with gain on VSET forms a local loop through Cc with too
       little margin.
     - high
     - The clamp has no loop of its own: it switches a cascode gate, and its
       level is set by X and VBN, which VSET does not reach while it holds.
     - ``brownout_peak``; ``clamp_hold_level``
   * - C4
     - A pull-down strong enough at ss_cold leaks more than 10 nA at ff_hot.
     - high
     - The amplifier stops charging VSET instead, so no path from VSET to VSS
       exists in regulation. The off-state pull-down is thick-oxide (about
       20 pA at ff_hot); a thin-oxide one leaked 3 to 7 nA.
     - ``clamp_vset_current``
   * - E1
     - The enable's series switch in b1s's source (2.4u) cost b1s a third of
       its gm at ss_cold, which would take X at 5 mA toward 0.28 V.
     - medium
     - The switch is 12u in four fingers.
     - ``x_headroom``, ``pm_loop_x``, ``undershoot``
   * - E2
     - A hold that asserts within nanoseconds would act on a short dip of X,
       while the amplifier's mirror still pulls VSET down, and kick VCP on
       release.
     - low
     - The hold asserts through a weak PMOS into a gate capacitor, 8 to 16 ns
       after X collapses. On the regulator X stays at 0.277 V or more on the
       load step, so the hold never acts there.
     - ``load_step`` prints ``x_min`` and ``vset_step_mv``; ``clamp_block``
       prints ``hold_delay_ns``; ``undershoot``
   * - E3
     - VOUT and VSET were not discharged within 1 us at ss_hot, so fast EN
       toggles start from partly charged nodes.
     - low
     - Wider pull-downs; the ``enable`` bench prints VOUT and VSET at the
       last rising edge, and the start is from below in every case.
     - ``enable_settling``, ``enable_vout`` and ``enable_peak`` with ten
       toggles
   * - E4
     - With a constant 5 mA load, a channel switched on at ss_cold or ss_hot
       stayed at 0.56 V or 0.47 V (schematic; the dual IP's first operating
       point found the same state at ss_cold). VSET starts at VSS, and the
       clamp holds X at its hold level (about 0.1 V) instead of VSS, so b1s
       with 1.2u lost a third of its drive and the start path could not lift
       VOUT to VSET + Vsg8. Without the clamp the channel started.
     - high
     - b1s is 1.8u (idle current up by 4.4 uA a channel at tt, schematic), and
       a channel now starts 6 mA at every corner. A detector that releases the
       hold whenever VOUT stands a threshold below VIN was tried and dropped,
       since a loaded brown-out to 0.7 V also leaves VOUT that far below VIN
       and overshot to 1.12 V.
     - ``enable_settling``, ``enable_vout`` and their VOUT2 rows, whose bench
       now loads with a constant current; ``cross_regulation``
   * - E5
     - The README's and datasheet's tables came from an earlier design; PSR,
       phase margin, undershoot and peaks read optimistic.
     - medium
     - Refilled by ``make tables`` from the last sign-off run; figures no run
       refills were withdrawn.
     - Nothing in CI compares the documents with the run.
   * - L1
     - M1.e in ``gelroot_cout`` and ``gelroot_cout_la``, and so in both
       regulators and the dual IP: each finger's gate pad (Metal1, 0.46 um
       tall) stood 0.20 um from the VSS block (1.78 um tall) over the pad's
       whole length, where a line wider than 0.3 um over a run of more than
       1 um needs 0.22 um; 112 places in ``gelroot_cout``, 558 in
       ``gelroot_cout_la``.
     - medium
     - The pad ends 0.63 um from the Activ edge in place of 0.65 um
       (``FINGER_PAD`` in ``layout/gelroot_cout.py``), so it keeps 0.22 um
       from the VSS block and still encloses its contacts and Via1 row.
     - Not in CI: signoff's ``drc`` passes these layouts with and without the
       fix. A KLayout script outside the repository that applies the rule as
       worded found the 112 and 558 places before the fix and none in any cell
       after it.
   * - L2
     - LU.b in ``gelroot_cout_la``, and so in ``gelroot_ldo_la`` and the dual
       IP: fingers of 72 um with substrate ties only at their ends left the
       middle 34.7 um of each of the three rows more than 20 um from a tie.
     - medium
     - Six rows of 93 fingers of 36 um (same gate area and channel length,
       558 in place of 279), so the middle of a finger is 19.35 um from the
       ties at its ends. The cell is 10.44 um taller (274.76 by 240.60 um),
       ``gelroot_ldo_la`` with it (449.70 um), and the dual IP keeps its size.
       ``load_step`` at tt took 179 s on the extracted channel 2 against 90 s
       on channel 1.
     - ``cout_la_capacitance`` and every VOUT2 row on the extracted channel;
       the rule itself is not in CI, for the reason given in L1, and the same
       script found no part of N+ Activ farther than 20 um from a tie in any
       cell after the fix.
