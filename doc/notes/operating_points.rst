Operating points at the slow cold corner
========================================

Seen
  At ss_cold ngspice fell back to its transient operating point in several
  loop and PSR runs, so those benches printed nothing. Nodesets tuned at tt
  (VSET 0.5 V) made it worse at ss_cold, where VSET sits at 0.43 V.

Cause
  Gmin and source stepping both failed at -40 C. Which runs failed changed
  with the nodesets and with the gmin factor, with no single setting that
  served every bench.

Fix
  The loop and PSR benches load VOUT through a current that fades to zero
  near 0 V (it has no conductance at 1.00 V), the loop benches keep no
  nodesets, and the DC, PSR and loop benches set ngspice's gmin factor
  themselves (2 for ``dc``, 5 for the others).

  That held until the loop-1 change, after which the loop and PSR benches
  fell back at ss_cold with 5 mA whatever the gmin factor. We tried gmin
  factors of 1.5 to 10, ``gshunt`` of 1e-12 to 1e-10, ``rshunt``, more
  Newton iterations and more gmin and source steps. Each setting mended one
  bench and broke another, so none was kept.

Fix
  The loop and PSR benches sweep their load current from zero to its value
  in a DC sweep, which continues from one point to the next and never
  fails, then set nodesets on thirteen nodes from the sweep's last point
  (``alterparam`` and ``reset``) and run the operating point. Newton
  iteration converges from there, so the transient fallback is never used,
  and the benches still refuse it. ``pm_loop_x``, ``pm_loop_rep``,
  ``pm_loop_fb`` and ``psr`` give a figure at every corner and load
  (``signoff sim``, schematic).

Buffer block and the model's drive block
  The buffer block bench swept X from 0 V, where the pass device carries far
  more than 5 mA, and at ss_cold reached its first point only by the
  transient fallback, which signoff noted in the release run of
  ``signoff/gelroot_drawn.toml``. The model's drive block met the same at
  ff_cold and in the grid. Both now run one DC sweep of a control source that
  ramps the supply with X at 0.55 V and then moves X, so every point starts
  from the one before. The buffer gain is unchanged (19.77 at ss_cold to
  40.86 at ff_hot, extracted), and neither run falls back.

Wind-up clamp
  With the clamp of ``doc/windup_change.rst`` in the FVF block, one step of
  ``loop_fb``'s load sweep at tt and at ff_cold with 5 mA (schematic) did not
  converge within ngspice's default 50 iterations and went through gmin and
  source stepping to the transient fallback. The loop, PSR and dc benches now
  allow 200 iterations for each point after the first (``itl2=200``), and
  the clamp's node L joins the nodesets. Both runs then converge by Newton
  iteration (106.9 degrees at tt with 5 mA).

Replica with its own diode
  With the replica's new source, ``loop_rep`` and ``psr`` at ss_cold with
  5 mA, and the model's ``regulator_ac`` there, fell back again after the
  load sweep. The source adds high-impedance nodes (the diode's gate line,
  its cascode node and the eight-unit stack on VBN) that started at 0 V.
  Nodesets on three of them mended some runs and not others, and on one
  stack node only the choice of node decided. The loop and PSR benches and
  ``regulator_ac`` now take all ten of the replica's inner nodes from the
  sweep as well. ``model/simulate.py`` renames them for the flat extraction
  of gelroot_ldo (xreplica.gate becomes xreplica_gate). Every corner and load
  of ``loop_x``, ``loop_rep``, ``loop_fb``, ``psr`` and ``model`` then gave a
  figure (``signoff sim``, extracted).
