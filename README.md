# Gelroot

Gelroot is a capless low-dropout regulator for IHP SG13G2. It takes 1.15 to 1.32 V and gives a 1.00 V rail at up to 5 mA to the transimpedance amplifier of an optical receiver, with 100 pF of MIM capacitance on chip and no trim. A flipped voltage follower (FVF) carries the load, and a tri-input error amplifier sets its gate level by weighing VREF (4 units) against the replica node VREP (1 unit) and VOUT (3 units), so a replica error reaches VOUT divided by four.

## Block diagram

```
 IBIAS -> gelroot_bias -> VBN, VBP, VCP to every sink and source

 VREF  (x4) -+
 VREP  (x1) -+- gelroot_ea -- VSET -+-> gelroot_replica: M7 (W/4), source VREP, drain X
 VFB   (x3) -+    (Cc 8 pF)         +-> gelroot_fvf: M8, source VOUT, drain X
   ^                                          X: sink 100 uA, series R-C to VSS
   |                                          |
   |            gelroot_buffer: b1 (gate X, source VOUT) -> NMOS mirror 1:9 --+
   |                            b1s (gate X, source VIN) -> own mirror -------+-> VG
   |                            d1 diode from VIN at VG                      |
   |                                                                         v
   |                            gelroot_pass: 4 x d1, VIN -> VOUT <----------+
   +------------------------------- VOUT -- gelroot_cout, 100 x 1 pF cap_cmim
```

Loop 1 (VOUT, M8, X, buffer, VG, pass device) is the fast loop, with its dominant pole at VOUT. Loop 2 (VSET, M7, VREP, amplifier) and loop 3 (VSET, M8, VOUT, amplifier) share the pole at VSET and set the DC level.

## Results

Every figure below comes from a simulation of the schematic netlists (no layout exists yet), made by `make signoff`, which runs `signoff run signoff/gelroot.toml` over the five corners of the lock: tt (1.20 V, 27 C), ss_cold (1.15 V, -40 C), ss_hot (1.15 V, 125 C), ff_cold (1.32 V, -40 C) and ff_hot (1.32 V, 125 C). The last run ended in SIGNOFF OPEN, with the rows that still miss listed in `signoff/pending`.

| row | limit | tt | worst over the corners | status |
|---|---|---|---|---|
| regulation_typical | 0.975 to 1.025 V | 1.0020 to 1.0035 V | tt only | met |
| vout_accuracy | 0.975 to 1.025 V | 1.0005 to 1.0049 V (1.15 and 1.32 V) | 0.9999 to 1.0066 V | met |
| vout_mismatch | 0.975 to 1.025 V | 0.9968 to 1.0069 V (30 samples) | tt only | met |
| load_regulation | 12 mV or less | 1.21 to 1.53 mV | 1.87 mV (ss_hot, 1.32 V) | met |
| x_headroom | 0.3 V or more | not run at tt | 0.328 V (ss_cold) | met |
| undershoot | 150 mV or less | 176.5 mV | 348.9 mV (ss_hot) | missed, pending |
| psr | 15 dB or more | 22.1 dB | 16.7 dB (ss_hot) | met |
| psr_10ghz (stretch) | 10 dB or more | 44.3 dB, with no wiring inductance | tt only | met |
| pm_loop_x | 45 deg or more | 44.2 deg (0 mA), 39.8 deg (5 mA) | 32.4 deg (ff_cold, 5 mA); no figure at ff_hot, 0 mA | missed, pending |
| pm_loop_rep | 45 deg or more | no crossing (180), peak -11.9 dB | no crossing anywhere, peak -7.9 dB (ff_hot, 0 mA) | met |
| pm_loop_fb | 45 deg or more | 103.7 deg (0 mA), 107.4 deg (5 mA) | 51.3 deg (ff_hot, 0 mA); no figure at ss_cold and ss_hot, 5 mA | pending |
| startup_settling | 2 % or less | 0.00 % | 0.00 % | met |
| startup_vout | 0.975 to 1.025 V | 1.0035 V (0 mA), 1.0020 V (5 mA) | 1.0004 to 1.0066 V | met |
| quiescent_current | 200 uA or less | 198.6 uA | tt only | met |
| model_agreement | 3 mV or less | no model yet | | pending |

Loop 2 never crosses unity, since its gain is 1/3 at DC with the other loops closed, so its bench prints 180 degrees with the peak gain beside it. Loop 1 opened at X leaves the path through b1's source closed, which puts right-half-plane poles in the opened circuit. Its margin is read as the angle between T and -1 at the last crossing, and only after a kick of the closed loop has died away (`doc/notes/loop_x.rst`). The PSR at 10 GHz leaves out the inductance of the wiring and is optimistic.

On 8 cores a full `signoff run` takes about 30 s, and `.ci/run` took 34 s in all on a clean clone of this version, unit tests included.

## Ports

| port | direction | range | notes |
|---|---|---|---|
| VIN | supply | 1.15 to 1.32 V | every block runs from VIN |
| VOUT | output | 1.00 V, 0 to 5 mA | 100 pF on chip |
| VREF | input | 1.00 V | gate load only, with 2 pF on chip |
| IBIAS | input | 10 uA into the pin | from a source of 1 Mohm or more |
| VSS | ground | 0 V | |

## Set-up and commands

The project needs a machine with ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` and `signoff`, the sign-off tool of the project (`signoff help` describes it). Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off; `SIGNOFF OPEN` means that everything that fails is listed in `signoff/pending`. Both commands below install the Python packages of `requirements.txt` (numpy and pytest) first.

```
make signoff     # the main job: signoff run signoff/gelroot.toml
make test        # the unit tests, the open list, then signoff run signoff/gelroot.toml
```

While designing, one bench runs at one corner with `make bench BENCH=dc CORNER=tt`, and the block benches with `make blocks CORNER=tt`. CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Files

| path | contents |
|---|---|
| `ip/` | one subcircuit a block: `gelroot_bias`, `gelroot_ea`, `gelroot_fvf`, `gelroot_replica`, `gelroot_buffer`, `gelroot_pass`, `gelroot_cout`, and the top levels `gelroot_loops` (break pairs as ports) and `gelroot_ldo` |
| `benches/` | ngspice decks `dc`, `load_step`, `psr`, `loop_x`, `loop_rep`, `loop_fb`, `startup`, `iq`, the block benches `ea`, `replica`, `g1`, and `measure.py`, which checks each operating point and reads the loop gains |
| `signoff/` | `gelroot.toml`, the locked `gelroot.limits.toml` and the open list `pending` |
| `tests/` | unit tests of `measure.py`, with their inputs in `tests/cases/` |
| `doc/` | `design_review.rst` and a note for each design failure under `doc/notes/` |

The benches feed VIN from the corner's supply through 0.5 ohm, VREF from 1.00 V through 10 kohm and IBIAS from a 10 uA source with 1 Mohm beside it. Every DC and AC bench voids its figures when ngspice reached an operating point only by its transient fallback, and the AC benches print nothing when VOUT sits more than 100 mV from 1.00 V.

The layout, the Python model and its bench, the planted faults and the datasheet are not built yet, and stand in `signoff/pending`.
