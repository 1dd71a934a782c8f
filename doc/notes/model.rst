Model of the regulator
======================

The model (``model/gelroot_model.py``) builds VOUT from the blocks. The
model bench (``model/model_bench.py``, bench ``model``) simulates each block
on its extracted netlist at the corner, hands the results to the model, and
runs the extracted regulator's own DC sweep beside it. Nothing is fitted to
the regulator's answer.

The bench runs on either output, chosen by the parameter ``channel`` (1 or
2). VOUT2's channel differs from VOUT1's in its output capacitor alone, so
the same decks and code serve both, and only the capacitor and the regulator
cells change. Each block's instance line is kept once, in
``model/decks/blocks.spice``, and a deck names the blocks it holds on a
``* BLOCKS`` line.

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
drive          VOUT 1.00 V, X swept                    pass current less b1's
capacitor      VOUT 0.90 to 1.10 V, AC at 1.00 V       gate current and its slope G,
                                                       C at 1 MHz, series R at 10 GHz
============== ======================================= ==========================

The terms printed by the bench are the lines of the error budget:
``ea_offset`` (systematic offset and finite gain over the VSET range),
``replica_systematic`` (w times delta at no load), ``fvf_load`` (w times the
change of delta with load, the dVX/(4 A_x) line), ``leakage`` (VREF at the
amplifier pin and the capacitor's gate current taken as load), and ``ea_random`` and
``replica_random`` (3 sigma from the kit's Pelgrom coefficients and the
operating gm of the matched devices).

Before the wind-up clamp was added, the largest difference from the
extracted regulator over 0 to 5 mA was 0.022 to 0.173 mV at the five corners
(bench ``model``, ``signoff sim``, extracted layout). The figures of both
channels as they stand are given below.

Supply rejection and noise
--------------------------

Loop 1 is simulated closed with VSET held (``loop_ac``). Its output capacitor
is the capacitor run's G beside C in series with R, with the gate current at
1.00 V as a DC load. The bench refuses a capacitor whose admittance this
network misses by more than 1 % of ``|Y|`` anywhere from 1 Hz to 10 GHz,
because a channel delay (a non-quasi-static model, or a split finger) would
then reach the loop unseen. Loops 2 and 3 close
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

Both channels
-------------

We ran ``signoff sim signoff/gelroot.toml model --corner C --at channel=N``
at each corner for both channels, on the extracted blocks and regulators.
The DC agreement is the row ``model_agreement`` on VOUT1 and
``vout2_model_agreement`` on VOUT2 (3 mV), and the model's VOUT is held to
0.975 to 1.025 V by ``model_vout`` and ``vout2_model_vout``.

=======  =======  ================  ===============  =========  ==========  ============  ===============
corner   channel  DC error, mV      model VOUT, V    Ig, uA     C, pF       PSR, dB       noise, uV rms
=======  =======  ================  ===============  =========  ==========  ============  ===============
tt       1        0.041             0.9994-1.0008    4.8        507.2       29.74/29.72   100.1/100.4
tt       2        0.041             0.9994-1.0008    6.4        513.3       29.76/29.74   100.0/100.3
ss_cold  1        0.033             0.9993-1.0007    0.7        507.9       27.27/27.23   84.7/85.0
ss_cold  2        0.033             0.9993-1.0007    1.0        502.4       27.25/27.21   84.8/85.1
ss_hot   1        0.632             0.9987-1.0004    2.4        497.1       24.12/24.16   111.9/112.2
ss_hot   2        0.633             0.9987-1.0004    3.2        489.0       24.12/24.16   112.2/112.4
ff_cold  1        0.067             0.9999-1.0010    10.3       517.4       33.31/33.31   88.5/88.8
ff_cold  2        0.067             0.9999-1.0010    13.7       537.8       33.42/33.41   88.3/88.5
ff_hot   1        1.228             0.9969-0.9981    35.5       505.9       31.92/31.91   117.6/118.1
ff_hot   2        1.234             0.9969-0.9981    47.0       523.5       31.99/31.97   117.1/117.6
=======  =======  ================  ===============  =========  ==========  ============  ===============

PSR is the least from DC to 2 GHz at 5 mA and noise is integrated from 10 Hz
to 100 MHz at 5 mA, each as model/transistors. The two channels agree with
their transistors equally well. VOUT2's larger gate current lowers its VOUT
by well under 0.1 mV, and its capacitance tracks the figures of
``doc/notes/mos_output_capacitor.rst``. The worst DC error, at ff_hot on both
channels, is the wind-up clamp's pull-down at 5 mA, which the model leaves out.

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
- C and G alone missed VOUT2's admittance by 0.99 % at 10 GHz (tt), because
  the MIM cells' series resistance (0.31 mohm) shows there. With R in the
  network the largest miss is 0.03 to 0.04 % on both channels at every corner.

Wind-up clamp
  The amplifier blocks held X at 0.5 V, where at ff_hot the FVF's wind-up
  clamp conducts and pulls on VSET, so the model read an amplifier offset of
  -15.4 mV there and missed the extracted regulator by 12.8 mV. They now
  hold X at 0.8 V, where the clamp is off as in regulation, and the model
  agrees within 1.23 mV at ff_hot and 0.56 mV at ss_hot (``signoff sim
  signoff/gelroot.toml model``, extracted). The rest of the difference is
  the clamp's pull-down at 5 mA, which the model leaves out (review row W4).
