# Gelroot

Gelroot is a capless low-dropout regulator for IHP SG13G2. It takes 1.15 to 1.32 V and gives a 1.00 V rail at up to 5 mA to the transimpedance amplifier of an optical receiver, with about 500 pF on chip (a 100 pF cap_cmim array over 400 pF of thin-oxide MOS capacitance) and no trim. A flipped voltage follower (FVF) carries the load, and a tri-input error amplifier sets its gate level by weighing VREF (4 units) against the replica node VREP (1 unit) and VOUT (3 units), so a replica error reaches VOUT divided by four.

## Block diagram

```
 IBIAS -> gelroot_bias -> VBN, VBP, VCP to every sink and source

 VREF  (x4) -+
 VREP  (x1) -+- gelroot_ea -- VSET -+-> gelroot_replica: M7 (W/4), source VREP, drain X
 VFB   (x3) -+    (Cc 24 pF)        +-> gelroot_fvf: M8, source VOUT, drain X
   ^                                          X: sink 106 uA, 5.8 kohm + 19.2 pF to VOUT
   |                                          |
   |            gelroot_buffer: b1 (gate X, source VOUT) -> NMOS mirror 1:9 --+
   |                            b1s (gate X, source VIN) -> own mirror -------+-> VG
   |                            d1 diode from VIN at VG                      |
   |                                                                         v
   |                            gelroot_pass: 4 x d1, VIN -> VOUT <----------+
   +---- VOUT sensed at the array centre -- gelroot_cout, 100 pF MIM over 400 pF MOS
```

Loop 1 (VOUT, M8, X, buffer, VG, pass device) is the fast loop, with its dominant pole at VOUT. Loop 2 (VSET, M7, VREP, amplifier) and loop 3 (VSET, M8, VOUT, amplifier) share the pole at VSET and set the DC level. The changes to loop 1 since the first cut, and the two reviews of them, are in `doc/loop1_change.rst`. The datasheet, with min, typ and max over the corners, the model's grid of supply, temperature and load, and the curves, is `doc/datasheet.md`.

## Results

Every figure below comes from `make signoff` (`signoff run` on each configuration in `signoff/`) over the five corners of the lock: tt (1.20 V, 27 C), ss_cold (1.15 V, -40 C), ss_hot (1.15 V, 125 C), ff_cold (1.32 V, -40 C) and ff_hot (1.32 V, 125 C). The rows that name gelroot_ldo are simulated on the whole regulator extracted flat from its layout ("extracted"). The loop rows are simulated on the extracted blocks under the schematic top level `gelroot_loops`, whose wire loads come from the drawn floorplan ("extracted blocks"). The last run ended in SIGNOFF PASS for `signoff/gelroot.toml` and for the two analog configurations.

| row | limit | tt | worst corner, figure and margin | from |
|---|---|---|---|---|
| regulation_typical | 0.975 to 1.025 V | 0.9998 to 1.0010 V | tt only, 24.0 mV | extracted |
| vout_accuracy | 0.975 to 1.025 V | 0.9984 to 1.0024 V (1.15 and 1.32 V) | ss_hot, 1.15 V: 1.0037 V, 21.3 mV | extracted |
| vout_mismatch | 0.975 to 1.025 V | 0.9949 to 1.0052 V (30 samples) | tt only, 19.8 mV | extracted |
| load_regulation | 12 mV or less | 0.98 to 1.17 mV | ss_hot, 1.32 V: 1.43 mV, 10.6 mV | extracted |
| x_headroom | 0.3 V or more | not run at tt | ss_cold: 0.326 V, 26 mV | extracted |
| undershoot | 150 mV or less | 53.8 mV | ff_hot: 85.3 mV, 64.7 mV | extracted |
| psr | 15 dB or more | 26.0 dB | ss_hot: 22.3 dB, 7.3 dB | extracted |
| psr_10ghz (stretch) | 10 dB or more | 57.0 dB, with no wiring inductance | tt only, 47.0 dB | extracted |
| pm_loop_x | 45 deg or more | 58.7 deg (0 mA), 63.8 deg (5 mA) | ff_hot, 0 mA: 49.7 deg, 4.7 deg | extracted blocks |
| pm_loop_rep | 45 deg or more | no crossing (180 deg) | no crossing anywhere, peak -9.4 dB (ff_cold, 5 mA) | extracted blocks |
| pm_loop_fb | 45 deg or more | 102.9 deg (0 mA), 106.7 deg (5 mA) | ff_hot, 0 mA: 92.9 deg, 47.9 deg | extracted blocks |
| startup_settling | 2 % or less | 0.00 % | 0.00 % everywhere | extracted |
| startup_vout | 0.975 to 1.025 V | 0.9998 V (0 mA), 1.0010 V (5 mA) | ss_hot, 0 mA: 1.0037 V, 21.3 mV | extracted |
| quiescent_current | 200 uA or less | 191.8 uA | tt only, 8.2 uA | extracted |
| model_agreement | 3 mV or less | 0.079 mV | ss_hot: 0.173 mV, 2.83 mV | model and extracted |
| model_vout (the project's own) | 0.975 to 1.025 V | 0.9997 to 1.0010 V | ss_hot: 1.0038 V, 21.2 mV | model |

`loop_x` also prints the margin implied by the peak of the closed-loop output impedance over the line of Cout. It reads 50.2 to 55.2 degrees over the ten runs, lower than the margin at X wherever the phase keeps falling past the crossover (`doc/notes/loop_x.rst`). Loop 2 never crosses unity, since its gain is 1/3 at DC with the other loops closed, so its bench prints 180 degrees with the peak gain beside it. The PSR at 10 GHz leaves out the inductance of the wiring, which the extraction does not give, and is optimistic.

Each drawn block also has a row of its own in `signoff/gelroot_drawn.toml` (gelroot_ldo in `signoff/gelroot_ldo_drawn.toml`, gelroot_ldo_la in `signoff/gelroot_ldo_la_drawn.toml`), judged on its extracted netlist at the five corners:

| block | row | worst figure | area |
|---|---|---|---|
| gelroot_bias | VBP unit copy, 4 to 6 uA | 5.42 uA (ff_hot) | 1,155 um^2 |
| gelroot_ea | Cc at VSET, 21.0 to 27.5 pF | 21.7 pF (ff_cold) | 22,349 um^2 |
| gelroot_fvf | shelf at X, 17.2 to 21.5 pF | 21.4 pF (ss_hot) | 14,863 um^2 |
| gelroot_replica | source current, 15 to 25 uA | 16.9 uA (ss_cold) | 114 um^2 |
| gelroot_buffer | current gain at 5 mA, 15 to 50 | 19.8 (ss_cold) | 1,196 um^2 |
| gelroot_pass | full drive, 20 mA or more | 40.4 mA (ss_hot) | 1,336 um^2 |
| gelroot_cout | Cout at 1 MHz, 450 to 550 pF | 517.4 pF (ff_cold) | 72,701 um^2 |
| gelroot_ldo | VOUT at no load, 0.975 to 1.025 V | 1.0037 V (ss_hot) | 130,154 um^2 |
| gelroot_cout_la | Cout at 1 MHz, 450 to 550 pF | 538.1 pF (ff_cold) | 63,239 um^2 |
| gelroot_ldo_la | VOUT at no load, 0.975 to 1.025 V | 1.0034 V (ss_hot) | 120,690 um^2 |

Every block has zero errors in the kit's KLayout deck and matches its schematic through Magic and netgen. The crossings of the ranges that the five corners leave out were run once outside CI (`make crossings`, schematic). One case misses there: at ff with 1.15 V and 125 C with no load `loop_x` gives no figure (`doc/crossings.rst`, and `signoff/pending`).

`signoff run --release` was run on each of the three configurations at the end of this work, and each ended in SIGNOFF PASS, with nothing open on signoff's side. What it leaves out, by its own notes, is the antenna rules, the density rules (no block is a finished tile), mismatch on the drawn blocks' own rows, and wiring resistance, since the extraction is of capacitance only. The project's own open list, `signoff/pending`, keeps one item, the crossing of ff, 1.15 V and 125 C with no load, where `loop_x` gives no figure. That crossing lies outside the five locked corners, so no locked row covers it.

On 8 cores `.ci/run` took 4 min 59 s in all on a clean clone, unit tests, layout, the three sign-off runs and the three planted faults included.

## Layout

![gelroot_ldo](doc/gelroot_ldo.png)

The output capacitor fills the lower half, with the MOS capacitor under its MIM plates and the sense wire leaving its centre. The pass device and the buffer sit on its upper edge, with d1 in the fifth slot of the pass array. The FVF with its shelf capacitors is on the left, the replica beside M8, the bias in the middle column and the amplifier with its Cc array on the right. `make png` redraws the pictures from the GDS that `make layout` writes (`layout/gelroot_png.py`).

The second output's regulator, `gelroot_ldo_la` (`doc/gelroot_ldo_la.png`), is drawn by the same code with `gelroot_cout_la` in place of the capacitor, and everything above the capacitor is placed as in gelroot_ldo. The capacitor is three rows of 93 thin-oxide fingers of 72 um by 2 um, each gated from both ends, under four cmim cells, with slits in its bare Metal5 and TopMetal1 sheets. Its capacitance, gate current and admittance to 10 GHz are in `doc/notes/mos_output_capacitor.rst`.

## Ports

| port | direction | range | notes |
|---|---|---|---|
| VIN | supply | 1.15 to 1.32 V | every block runs from VIN |
| VOUT | output | 1.00 V, 0 to 5 mA | about 500 pF on chip |
| VREF | input | 1.00 V | gate load only, with 2 pF on chip |
| IBIAS | input | 10 uA into the pin | from a source of 1 Mohm or more |
| VSS | ground | 0 V | |

## Set-up and commands

The project needs a machine with ngspice 45, KLayout, Magic, netgen, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` and `signoff`, the sign-off tool of the project (`signoff help` describes it). Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off; `SIGNOFF OPEN` means that everything that fails is listed in `signoff/pending`. Both commands below install the Python packages of `requirements.txt` (numpy, scipy, matplotlib and pytest) first and draw the layout.

```
make signoff     # the main job: the layout, then signoff run on each configuration
make test        # the unit tests, the open list, the layout, then signoff run on each configuration
```

While designing, one bench runs at one corner with `make bench BENCH=dc CORNER=tt`, and the block benches with `make blocks CORNER=tt`. Outside CI, `make crossings` runs the block benches at the crossings, `make grid` runs the model bench over the datasheet's grid of supply and temperature at the three process corners (`model/grid.toml`), and `make curves` draws the datasheet's curves from the last sign-off run. `python3 doc/datasheet_tables.py` refills the datasheet's tables from the last sign-off run and the last grid run. CI runs `.ci/run`, which installs what it uses and calls `make test`.

The regulator has no logic, so the project has no RTL, no Icarus reset test and no OpenROAD flow.

## Files

| path | contents |
|---|---|
| `ip/` | one subcircuit a block: `gelroot_bias`, `gelroot_ea`, `gelroot_fvf`, `gelroot_replica`, `gelroot_buffer`, `gelroot_pass`, `gelroot_cout`, the regulator as drawn `gelroot_ldo`, and `gelroot_loops` (break pairs as ports, wire loads of the floorplan) for the loop benches; for the second output `gelroot_cout_la` (thin-oxide MOS with 4,200 um^2 of MIM), `gelroot_ldo_la` and `gelroot_loops_la` |
| `model/` | `gelroot_model.py`, the model's equations, `simulate.py`, which assembles and runs the block decks of `model/decks/` on the corner's netlists, `model_bench.py`, the bench `model`, and `grid.toml`, the configuration of `make grid` |
| `benches/` | ngspice decks `dc`, `load_step`, `psr`, `loop_x`, `loop_rep`, `loop_fb`, `startup`, `iq`, the block benches `ea`, `replica`, `g1` and `gelroot_*_block`, and `measure.py`, which checks each operating point and reads the loop gains and the output impedance |
| `layout/` | `gelroot_layout.py`, which draws every block and the regulator with klayout.db and the kit's PCells, its primitives `draw.py`, and `gelroot_png.py` for the picture |
| `signoff/` | `gelroot.toml` (kind models), `gelroot_drawn.toml`, `gelroot_ldo_drawn.toml` and `gelroot_ldo_la_drawn.toml` (kind analog), the locked limits and the open list `pending` |
| `crossings/` | the configuration of the crossings run |
| `tests/` | unit tests of `measure.py` and of the model with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | `datasheet.md` with its table generator `datasheet_tables.py`, the curves under `curves/` with their generator `curves.py`, `design_review.rst`, `loop1_change.rst`, `crossings.rst`, the layout picture and a note for each design failure under `doc/notes/` |

The benches feed VIN from the corner's supply through 0.5 ohm, VREF from 1.00 V through 10 kohm and IBIAS from a 10 uA source with 1 Mohm beside it. Every DC and AC bench voids its figures when ngspice reached an operating point only by its transient fallback, and the AC benches print nothing when VOUT sits more than 100 mV from 1.00 V. The loop and PSR benches reach their operating point by a sweep of the load from zero.

## Model

`model/gelroot_model.py` states the regulator's DC error as the balance of the tri-input amplifier, VOUT = VREF + Vos(VSET) - w delta(X), with one line for each term of the error budget, and composes the supply rejection and output noise from the blocks' AC and `.noise` runs with loop 1 closed inside and loops 2 and 3 around it. The bench `model` simulates the blocks on their extracted netlists at the corner, feeds the results to the model, and runs the extracted regulator's own DC sweep, PSR and noise beside it. Nothing is fitted to the regulator's answer. `doc/notes/model.rst` describes the block runs.

| figure | tt | over the five corners | from |
|---|---|---|---|
| largest difference from the extracted regulator, DC error over 0 to 5 mA | 0.079 mV | 0.022 to 0.173 mV |  model and extracted |
| amplifier offset and finite gain, worst over load | -0.12 mV | -0.96 to +0.18 mV | model |
| replica systematic, at no load | +1.10 mV | -0.16 to +3.80 mV | model |
| FVF load term, worst over load | -1.27 mV | -1.42 to -1.05 mV | model |
| amplifier random offset, 3 sigma | 5.33 mV | 5.32 to 5.35 mV | model |
| replica random, 3 sigma on VOUT | 1.93 mV | 1.88 to 1.96 mV | model |
| PSR worst to 2 GHz at 5 mA | 26.0 dB (26.0) | 22.1 to 26.6 dB (22.3 to 26.6) | model (extracted) |
| output noise 10 Hz to 100 MHz at 5 mA | 96 uV (95) | 80 to 112 uV (80 to 112) | model (extracted) |

Over the datasheet's grid (`make grid`: VIN 1.15, 1.20, 1.26 and 1.32 V, -40, 27, 85 and 125 C, tt, ss and ff, six loads from 0 to 5 mA) all 48 points ran, VOUT stays within 0.9977 to 1.0038 V, and the model and the extracted regulator differ by 0.17 mV at most.

## Planted faults

Three planted faults are checked in every run of `make test`:

- `tests/faults/start_path_gate_on_vin.patch` ties the gate of b1s to VIN and must fail startup_vout.
- `tests/faults/input_array_typo.patch` mistypes one half of the amplifier's input array in the layout and must fail LVS of gelroot_ea.
- `tests/faults/reference_unit_on_wrong_drain.patch` puts the drain of one VREF unit on FB, in the schematic and the layout. The model's amplifier offset moves by 30 to 60 mV, and model_vout must fail.
