# Gelroot

Gelroot is a capless low-dropout regulator for IHP SG13G2. It takes 1.15 to 1.32 V and gives a 1.00 V rail at up to 5 mA to the transimpedance amplifier of an optical receiver, with about 500 pF on chip (a 100 pF cap_cmim array over 400 pF of thin-oxide MOS capacitance) and no trim. A flipped voltage follower (FVF) carries the load, and a tri-input error amplifier sets its gate level by weighing VREF (4 units) against the replica node VREP (1 unit) and VOUT (3 units), so a replica error reaches VOUT divided by four. A second channel of the same design, `gelroot_ldo_la`, gives VOUT2 for the limiting amplifier with an output capacitor of thin-oxide MOS, so that two channels fit the kit's recommended MIM for a chip.

## Block diagram

```
 IBIAS -> gelroot_bias -> VBN, VBP, VCP to every sink and source

 VREF  (x4) -+
 VREP  (x1) -+- gelroot_ea -- VSET -+-> gelroot_replica: M7 (W/4), source VREP, drain X
 VFB   (x3) -+    (Cc 24 pF)        +-> gelroot_fvf: M8, source VOUT, drain X
   ^      ^                                   X: sink 106 uA, 8.7 kohm + 19.2 pF to VOUT
   |      +-- wind-up clamp (MI from VOUT, gate X) pulls VSET down while X has collapsed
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

The tables below are written by `doc/readme_tables.py` from the last `make signoff` (`signoff run` on each configuration in `signoff/`) over the five corners of the lock: tt (1.20 V, 27 C), ss_cold (1.15 V, -40 C), ss_hot (1.15 V, 125 C), ff_cold (1.32 V, -40 C) and ff_hot (1.32 V, 125 C). Rows that name gelroot_ldo or gelroot_ldo_la are simulated on that regulator extracted flat from its layout ("extracted"). The loop rows are simulated on the extracted blocks under the schematic top level `gelroot_loops` or `gelroot_loops_la`, whose wire loads come from the floorplan ("extracted blocks"). Rows `vout2_*` hold VOUT2's channel to the same limits, with the same decks run at channel 2. The margin is the distance from the worst figure to the nearer limit, in the row's unit.

<!-- BEGIN results -->
<!-- END results -->

`loop_x` also prints the margin implied by the peak of the closed-loop output impedance over the line of Cout (`zout_pm_deg`), and the shelf's corner beside the crossover (`doc/notes/loop_x.rst`). Loop 2 never crosses unity, since its gain is 1/3 at DC with the other loops closed, so its bench prints 180 degrees with the peak gain beside it, and `loop_rep_peak` holds that peak. The PSR at 10 GHz leaves out the inductance of the wiring, which the extraction does not give, and is optimistic.

Each drawn block also has a row of its own, judged on its extracted netlist at the five corners, in `signoff/gelroot_drawn.toml`, `signoff/gelroot_ldo_drawn.toml` and `signoff/gelroot_ldo_la_drawn.toml`:

<!-- BEGIN blocks -->
<!-- END blocks -->

Every block has zero errors in the kit's KLayout deck and matches its schematic through Magic and netgen. The crossings of the ranges that the five corners leave out were run once outside CI (`make crossings`, schematic, `doc/crossings.rst`). The ff crossing at 1.15 V and 125 C with no load, a case that `vout_accuracy` also runs at ff_hot, now gives 53.9 degrees at X.

The project's own open list, `signoff/pending`, is printed by CI. It holds what is not built or not met yet, each with its reason and best figure.

CI_TIME_LINE

## Layout

![gelroot_ldo](doc/gelroot_ldo.png)

The output capacitor fills the lower half, with the MOS capacitor under its MIM plates and the sense wire leaving its centre. The pass device and the buffer sit on its upper edge, with d1 in the fifth slot of the pass array. The FVF with its shelf capacitors and wind-up clamp is on the left, the replica beside M8, the bias in the middle column and the amplifier with its Cc array on the right. `make png` redraws the pictures from the GDS that `make layout` writes (`layout/gelroot_png.py`).

The second output's regulator, `gelroot_ldo_la` (`doc/gelroot_ldo_la.png`), is drawn by the same code with `gelroot_cout_la` in place of the capacitor, and everything above the capacitor is placed as in gelroot_ldo. The capacitor is three rows of 93 thin-oxide fingers of 72 um by 2 um, each gated from both ends, under four cmim cells. Its capacitance, gate current and admittance to 10 GHz are in `doc/notes/mos_output_capacitor.rst`.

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
| `ip/` | one subcircuit a block: `gelroot_bias`, `gelroot_ea`, `gelroot_fvf` (with the wind-up clamp), `gelroot_replica`, `gelroot_buffer`, `gelroot_pass`, `gelroot_cout`, the regulator as drawn `gelroot_ldo`, and `gelroot_loops` (break pairs as ports, wire loads of the floorplan) for the loop benches; for the second output `gelroot_cout_la` (thin-oxide MOS with 4,200 um^2 of MIM), `gelroot_ldo_la` and `gelroot_loops_la` |
| `model/` | `gelroot_model.py`, the model's equations, `simulate.py`, which assembles and runs the block decks of `model/decks/` on the corner's netlists, `model_bench.py`, the bench `model`, and `grid.toml`, the configuration of `make grid` |
| `benches/` | ngspice decks `dc`, `load_step`, `psr`, `loop_x`, `loop_rep`, `loop_fb`, `startup` (with a brown-out), `iq`, each for either channel by its parameter `channel`, the block benches `ea`, `replica`, `g1` and `gelroot_*_block`, and `measure.py`, which checks each operating point and reads the loop gains and the output impedance |
| `layout/` | `gelroot_layout.py`, which draws every block and both regulators with klayout.db and the kit's PCells, its primitives `draw.py`, and `gelroot_png.py` for the pictures |
| `signoff/` | `gelroot.toml` (kind models), `gelroot_drawn.toml`, `gelroot_ldo_drawn.toml` and `gelroot_ldo_la_drawn.toml` (kind analog), the locked limits and the open list `pending` |
| `crossings/` | the configuration of the crossings run |
| `tests/` | unit tests of `measure.py`, of the README's table generator and of the model with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | `datasheet.md` with its table generator `datasheet_tables.py`, `readme_tables.py`, which writes the README's tables, the curves under `curves/` with their generator `curves.py`, `design_review.rst`, `loop1_change.rst`, `windup_change.rst`, `crossings.rst`, the layout pictures and a note for each design failure under `doc/notes/` |

The benches feed VIN from the corner's supply through 0.5 ohm, VREF from 1.00 V through 10 kohm and IBIAS from a 10 uA source with 1 Mohm beside it. Every DC and AC bench voids its figures when ngspice reached an operating point only by its transient fallback, and the AC benches print nothing when VOUT sits more than 100 mV from 1.00 V. The loop and PSR benches reach their operating point by a sweep of the load from zero.

## Model

`model/gelroot_model.py` states the regulator's DC error as the balance of the tri-input amplifier, VOUT = VREF + Vos(VSET) - w delta(X), with one line for each term of the error budget, and composes the supply rejection and output noise from the blocks' AC and `.noise` runs with loop 1 closed inside and loops 2 and 3 around it. The bench `model` simulates the blocks on their extracted netlists at the corner, feeds the results to the model, and runs the extracted regulator's own DC sweep, PSR and noise beside it. Nothing is fitted to the regulator's answer. `doc/notes/model.rst` describes the block runs.

From the bench `model` of the same run, at each corner. The DC terms are the worst over 0 to 5 mA.

<!-- BEGIN model -->
<!-- END model -->

The datasheet's grid (`make grid`: VIN 1.15, 1.20, 1.26 and 1.32 V, -40, 27, 85 and 125 C, tt, ss and ff, six loads from 0 to 5 mA) was last run before the wind-up clamp and the shelf change, when all 48 points ran, VOUT stayed within 0.9977 to 1.0038 V and the model and the extracted regulator differed by 0.17 mV at most. It has not been run again since. The model covers VOUT1's channel only.

## Planted faults

Four planted faults are checked in every run of `make test`:

- `tests/faults/start_path_gate_on_vin.patch` ties the gate of b1s to VIN and must fail startup_vout.
- `tests/faults/input_array_typo.patch` mistypes one half of the amplifier's input array in the layout and must fail LVS of gelroot_ea.
- `tests/faults/reference_unit_on_wrong_drain.patch` puts the drain of one VREF unit on FB, in the schematic and the layout. The model's amplifier offset moves by 30 to 60 mV, and model_vout must fail.
- `tests/faults/windup_clamp_gate_on_vss.patch` ties the gate of the wind-up clamp's pull-down to VSS, in the schematic and the layout, and must fail startup_peak.
