Model of the regulator
======================

The model (``model/gelroot_model.py``) builds VOUT from the blocks. The
model bench (``model/model_bench.py``, bench ``model``) simulates each block
on its extracted netlist at the corner, hands the results to the model, and
runs the extracted regulator's own DC sweep beside it. Nothing is fitted to
the regulator's answer.

DC error
--------

The DC part is the balance of the tri-input amplifier::

  VOUT = VREF + Vos(VSET) - w * delta(X),   VSET = VOUT - Vsg8(X)

where X follows the load through KCL at VOUT. Each block gives one table:

============== ======================================= ==========================
block run      holds                                   gives
============== ======================================= ==========================
amplifier      servo on VFB = VREP over VSET           Vos(VSET), weight w of VREP
core           VOUT 1.00 V, X swept, VSET servo        Vsg8(X), delta(X), I_M8(X)
drive          VOUT 1.00 V, X swept                    pass current less b1's, Cout leakage
============== ======================================= ==========================

The terms printed by the bench are the lines of the error budget:
``ea_offset`` (systematic offset and finite gain over the VSET range),
``replica_systematic`` (w times delta at no load), ``fvf_load`` (w times the
change of delta with load, the dVX/(4 A_x) line), ``leakage`` (VREF at the
amplifier pin and Cout's leakage taken as load), and ``ea_random`` and
``replica_random`` (3 sigma from the kit's Pelgrom coefficients and the
operating gm of the matched devices).

Against the extracted regulator at the five corners the largest difference
over 0 to 5 mA was 0.022 to 0.173 mV (bench ``model``, ``signoff sim``,
extracted layout).

Supply rejection and noise
--------------------------

Loop 1 is simulated closed with VSET held (``loop_ac``). Loops 2 and 3 close
around it through the amplifier's responses to VFB, VREP and VIN
(``amplifier_ac``). The bench also runs the extracted regulator's PSR and
``.noise`` at 5 mA for the datasheet.

- The first version gave PSR minima 2 to 7 dB above the regulator's, the
  error sitting between 20 and 200 MHz. The same blocks wired as in
  ``gelroot_ldo`` but extracted one by one gave the model's answer, and adding
  the top level's own wiring capacitance (flat extraction less the blocks')
  gave the regulator's to 0.1 dB. The largest such pairs are VBN to VBP
  (22 fF), VBN to ground (27 fF), VBP to VCP (18 fF) and VIN to VREF (13 fF):
  VIN ripple reaches the sink at X through the bias lines. The bench now reads
  these capacitances from the extracted regulator and adds them to its AC
  runs. The PSR row still holds with 7.3 dB to spare at ss_hot.
- The noise of the bias block is counted in both the amplifier and the loop
  runs, and the blocks' sources are added as uncorrelated. The integrated
  noise came within 1% of the regulator's ``.noise`` at every corner.

Simulation traps met
--------------------

- The core run's VSET servo, an unbounded current-controlled source, found a
  false balance at ss_cold with VSET at tens of volts. It is bounded to
  0.05 to 0.95 V with a tanh.
- The drive run fell back to a transient operating point at ff_cold, and
  in the grid at -40 C with 1.26 V, from nodesets and from either end of X.
  It is now one DC sweep of a control source that ramps the supply with X at
  0.55 V, takes X down to 0.02 V and then up to 0.98 V. Where b1 turns off
  near the top VG is left to d1's leakage, so the bench lowers the top in
  30 mV steps until the sweep runs clean (0.98 V at every corner so far).
- The loop run, with VOUT free and VSET held, fell back to a transient at ss,
  -40 C and 1.20 V. VOUT is now held at the DC model's point through a 1e9 H
  inductor, which leaves it free at every AC frequency. The current in the
  inductor times loop 1's output impedance says how far loop 1 alone would
  move VOUT. It was 0.03 to 0.22 mV at the five corners and 1.5 mV under the
  planted amplifier fault, where VOUT sits 45 mV low and the blocks' tables,
  taken at 1.00 V, drift. The bench refuses more than 5 mV.

Wind-up clamp
  The amplifier blocks held X at 0.5 V, where at ff_hot the FVF's wind-up
  clamp conducts and pulls on VSET, so the model read an amplifier offset of
  -15.4 mV there and missed the extracted regulator by 12.8 mV. They now
  hold X at 0.8 V, where the clamp is off as in regulation, and the model
  agrees within 1.23 mV at ff_hot and 0.56 mV at ss_hot (``signoff sim
  signoff/gelroot.toml model``, extracted). The rest of the difference is
  the clamp's pull-down at 5 mA, which the model leaves out (review row W4).
