# Gelroot datasheet

Gelroot is a capless low-dropout regulator for IHP SG13G2 that gives a 1.00 V rail at up to 5 mA from a 1.15 to 1.32 V supply, for the transimpedance amplifier of an optical receiver. A flipped voltage follower carries the load, and a tri-input error amplifier sets its gate level by weighing VREF (4 units) against the replica node VREP (1 unit) and VOUT (3 units), so a replica error reaches VOUT divided by four. The output holds about 500 pF on chip (a 100 pF MIM array over 400 pF of thin-oxide MOS capacitance), and the part has no trim.

Every figure names the run that made it and its view. "Extracted" is the whole regulator extracted flat from its layout. "Extracted blocks" is the drawn blocks, each extracted, under the schematic top level `gelroot_loops` with wire loads from the floorplan. "Model" is `model/gelroot_model.py`, whose parameters come from block simulations on the extracted blocks at the same corner.

## Ports

| port | direction | range | notes |
|---|---|---|---|
| VIN | supply | 1.15 to 1.32 V | every block runs from VIN |
| VOUT | output | 1.00 V, 0 to 5 mA | about 500 pF on chip, no external capacitor |
| VREF | input | 1.00 V | gate load only, with 2 pF on chip |
| IBIAS | input | 10 uA into the pin | from a source of 1 Mohm or more |
| VSS | ground | 0 V | |

## Operating conditions

| condition | range |
|---|---|
| supply VIN | 1.15 to 1.32 V |
| load | 0 to 5 mA |
| junction temperature | -40 to 125 C |
| reference VREF | 1.00 V through 10 kohm in the benches |
| bias IBIAS | 10 uA with 1 Mohm beside it in the benches |

The five corners are tt (1.20 V, 27 C), ss_cold (1.15 V, -40 C), ss_hot (1.15 V, 125 C), ff_cold (1.32 V, -40 C) and ff_hot (1.32 V, 125 C), with wcs passives at ss and bcs at ff. The DC rows also run at 1.15 and 1.32 V at every corner.

## Electrical characteristics

From `signoff run signoff/gelroot.toml` (the run of `make signoff` whose SIGNOFF line the README records), extracted, except the loop margins, which are extracted blocks. Typ is the tt corner. Each end names its corner, with the supply or load where the row runs at several.

<!-- BEGIN characteristics -->
| parameter | conditions | min | typ | max | unit |
|---|---|---|---|---|---|
| VOUT | 0 to 5 mA, VIN 1.15 to 1.32 V | 0.99772 (ff_hot vdd=1.32) | 0.9984 to 1.0024 | 1.0037 (ss_hot vdd=1.15) | V |
| VOUT, 30 mismatch samples | tt, 0 to 5 mA, VIN 1.15 and 1.32 V | 0.99492 (tt vdd=1.32 sample 22) | 0.99492 to 1.0052 | 1.0052 (tt vdd=1.15 sample 25) | V |
| load regulation | 50 uA to 5 mA | 0.773 (ff_hot vdd=1.15) | 0.975 to 1.17 | 1.43 (ss_hot vdd=1.32) | mV |
| X at 5 mA | ss_cold, 1.15 V | 0.326 (ss_cold) | not run at tt | 0.326 (ss_cold) | V |
| undershoot | 50 uA to 5 mA in 1 ns | 41.2 (ss_cold) | 53.8 | 85.3 (ff_hot) | mV |
| overshoot | 5 mA to 50 uA in 1 ns | 30.3 (ss_cold) | 37.2 | 54.4 (ff_hot) | mV |
| PSR, worst from DC to 2 GHz | 5 mA | 22.3 (ss_hot) | 26 | 26.6 (ff_hot) | dB |
| PSR at 10 GHz (no wiring inductance) | 5 mA | 57 (tt) | 57 | 57 (tt) | dB |
| phase margin, loop 1 (X) | 0 mA | 49.7 (ff_hot iload=0) | 58.7 | 65.2 (ss_cold iload=0) | deg |
| phase margin, loop 1 (X) | 5 mA | 61.2 (ff_cold iload=0.005) | 63.8 | 68.7 (ss_hot iload=0.005) | deg |
| phase margin, loop 3 (VOUT sense) | 0 mA | 92.9 (ff_hot iload=0) | 103 | 105 (ff_cold iload=0) | deg |
| phase margin, loop 3 (VOUT sense) | 5 mA | 103 (ss_hot iload=0.005) | 107 | 109 (ff_cold iload=0.005) | deg |
| loop 2 (VREP) peak gain, no unity crossing | 0 and 5 mA | -12.7 (ss_hot iload=0) | -10.8 to -10.4 | -9.37 (ff_cold iload=0.005) | dB |
| start-up, error 20 us after the ramp | 0 and 5 mA | 0 (tt iload=0) | 0 | 0 (tt iload=0) | % |
| start-up, final VOUT | 0 and 5 mA | 0.99772 (ff_hot iload=0.005) | 0.99979 to 1.001 | 1.0037 (ss_hot iload=0) | V |
| quiescent current | tt, 1.20 V, 27 C, no load | 191.8 (tt) | 191.8 | 191.8 (tt) | uA |
<!-- END characteristics -->

Loop 2 (VREP) has no unity crossing at any corner or load, since its gain is 1/3 at DC with the other two loops closed. The PSR at 10 GHz leaves out the inductance of the wiring, which the extraction does not give, and is optimistic. The start-up peak is read over the ramp and the 38 us after it, the brown-out peak over the 10 us after VIN falls to 0.9 V (`benches/startup.sp`). A wind-up clamp in the FVF block holds both (`doc/windup_change.rst`). The ff crossing at 1.15 V and 125 C with no load gives 53.9 degrees at X (`doc/crossings.rst`, schematic).

## Second output, VOUT2

VOUT2 feeds the limiting amplifier. Its channel, `gelroot_ldo_la`, holds the blocks of VOUT1's with an output capacitor of thin-oxide MOS (about 500 pF, `gelroot_cout_la`) and 4,200 um^2 of MIM, so that two channels fit the kit's recommended MIM for a chip (`doc/notes/mos_output_capacitor.rst`). The figures come from the rows `vout2_*` of the same `signoff run signoff/gelroot.toml`, extracted, and the loop margins extracted blocks, with the same decks run at channel 2.

<!-- BEGIN characteristics_vout2 -->
<!-- END characteristics_vout2 -->

## Error budget by the model

From the model bench (bench `model` of the same run), model with the extracted regulator beside it. The DC terms are the worst over 0 to 5 mA. The random terms are 3 sigma from the kit's Pelgrom coefficients and the operating gm of the matched devices at 5 mA.

<!-- BEGIN model -->
| figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| model against transistors, DC error over load | mV | 0.079 | 0.121 | 0.173 | 0.040 | 0.022 |
| ea systematic offset and finite gain, worst over load | mV | -0.12 | +0.18 | -0.11 | -0.15 | -0.96 |
| replica systematic, delta/4 at no load | mV | +1.10 | +1.37 | +3.80 | -0.16 | -0.01 |
| FVF load term, worst over load | mV | -1.27 | -1.22 | -1.42 | -1.05 | -1.33 |
| leakage term, worst over load | mV | -0.009 | -0.001 | -0.005 | -0.013 | -0.058 |
| ea random offset, 3 sigma | mV | 5.33 | 5.32 | 5.35 | 5.32 | 5.33 |
| replica random, 3 sigma on VOUT | mV | 1.93 | 1.94 | 1.88 | 1.96 | 1.90 |
| weight of VREP in the amplifier |  | 0.2601 | 0.2622 | 0.2576 | 0.2622 | 0.2577 |
| A_x at 50 uA |  | 11.9 | 12.9 | 11.5 | 11.8 | 2.7 |
| A_x at 5 mA |  | 13.1 | 13.0 | 13.2 | 12.9 | 12.5 |
| Cout leakage at 1.00 V | uA | 4.8 | 0.7 | 2.4 | 10.3 | 35.5 |
| PSR worst to 2 GHz at 5 mA, model | dB | 26.0 | 24.4 | 22.1 | 26.3 | 26.6 |
| PSR worst to 2 GHz at 5 mA, transistors | dB | 26.0 | 24.5 | 22.3 | 26.3 | 26.6 |
| PSR worst to 2 GHz at 5 mA, loop 1 alone | dB | 26.0 | 24.4 | 22.2 | 26.3 | 26.7 |
| output noise at 1 MHz, 5 mA, model | nV/rtHz | 23.5 | 20.0 | 25.4 | 21.4 | 27.7 |
| output noise at 1 MHz, 5 mA, transistors | nV/rtHz | 23.5 | 20.0 | 25.5 | 21.4 | 27.8 |
| output noise 10 Hz to 100 MHz, 5 mA, model | uV rms | 96 | 80 | 105 | 86 | 112 |
| output noise 10 Hz to 100 MHz, 5 mA, transistors | uV rms | 95 | 80 | 104 | 86 | 112 |
<!-- END model -->

The largest term is the amplifier's random offset. With the replica's, it gives 5.7 mV at 3 sigma, and the 30 mismatch samples of the extracted regulator at tt spread VOUT from -5.1 to +5.2 mV. The replica's systematic term follows VIN, which moves the drain-source voltage of the replica's current source. The Cout leakage is the gate current of the MOS capacitor and rises to about 35 uA at ff_hot. The model's supply rejection and noise include the coupling capacitance of the top level's wiring, read from the extracted regulator (`doc/notes/model.rst`).

## VOUT over supply, temperature and load

From `make grid` (run of 2026-12-23), which runs the model bench at each supply and temperature of the grid at the typical, slow and fast process, model with the extracted regulator beside it. Wcs passives go with ss and bcs with ff.

Typical process, VOUT - 1.00 V in mV, model (extracted):

<!-- BEGIN grid_typical -->
| VIN (V) | T (C) | 0 mA | 0.05 mA | 0.5 mA | 1 mA | 2 mA | 5 mA |
|---|---|---|---|---|---|---|---|
| 1.15 | -40 | +1.71 (+1.63) | +1.65 (+1.57) | +1.35 (+1.31) | +1.19 (+1.17) | +0.97 (+0.98) | +0.55 (+0.65) |
| 1.15 | 27 | +2.46 (+2.36) | +2.39 (+2.29) | +2.07 (+2.01) | +1.88 (+1.85) | +1.65 (+1.66) | +1.19 (+1.32) |
| 1.15 | 85 | +3.11 (+2.99) | +3.04 (+2.92) | +2.70 (+2.62) | +2.50 (+2.46) | +2.25 (+2.25) | +1.78 (+1.91) |
| 1.15 | 125 | +3.45 (+3.31) | +3.39 (+3.26) | +3.05 (+2.96) | +2.85 (+2.79) | +2.59 (+2.58) | +2.11 (+2.23) |
| 1.20 | -40 | +0.69 (+0.66) | +0.62 (+0.60) | +0.32 (+0.32) | +0.15 (+0.16) | -0.06 (-0.04) | -0.49 (-0.42) |
| 1.20 | 27 | +1.01 (+0.97) | +0.93 (+0.90) | +0.60 (+0.59) | +0.41 (+0.42) | +0.17 (+0.19) | -0.29 (-0.21) |
| 1.20 | 85 | +1.31 (+1.27) | +1.23 (+1.19) | +0.88 (+0.86) | +0.68 (+0.68) | +0.42 (+0.45) | -0.05 (+0.04) |
| 1.20 | 125 | +1.46 (+1.41) | +1.39 (+1.34) | +1.03 (+1.00) | +0.82 (+0.81) | +0.55 (+0.57) | +0.07 (+0.16) |
| 1.26 | -40 | +0.06 (+0.06) | -0.01 (-0.00) | -0.30 (-0.28) | -0.46 (-0.44) | -0.68 (-0.65) | -1.09 (-1.05) |
| 1.26 | 27 | +0.14 (+0.13) | +0.07 (+0.06) | -0.27 (-0.26) | -0.46 (-0.44) | -0.70 (-0.68) | -1.15 (-1.11) |
| 1.26 | 85 | +0.17 (+0.16) | +0.09 (+0.08) | -0.27 (-0.27) | -0.48 (-0.47) | -0.74 (-0.72) | -1.22 (-1.17) |
| 1.26 | 125 | +0.12 (+0.11) | +0.04 (+0.02) | -0.34 (-0.34) | -0.55 (-0.55) | -0.83 (-0.81) | -1.32 (-1.27) |
| 1.32 | -40 | -0.36 (-0.35) | -0.42 (-0.41) | -0.70 (-0.68) | -0.87 (-0.84) | -1.08 (-1.05) | -1.48 (-1.44) |
| 1.32 | 27 | -0.36 (-0.35) | -0.43 (-0.42) | -0.75 (-0.74) | -0.94 (-0.92) | -1.18 (-1.16) | -1.63 (-1.60) |
| 1.32 | 85 | -0.44 (-0.43) | -0.52 (-0.51) | -0.87 (-0.86) | -1.07 (-1.06) | -1.34 (-1.32) | -1.81 (-1.78) |
| 1.32 | 125 | -0.57 (-0.57) | -0.66 (-0.66) | -1.04 (-1.03) | -1.25 (-1.24) | -1.53 (-1.51) | -2.02 (-1.99) |
<!-- END grid_typical -->

Every process, the range of VOUT - 1.00 V over the six loads from the model in mV, with the largest difference from the extracted regulator in brackets:

<!-- BEGIN grid_summary -->
| process | T (C) | 1.15 V | 1.20 V | 1.26 V | 1.32 V |
|---|---|---|---|---|---|
| tt | -40 | +0.5 to +1.7 (0.10) | -0.5 to +0.7 (0.06) | -1.1 to +0.1 (0.05) | -1.5 to -0.4 (0.04) |
| tt | 27 | +1.2 to +2.5 (0.12) | -0.3 to +1.0 (0.08) | -1.2 to +0.1 (0.05) | -1.6 to -0.4 (0.03) |
| tt | 85 | +1.8 to +3.1 (0.13) | -0.1 to +1.3 (0.09) | -1.2 to +0.2 (0.05) | -1.8 to -0.4 (0.03) |
| tt | 125 | +2.1 to +3.5 (0.14) | +0.1 to +1.5 (0.10) | -1.3 to +0.1 (0.05) | -2.0 to -0.6 (0.03) |
| ss | -40 | +0.3 to +1.5 (0.12) | -0.7 to +0.6 (0.07) | -1.3 to -0.1 (0.05) | -1.7 to -0.5 (0.04) |
| ss | 27 | +1.0 to +2.4 (0.15) | -0.4 to +1.0 (0.09) | -1.3 to +0.1 (0.05) | -1.8 to -0.4 (0.03) |
| ss | 85 | +1.8 to +3.2 (0.17) | -0.1 to +1.4 (0.11) | -1.3 to +0.2 (0.05) | -1.9 to -0.4 (0.03) |
| ss | 125 | +2.3 to +3.8 (0.17) | +0.2 to +1.7 (0.12) | -1.2 to +0.3 (0.06) | -1.9 to -0.4 (0.02) |
| ff | -40 | +0.7 to +1.8 (0.11) | -0.4 to +0.7 (0.06) | -1.0 to +0.1 (0.04) | -1.4 to -0.3 (0.04) |
| ff | 27 | +1.2 to +2.4 (0.13) | -0.3 to +0.9 (0.07) | -1.1 to +0.1 (0.04) | -1.6 to -0.4 (0.03) |
| ff | 85 | +1.6 to +2.8 (0.15) | -0.2 to +1.0 (0.07) | -1.3 to -0.1 (0.04) | -1.9 to -0.6 (0.03) |
| ff | 125 | +1.7 to +2.6 (0.15) | -0.3 to +0.8 (0.07) | -1.6 to -0.4 (0.04) | -2.3 to -0.9 (0.02) |
<!-- END grid_summary -->

All 48 points ran, and every one meets the specification's window on both views: VOUT spans 0.9977 to 1.0038 V from the model and 0.9977 to 1.0037 V from the transistors over the grid, and the largest difference between the two is 0.17 mV (ss, 1.15 V, 125 C). VOUT falls by about 17 mV per volt of VIN (2.8 mV from 1.15 to 1.32 V at tt, 27 C, no load). Of that, 2.8 mV is the replica's systematic term, because the replica's current source has VIN - VOUT across it, and the amplifier's offset moves by 0.02 mV.

## Curves

Made by `doc/curves.py` (`make curves`) from the run folders of the signoff run above. The bench curves are extracted, the loop curves extracted blocks, the model curves model and extracted.

| | |
|---|---|
| ![VOUT against load](curves/dc_vout.png) | ![model beside the transistors](curves/model_dc.png) |
| ![PSR](curves/psr.png) | ![output noise](curves/model_noise.png) |
| ![loop 1](curves/loop_x.png) | ![loop 2](curves/loop_rep.png) |
| ![loop 3](curves/loop_fb.png) | ![output impedance](curves/zout.png) |
| ![load step](curves/load_step.png) | ![start-up](curves/startup.png) |

![layout](gelroot_ldo.png)

The layout is 274.76 by 473.70 um (130,154 um^2). The picture is made by `make png` from the GDS that `make layout` writes.

## Open items

- A brown-out deeper than 0.9 V (0.85 V at ss_cold with 5 mA) still overshoots, to 1.096 V, because the wind-up clamp needs VOUT above about 0.79 V there (`doc/notes/startup_overshoot.rst`). It stands in `signoff/pending`.
- The PSR at 10 GHz misses the inductance of the wiring.
- The model covers VOUT1's channel only, and the grid tables below the model's were made before the wind-up clamp and the shelf change.
- The noise of the bias block is counted twice by the model, in the amplifier's run and in loop 1's, and the blocks' noise sources are added as uncorrelated.
- The model's random terms come from the kit's Pelgrom coefficients. The bias block's own mismatch and the cascodes' are left out of them.
