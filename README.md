# Gelroot

Gelroot is a capless low-dropout regulator for IHP SG13G2. It takes 1.15 to 1.32 V and gives a 1.00 V rail at up to 5 mA to the transimpedance amplifier of an optical receiver, with about 500 pF on chip (a 100 pF cap_cmim array over 400 pF of thin-oxide MOS capacitance) and no trim. A flipped voltage follower (FVF) carries the load, and a tri-input error amplifier sets its gate level by weighing VREF (4 units) against the replica node VREP (1 unit) and VOUT (3 units), so a replica error reaches VOUT divided by four. A second channel of the same design, `gelroot_ldo_la`, gives VOUT2 for the limiting amplifier with an output capacitor of thin-oxide MOS, so that two channels fit the kit's recommended MIM for a chip. `gelroot_dual`, the IP that the receiver places, holds both channels side by side, with one VIN, one VSS and one VREF that reaches each channel through a filter of its own, and an enable for each channel (EN1, EN2).

## Block diagram

```
 IBIAS, EN -> gelroot_bias -> VBN, VBP, VCP to every sink and source; ENB to the off-state switches

 VREF  (x4) -+
 VREP  (x1) -+- gelroot_ea -- VSET -+-> gelroot_replica: M7 (W/4), source VREP, drain X
 VFB   (x3) -+    (Cc 24 pF)        +-> gelroot_fvf: M8, source VOUT, drain X
   ^      ^ VCB                               X: cascoded sink 103 uA, 8.7 kohm + 19.2 pF to VOUT
   |      +-- gelroot_clamp: while X sits under the sink's saturation voltage,
   |          VCB turns off the amplifier's output cascode that charges VSET
   |                                          |
   |            gelroot_buffer: b1 (gate X, source VOUT) -> NMOS mirror 1:9 --+
   |                            b1s (gate X, source VIN, switched by EN) -----+-> VG
   |                            d1 diode from VIN at VG                      |
   |                                                                         v
   |                            gelroot_pass: 4 x d1, VIN -> VOUT <----------+
   +---- VOUT sensed at the array centre -- gelroot_cout, 100 pF MIM over 400 pF MOS

 gelroot_dual: VREF -> 300 kohm -> gelroot_ldo (VOUT1, EN1, IBIAS1)
               VREF -> 300 kohm -> gelroot_ldo_la (VOUT2, EN2, IBIAS2), sharing VIN and VSS
```

Loop 1 (VOUT, M8, X, buffer, VG, pass device) is the fast loop, with its dominant pole at VOUT. Loop 2 (VSET, M7, VREP, amplifier) and loop 3 (VSET, M8, VOUT, amplifier) share the pole at VSET and set the DC level. The changes to loop 1 since the first cut, and the two reviews of them, are in `doc/loop1_change.rst`. The wind-up clamp and the enable, and their review, are in `doc/clamp_enable_change.rst`. The datasheet, with min, typ and max over the corners, the model's grid of supply, temperature and load, and the curves, is `doc/datasheet.md`.

## Results

The tables below are written by `doc/readme_tables.py` from the last `signoff run` on each configuration in `signoff/` (`make signoff` runs all five) over the five corners of the lock: tt (1.20 V, 27 C), ss_cold (1.15 V, -40 C), ss_hot (1.15 V, 125 C), ff_cold (1.32 V, -40 C) and ff_hot (1.32 V, 125 C). Rows that name gelroot_ldo or gelroot_ldo_la are simulated on that regulator extracted flat from its layout ("extracted"). The loop rows are simulated on the extracted blocks under the schematic top level `gelroot_loops` or `gelroot_loops_la`, whose wire loads come from the floorplan ("extracted blocks"). Rows `vout2_*` hold VOUT2's channel to the same limits, with the same decks run at channel 2. Rows that name gelroot_dual are simulated on the dual IP extracted flat, except `dual_mim_area`, which is read from its GDS and checked against the extracted netlist's cap_cmim devices ("drawn layout"). The enable rows run each channel alone, switched on by its EN with a constant-current load. The margin is the distance from the worst figure to the nearer limit, in the row's unit.

<!-- BEGIN results -->
| row | cell | limit | tt | worst, where | margin | status | from |
|---|---|---|---|---|---|---|---|
| regulation_typical | gelroot_ldo | 0.975 to 1.025 V | 0.9997 to 1 | 0.9997 (tt) | 0.02474 | met | extracted |
| vout_accuracy | gelroot_ldo | 0.975 to 1.025 V | 0.9996 to 1 | 0.9985 (ff_hot vdd=1.32) | 0.02351 | met | extracted |
| vout_mismatch | gelroot_ldo | 0.975 to 1.025 V | 0.9975 to 1.004 | 1.004 (tt vdd=1.15 sample 23) | 0.02064 | met | extracted |
| load_regulation | gelroot_ldo | 12 mV or less | 0.3947 to 0.4725 | 0.6696 (ss_hot vdd=1.15) | 11.33 | met | extracted |
| x_headroom | gelroot_ldo | 0.3 V or more | not run at tt | 0.3256 (ss_cold) | 0.02557 | met | extracted |
| undershoot | gelroot_ldo | 150 mV or less | 47.7 | 67.78 (ff_hot) | 82.22 | met | extracted |
| psr | gelroot_ldo | 15 dB or more | 27.66 | 22.02 (ss_hot) | 7.016 | met | extracted |
| psr_10ghz (stretch) | gelroot_ldo | 10 dB or more | 56.95 | 56.95 (tt) | 46.95 | met | extracted |
| pm_loop_x |  | 45 deg or more | 56.29 to 56.53 | 51.1 (ff_cold iload=0) | 6.097 | met | extracted blocks |
| pm_loop_rep |  | 45 deg or more | 180 | 180 (tt iload=0) | 135 | met | extracted blocks |
| pm_loop_fb |  | 45 deg or more | 106.4 to 108.8 | 99.74 (ff_hot iload=0) | 54.74 | met | extracted blocks |
| startup_settling | gelroot_ldo | 2 % or less | 0 | 0 (tt iload=0) | 2 | met | extracted |
| startup_vout | gelroot_ldo | 0.975 to 1.025 V | 0.9997 to 1 | 0.9985 (ff_hot iload=0.005) | 0.02351 | met | extracted |
| quiescent_current | gelroot_ldo | 200 uA or less | 194.7 | 194.7 (tt) | 5.28 | met | extracted |
| model_agreement | gelroot_ldo | 3 mV or less | 0.013 | 0.0324 (ss_hot) | 2.968 | met | model and extracted |
| model_vout | gelroot_ldo | 0.975 to 1.025 V | 0.9997 to 1 | 0.9985 (ff_hot) | 0.02351 | met | model |
| vout2_model_agreement | gelroot_ldo_la | 3 mV or less | 0.0129 | 0.0324 (ss_hot channel=2) | 2.968 | met | model and extracted |
| vout2_model_vout | gelroot_ldo_la | 0.975 to 1.025 V | 0.9997 to 1 | 0.9985 (ff_hot channel=2) | 0.02351 | met | model |
| loop_rep_peak |  | -6 dB or less | -9.744 to -9.589 | -9.517 (ff_cold iload=0.005) | 3.517 | met | extracted blocks |
| shelf_clearance |  | 2 or more | 7.266 | 2.178 (ff_hot iload=0) | 0.1781 | met | extracted blocks |
| startup_peak | gelroot_ldo | 1.05 V or less | 0.9999 to 1.025 | 1.029 (ff_cold iload=0) | 0.0206 | met | extracted |
| brownout_peak | gelroot_ldo | 1.05 V or less | 1.004 to 1.029 | 1.03 (ff_cold iload=0) | 0.01992 | met | extracted |
| vout2_regulation_typical | gelroot_ldo_la | 0.975 to 1.025 V | 0.9997 to 1 | 0.9997 (tt channel=2) | 0.02474 | met | extracted |
| vout2_accuracy | gelroot_ldo_la | 0.975 to 1.025 V | 0.9996 to 1 | 0.9985 (ff_hot channel=2 vdd=1.32) | 0.02351 | met | extracted |
| vout2_mismatch | gelroot_ldo_la | 0.975 to 1.025 V | 0.996 to 1.004 | 0.996 (tt channel=2 vdd=1.32 sample 14) | 0.02099 | met | extracted |
| vout2_load_regulation | gelroot_ldo_la | 12 mV or less | 0.3948 to 0.4716 | 0.6696 (ss_hot channel=2 vdd=1.15) | 11.33 | met | extracted |
| vout2_x_headroom | gelroot_ldo_la | 0.3 V or more | not run at tt | 0.3256 (ss_cold channel=2) | 0.02557 | met | extracted |
| vout2_undershoot | gelroot_ldo_la | 150 mV or less | 47.45 | 66.16 (ff_hot channel=2) | 83.84 | met | extracted |
| vout2_psr | gelroot_ldo_la | 15 dB or more | 27.68 | 22 (ss_hot channel=2) | 7.004 | met | extracted |
| vout2_psr_10ghz (stretch) | gelroot_ldo_la | 10 dB or more | 57.1 | 57.1 (tt channel=2) | 47.1 | met | extracted |
| vout2_pm_loop_x |  | 45 deg or more | 56.51 to 56.72 | 51.8 (ff_cold channel=2 iload=0) | 6.797 | met | extracted blocks |
| vout2_pm_loop_rep |  | 45 deg or more | 180 | 180 (tt channel=2 iload=0) | 135 | met | extracted blocks |
| vout2_pm_loop_fb |  | 45 deg or more | 106.4 to 108.8 | 100.8 (ff_hot channel=2 iload=0) | 55.76 | met | extracted blocks |
| vout2_loop_rep_peak |  | -6 dB or less | -9.744 to -9.589 | -9.517 (ff_cold channel=2 iload=0.005) | 3.517 | met | extracted blocks |
| vout2_shelf_clearance |  | 2 or more | 7.229 | 2.356 (ff_hot channel=2 iload=0) | 0.3563 | met | extracted blocks |
| vout2_startup_settling | gelroot_ldo_la | 2 % or less | 0 | 0 (tt channel=2 iload=0) | 2 | met | extracted |
| vout2_startup_vout | gelroot_ldo_la | 0.975 to 1.025 V | 0.9997 to 1 | 0.9985 (ff_hot channel=2 iload=0.005) | 0.02351 | met | extracted |
| vout2_startup_peak | gelroot_ldo_la | 1.05 V or less | 0.9999 to 1.025 | 1.029 (ff_cold channel=2 iload=0) | 0.0207 | met | extracted |
| vout2_brownout_peak | gelroot_ldo_la | 1.05 V or less | 1.004 to 1.028 | 1.029 (ff_cold channel=2 iload=0) | 0.02052 | met | extracted |
| vout2_quiescent_current | gelroot_ldo_la | 200 uA or less | 196.8 | 196.8 (tt channel=2) | 3.166 | met | extracted |
| clamp_vset_current | gelroot_clamp | -10 to 10 nA | 0.00095 to 0.001038 | 0.5338 (ff_hot iload=0.005 vdd=1.15) | 9.466 | met | extracted |
| enable_settling | gelroot_ldo | 2 % or less | 0 | 0 (tt iload=0 toggles=0) | 2 | met | extracted |
| enable_vout | gelroot_ldo | 0.975 to 1.025 V | 0.9997 to 1 | 0.9985 (ff_hot iload=0.005 toggles=0) | 0.02351 | met | extracted |
| enable_peak | gelroot_ldo | 1.05 V or less | 0.9997 to 1 | 1.001 (ss_hot iload=0 toggles=0) | 0.04939 | met | extracted |
| vout2_enable_settling | gelroot_ldo_la | 2 % or less | 0 | 0 (tt channel=2 iload=0 toggles=0) | 2 | met | extracted |
| vout2_enable_vout | gelroot_ldo_la | 0.975 to 1.025 V | 0.9997 to 1 | 0.9985 (ff_hot channel=2 iload=0.005 toggles=0) | 0.02351 | met | extracted |
| vout2_enable_peak | gelroot_ldo_la | 1.05 V or less | 0.9997 to 1 | 1.001 (ss_hot channel=2 iload=0 toggles=0) | 0.04939 | met | extracted |
| dual_vout | gelroot_dual | 0.975 to 1.025 V | 0.9996 to 1 | 0.9985 (ff_hot vdd=1.32) | 0.02351 | met | extracted |
| cross_regulation | gelroot_dual | 2 mV or less | 0.032 to 0.1392 | 0.2837 (ss_hot iother=0.005 stepped=2) | 1.716 | met | extracted |
| dual_idle_current | gelroot_dual | 400 uA or less | 391.5 | 391.5 (tt) | 8.471 | met | extracted |
| enable_cross | gelroot_dual | 2 mV or less | 0.3699 to 0.3708 | 1.167 (ff_hot switched=2) | 0.833 | met | extracted |
| off_current | gelroot_dual | 1 uA or less | 0.08685 | 0.08685 (tt) | 0.9132 | met | extracted |
| off_current_corners (stretch) | gelroot_dual | 1 uA or less | 0.08685 | 26.3 (ff_hot) | -25.3 | missed, stretch | extracted |
| dual_mim_area | gelroot_dual | 131100 um^2 or less | 1.31e+05 | 1.31e+05 (tt) | 93.3 | met | drawn layout |
| replica_delta | gelroot_replica | -4 to 4 mV | -1.661 to 0.92 | -2.593 (ss_hot vdd=1.15) | 1.407 | met | extracted |
<!-- END results -->

`loop_x` also prints the margin implied by the peak of the closed-loop output impedance over the line of Cout (`zout_pm_deg`), and the shelf's corner beside the crossover (`doc/notes/loop_x.rst`). Loop 2 never crosses unity, since its gain is 1/3 at DC with the other loops closed, so its bench prints 180 degrees with the peak gain beside it, and `loop_rep_peak` holds that peak. The PSR at 10 GHz leaves out the inductance of the wiring, which the extraction does not give, and is optimistic.

Each drawn block also has a row of its own, judged on its extracted netlist at the five corners, in `signoff/gelroot_drawn.toml`, `signoff/gelroot_ldo_drawn.toml`, `signoff/gelroot_ldo_la_drawn.toml` and `signoff/gelroot_dual_drawn.toml`:

<!-- BEGIN blocks -->
| row | cell | limit | tt | worst, where | margin | status | from |
|---|---|---|---|---|---|---|---|
| bias_vbp_current | gelroot_bias | 4 to 6 uA | 5.048 | 5.415 (ff_hot) | 0.5853 | met | extracted |
| ea_vset_cap | gelroot_ea | 21 to 27.5 pF | 24.12 | 21.72 (ff_cold) | 0.7152 | met | extracted |
| fvf_shelf_cap | gelroot_fvf | 17.2 to 21.5 pF | 19.42 | 21.35 (ss_hot) | 0.1462 | met | extracted |
| clamp_hold_level | gelroot_clamp | 40 to 250 mV | 113.5 | 72.5 (ff_cold) | 32.5 | met | extracted |
| replica_source_current | gelroot_replica | 15 to 25 uA | 18.67 | 17.71 (ss_cold) | 2.708 | met | extracted |
| buffer_current_gain | gelroot_buffer | 15 to 50 | 26.64 | 19.67 (ss_cold) | 4.665 | met | extracted |
| pass_full_drive | gelroot_pass | 20 mA or more | 55 | 40.35 (ss_hot) | 20.35 | met | extracted |
| cout_capacitance | gelroot_cout | 450 to 550 pF | 507.2 | 517.4 (ff_cold) | 32.59 | met | extracted |
| cout_la_capacitance | gelroot_cout_la | 450 to 550 pF | 515.7 | 540.5 (ff_cold) | 9.546 | met | extracted |
| ldo_vout | gelroot_ldo | 0.975 to 1.025 V | 1 | 0.999 (ff_hot) | 0.02405 | met | extracted |
| ldo_la_vout | gelroot_ldo_la | 0.975 to 1.025 V | 1 | 0.999 (ff_hot) | 0.02404 | met | extracted |
| dual_vout1 | gelroot_dual | 0.975 to 1.025 V | 1 | 0.999 (ff_hot) | 0.02404 | met | extracted |
| dual_vout2 | gelroot_dual | 0.975 to 1.025 V | 1 | 0.999 (ff_hot) | 0.02403 | met | extracted |
<!-- END blocks -->

Every block has zero errors in the kit's KLayout deck and matches its schematic through Magic and netgen. The deck, as signoff runs it, does not report every break of M1.e (0.22 um of Metal1 space beside a line wider than 0.3 um over a run of more than 1 um) or of LU.b (every part of N+ Activ outside NWell within 20 um of a substrate tie). A KLayout script outside the repository that applies both rules as worded finds none in any drawn cell, the regulators or the dual IP; nothing in CI repeats that check (`doc/design_review.rst`, rows L1 and L2). The crossings of the ranges that the five corners leave out (`make crossings`, outside CI, schematic, `doc/crossings.rst`) were last run before the wind-up clamp, the enable and the cascoded sink, and have not been run on this design, so no figure of theirs is given here.

The last sign-off run of each of the five configurations in `signoff/` ended in SIGNOFF PASS. The open list, `signoff/pending`, which CI prints, holds no row. The project's stretch row `off_current_corners` is missed at ff_hot (26.3 uA against 1 uA, the pass devices' leakage) and stands in the table as such; a missed stretch row does not fail the run.

On 8 cores `.ci/run` took 54 min 30 s in all (3270 s) on a clean clone with `../shared` beside it and an empty HOME (unit tests, layout, the five sign-off runs and the five planted faults), and exited 0. The spec check of `signoff/gelroot.toml` took 2435 s of that and its planted faults 478 s; on the extracted VOUT2 channel, whose capacitor has 558 fingers, `load_step` at tt runs about twice as long as on VOUT1. That is over the 30 min that CI aims at (`doc/notes/ci_time.rst`).

## Layout

![gelroot_ldo](doc/gelroot_ldo.png)

The output capacitor fills the lower half, with the MOS capacitor under its MIM plates and the sense wire leaving its centre. The pass device and the buffer sit on its upper edge, with d1 in the fifth slot of the pass array. The FVF with its shelf capacitors is on the left, the replica beside M8, the bias in the middle column and the amplifier with its Cc array on the right. The wind-up clamp stands on its side between the column of bias lines and the amplifier, beside the amplifier's VCB port, and X reaches it on Metal4 across the replica and the column (`doc/notes/clamp_placement.rst`). EN leaves at the top edge beside VREF and IBIAS. `make png` redraws the pictures from the GDS that `make layout` writes (`layout/gelroot_png.py`).

The second output's regulator, `gelroot_ldo_la` (`doc/gelroot_ldo_la.png`), is drawn by the same code with `gelroot_cout_la` in place of the capacitor, and everything above the capacitor is placed as in gelroot_ldo. The capacitor is six rows of 93 thin-oxide fingers of 36 um by 2 um, each gated from both ends, under four cmim cells; a finger of 36 um keeps every part of its diffusion within 20 um of the substrate ties at its ends (LU.b). Its capacitance, gate current and admittance to 10 GHz are in `doc/notes/mos_output_capacitor.rst`.

![gelroot_dual](doc/gelroot_dual.png)

`gelroot_dual` places gelroot_ldo (VOUT1, mirrored, on the left) and gelroot_ldo_la (VOUT2) with their top edges aligned, so that both VIN entries face the 46 um gap between them. Each pass device has its own TopMetal1 strap, 20 um wide, up the gap, and the two straps meet only at the VIN pin on the top edge. Each channel's filter resistor (rhigh, 0.5 um by 92.5 um, 300 kohm at tt, 179 kohm at ff_hot and 436 kohm at ss_cold) lies along the top edge from the channel's VREF pin, and its capacitor is the 2 pF cap_cmim on VREF inside gelroot_ea (0.6 us at tt). The shared VREF runs on Metal3 above the far heads of both resistors, and IBIAS1, IBIAS2, EN1 and EN2 rise on Metal5 to the top edge. A Metal5 bus under both channels joins the bottom-plate sheets of the two output capacitors to the one VSS pin, and VOUT1 and VOUT2 leave at the bottom edge on TopMetal1. The script takes the channels' pins from their labels and places the channels by their outlines, and every channel pin other than VIN, VOUT, VSS and VREF is carried to the top edge with the channel's number added to its name.

| figure | value |
|---|---|
| size | 595.52 by 493.15 um (293,681 um^2) |
| MIM | 131,007 um^2, of which gelroot_ldo holds 96,686 and gelroot_ldo_la 34,321 |
| VOUT1 at no load | 0.9990 (ff_hot) to 1.0006 V (ss_hot) |
| VOUT2 at no load | 0.9990 (ff_hot) to 1.0006 V (ss_hot) |

The size and the outputs come from `signoff run signoff/gelroot_dual_drawn.toml` on the dual extracted flat from its layout (bench `benches/gelroot_dual_block.sp`, five corners), and the MIM from `benches/mim_area.py` on the GDS of the dual and of each channel. That run ended in SIGNOFF PASS with zero DRC errors in the kit's deck (MIM.gR included) and 286 devices and 9 ports matched by LVS. Both outputs agree with the channels' own no-load rows within 0.01 mV at ff_hot, because the filters carry only the gate and leakage current of VREF.

## Ports

| port | direction | range | notes |
|---|---|---|---|
| VIN | supply | 1.15 to 1.32 V | every block runs from VIN |
| VOUT | output | 1.00 V, 0 to 5 mA | about 500 pF on chip; add no capacitor on VOUT, on chip or off, beyond the load's own |
| VREF | input | 1.00 V | gate load only, with 2 pF on chip |
| IBIAS | input | 10 uA into the pin | from a source of 1 Mohm or more |
| EN | input | 0 V or VIN | high turns the regulator on, gate load only |
| VSS | ground | 0 V | |

The dual IP, `gelroot_dual`, has these ports:

| port | direction | range | notes |
|---|---|---|---|
| VIN | supply | 1.15 to 1.32 V | one strap to each channel's pass device |
| VOUT1 | output | 1.00 V, 0 to 5 mA | gelroot_ldo, for the TIA; add no capacitor on VOUT1, on chip or off, beyond the load's own |
| VOUT2 | output | 1.00 V, 0 to 5 mA | gelroot_ldo_la, for the limiting amplifier; add no capacitor on VOUT2, on chip or off, beyond the load's own |
| VREF | input | 1.00 V | 300 kohm at tt (179 at ff_hot to 436 at ss_cold) and 2 pF to each channel |
| IBIAS1, IBIAS2 | input | 10 uA into each pin | one for each channel's bias block |
| EN1, EN2 | input | 0 V or VIN | one for each channel |
| VSS | ground | 0 V | |

## Set-up and commands

The project needs a machine with ngspice 45, KLayout, Magic, netgen, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` and `signoff`, the sign-off tool of the project (`signoff help` describes it). Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off; `SIGNOFF OPEN` means that everything that fails is listed in `signoff/pending`. Both commands below install the Python packages of `requirements.txt` (numpy, scipy, matplotlib and pytest) first and draw the layout.

```
make signoff     # the main job: the layout, then signoff run on each configuration
make test        # the unit tests, the open list, the layout, then signoff run on each configuration
```

While designing, one bench runs at one corner with `make bench BENCH=dc CORNER=tt`, and the block benches with `make blocks CORNER=tt`. Outside CI, `make crossings` runs the block benches at the crossings, `make grid` runs the model bench over the datasheet's grid of supply and temperature at the three process corners (`model/grid.toml`), and `make curves` draws the datasheet's curves from the last sign-off run. `make tables` refills the datasheet's tables and the README's from the last sign-off runs and the last grid run (`doc/datasheet_tables.py`, `doc/readme_tables.py`). CI runs `.ci/run`, which installs what it uses and calls `make test`.

The regulator has no logic, so the project has no RTL, no Icarus reset test and no OpenROAD flow.

## Files

| path | contents |
|---|---|
| `ip/` | one subcircuit a block: `gelroot_bias`, `gelroot_ea`, `gelroot_fvf`, `gelroot_clamp` (the wind-up clamp and the off-state pull-down on VSET), `gelroot_replica`, `gelroot_buffer`, `gelroot_pass`, `gelroot_cout`, the regulator as drawn `gelroot_ldo`, and `gelroot_loops` (break pairs as ports, wire loads of the floorplan) for the loop benches; for the second output `gelroot_cout_la` (thin-oxide MOS with 4,200 um^2 of MIM), `gelroot_ldo_la` and `gelroot_loops_la`; `gelroot_dual`, both channels with their VREF filters |
| `model/` | `gelroot_model.py`, the model's equations, `simulate.py`, which assembles and runs the block decks of `model/decks/` on the corner's netlists, `model_bench.py`, the bench `model`, and `grid.toml`, the configuration of `make grid` |
| `benches/` | ngspice decks `dc`, `load_step`, `psr`, `loop_x`, `loop_rep`, `loop_fb`, `startup`, `brownout`, `enable`, `iq`, each for either channel by its parameter `channel`, `clamp` (the clamp's current into VSET), the dual IP's `dual_dc`, `cross`, `dual_enable`, `dual_iq` and `dual_off`, `mim_area.py` (MIM area from the GDS), the block benches `ea`, `replica`, `g1` and `gelroot_*_block`, and `measure.py`, which checks each operating point and reads the loop gains and the output impedance |
| `layout/` | one klayout.db script a drawn cell, named as the cell (`gelroot_cout.py` draws both output capacitors and `gelroot_ldo.py` both regulators), the primitives `draw.py`, the device rows with their Metal2 tracks `tracks.py`, `gelroot_layout.py`, which `make layout` runs to write every cell to `build/gds/`, and `gelroot_png.py` for the pictures |
| `signoff/` | `gelroot.toml` (kind models), `gelroot_drawn.toml`, `gelroot_ldo_drawn.toml`, `gelroot_ldo_la_drawn.toml` and `gelroot_dual_drawn.toml` (kind analog), the locked limits and the open list `pending` |
| `crossings/` | the configuration of the crossings run |
| `tests/` | unit tests of `measure.py`, `mim_area.py`, the run-folder names, the README's table generator and the model with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | `datasheet.md` with its table generator `datasheet_tables.py`, `readme_tables.py`, which writes the README's tables, the curves under `curves/` with their generator `curves.py`, `design_review.rst`, `loop1_change.rst`, `windup_change.rst`, `clamp_enable_change.rst`, `crossings.rst`, the layout pictures and a note for each design failure under `doc/notes/` |

The benches feed VIN from the corner's supply through 0.5 ohm, VREF from 1.00 V through 10 kohm and IBIAS from a 10 uA source from VIN with 1 Mohm from VIN to the pin, so about 10.8 uA reaches the pin at tt, and the quiescent current counts it. Every DC and AC bench voids its figures when ngspice reached an operating point only by its transient fallback, and the AC benches print nothing when VOUT sits more than 100 mV from 1.00 V. The loop and PSR benches reach their operating point by a sweep of the load from zero.

## Model

`model/gelroot_model.py` states the regulator's DC error as the balance of the tri-input amplifier, VOUT = VREF + Vos(VSET) - w delta(X), with one line for each term of the error budget, and composes the supply rejection and output noise from the blocks' AC and `.noise` runs with loop 1 closed inside and loops 2 and 3 around it. The bench `model` simulates the blocks on their extracted netlists at the corner, feeds the results to the model, and runs the extracted regulator's own DC sweep, PSR and noise beside it. Nothing is fitted to the regulator's answer. `doc/notes/model.rst` describes the block runs.

From the bench `model` of the same run, at each corner. The DC terms are the worst over 0 to 5 mA.

<!-- BEGIN model -->
| figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| model against transistors, DC error over load | mV | 0.013 | 0.015 | 0.032 | 0.014 | 0.007 |
| ea systematic offset and finite gain, worst over load | mV | -0.11 | +0.18 | -0.10 | -0.15 | -0.96 |
| replica systematic, delta/4 at no load | mV | +0.31 | +0.32 | +0.67 | +0.06 | -0.05 |
| FVF load term, worst over load | mV | -0.47 | -0.44 | -0.70 | -0.30 | -0.48 |
| leakage term, worst over load | mV | -0.003 | -0.000 | -0.002 | -0.003 | -0.024 |
| ea random offset, 3 sigma | mV | 5.33 | 5.32 | 5.35 | 5.32 | 5.32 |
| replica random, 3 sigma on VOUT | mV | 2.25 | 2.26 | 2.16 | 2.34 | 2.22 |
| weight of VREP in the amplifier |  | 0.2601 | 0.2622 | 0.2576 | 0.2622 | 0.2577 |
| A_x at 50 uA |  | 14.6 | 16.3 | 13.6 | 14.7 | 3.7 |
| A_x at 5 mA |  | 16.7 | 17.3 | 16.5 | 16.7 | 15.1 |
| Cout leakage at 1.00 V | uA | 4.8 | 0.7 | 2.4 | 10.3 | 35.5 |
| PSR worst to 2 GHz at 5 mA, model | dB | 28.9 | 25.4 | 22.5 | 31.3 | 29.1 |
| PSR worst to 2 GHz at 5 mA, transistors | dB | 27.7 | 24.6 | 22.0 | 29.6 | 28.0 |
| PSR worst to 2 GHz at 5 mA, loop 1 alone | dB | 29.2 | 25.6 | 22.7 | 31.7 | 29.6 |
| output noise at 1 MHz, 5 mA, model | nV/rtHz | 24.8 | 20.9 | 26.9 | 22.6 | 29.5 |
| output noise at 1 MHz, 5 mA, transistors | nV/rtHz | 25.2 | 21.2 | 27.2 | 23.0 | 29.9 |
| output noise 10 Hz to 100 MHz, 5 mA, model | uV rms | 95 | 81 | 105 | 85 | 111 |
| output noise 10 Hz to 100 MHz, 5 mA, transistors | uV rms | 95 | 81 | 105 | 85 | 112 |
<!-- END model -->

The model runs on either channel by the bench's parameter `channel`, with the output capacitor taken from its own block run (`doc/notes/model.rst`), and the rows `vout2_model_agreement` and `vout2_model_vout` hold VOUT2's. The datasheet's grid (`make grid`: VIN 1.15, 1.20, 1.26 and 1.32 V, -40, 27, 85 and 125 C, tt, ss and ff, six loads from 0 to 5 mA) was last run before the wind-up clamp was replaced and the sink at X cascoded, and has not been run on this design, so the datasheet gives no figure of it.

## Planted faults

Five planted faults are checked in every run of `make test`:

- `tests/faults/start_path_gate_on_vin.patch` ties the gate of b1s to VIN and must fail startup_vout.
- `tests/faults/input_array_typo.patch` mistypes one half of the amplifier's input array in the layout and must fail LVS of gelroot_ea.
- `tests/faults/reference_unit_on_wrong_drain.patch` puts the drain of one VREF unit on FB, in the schematic and the layout. The model's amplifier offset moves by 30 to 60 mV, and model_vout must fail.
- `tests/faults/clamp_cascode_gate_on_vcp.patch` puts the gate of the amplifier's charging cascode on VCP instead of VCB, in the schematic and the layout, so the wind-up clamp no longer reaches the amplifier, and must fail brownout_peak.
- `tests/faults/enable_start_switch_on.patch` ties the gate of the switch in b1s's source to VSS, in the schematic and the layout, so the start path stays connected with the channel off, and must fail off_current.
