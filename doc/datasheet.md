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
| VOUT | 0 to 5 mA, VIN 1.15 to 1.32 V | 0.99477 (ff_hot vdd=1.15) | 0.99937 to 1.0008 | 1.0011 (ff_cold vdd=1.15) | V |
| VOUT, 30 mismatch samples | tt, 0 to 5 mA, VIN 1.15 and 1.32 V | 0.99451 (tt vdd=1.32 sample 5) | 0.99451 to 1.0047 | 1.0047 (tt vdd=1.15 sample 25) | V |
| load regulation | 50 uA to 5 mA | 0.937 (ff_cold vdd=1.32) | 1.18 to 1.36 | 3.71 (ff_hot vdd=1.15) | mV |
| X at 5 mA | ss_cold, 1.15 V | 0.325 (ss_cold) | not run at tt | 0.325 (ss_cold) | V |
| undershoot | 50 uA to 5 mA in 1 ns | 31.9 (ff_cold) | 40.5 | 62.5 (ff_hot) | mV |
| overshoot | 5 mA to 50 uA in 1 ns | 25.2 (ff_cold) | 31.3 | 45.6 (ff_hot) | mV |
| PSR, worst from DC to 2 GHz | 5 mA | 24.2 (ss_hot) | 29.7 | 33.3 (ff_cold) | dB |
| PSR at 10 GHz (no wiring inductance) | 5 mA | 56.9 (tt) | 56.9 | 56.9 (tt) | dB |
| phase margin, loop 1 (X) | 0 mA | 55.3 (ff_hot iload=0) | 62.5 | 68 (ss_cold iload=0) | deg |
| phase margin, loop 1 (X) | 5 mA | 57.7 (ff_cold iload=0.005) | 60.3 | 64.9 (ss_hot iload=0.005) | deg |
| loop 1 no-load crossover over the shelf's corner | 0 mA | 2.2 (ff_hot iload=0) | 7.2 | 9.69 (ss_cold iload=0) |  |
| phase margin, loop 3 (VOUT sense) | 0 mA | 98.9 (ff_hot iload=0) | 105 | 105 (ss_hot iload=0) | deg |
| phase margin, loop 3 (VOUT sense) | 5 mA | 108 (ff_cold iload=0.005) | 109 | 109 (ff_hot iload=0.005) | deg |
| loop 2 (VREP) peak gain, no unity crossing | 0 and 5 mA | -10.2 (ff_cold iload=0) | -10.1 to -9.61 | -9.43 (ss_cold iload=0.005) | dB |
| start-up, error 20 us after the ramp | 0 and 5 mA | 0 (tt iload=0) | 0 | 0 (tt iload=0) | % |
| start-up, final VOUT | 0 and 5 mA | 0.99564 (ff_hot iload=0.005) | 0.99939 to 1.0007 | 1.0009 (ff_cold iload=0) | V |
| start-up, peak VOUT | 10 us ramp, 0 and 5 mA | 0.9961 (ff_hot iload=0.005) | 1 to 1.015 | 1.015 (tt iload=0) | V |
| brown-out, peak VOUT | VIN to 0.9 V for 1 us, 5 mA | 0.9956 (ff_hot iload=0.005) | 0.9994 | 0.9999 (ff_cold iload=0.005) | V |
| quiescent current | tt, 1.20 V, 27 C, no load | 194.9 (tt) | 194.9 | 194.9 (tt) | uA |
<!-- END characteristics -->

Loop 2 (VREP) has no unity crossing at any corner or load, since its gain is 1/3 at DC with the other two loops closed. The PSR at 10 GHz leaves out the inductance of the wiring, which the extraction does not give, and is optimistic. The start-up peak is read over the ramp and the 40 us after it (`benches/startup.sp`), the brown-out peak over the 8 us after VIN starts to fall (`benches/brownout.sp`). The wind-up clamp, `gelroot_clamp`, stops the amplifier from charging VSET while X has collapsed (`doc/clamp_enable_change.rst`). The ff crossing at 1.15 V and 125 C with no load gives 53.9 degrees at X (`doc/crossings.rst`, schematic, before the clamp and the cascoded sink).

## Second output, VOUT2

VOUT2 feeds the limiting amplifier. Its channel, `gelroot_ldo_la`, holds the blocks of VOUT1's with an output capacitor of thin-oxide MOS (about 500 pF, `gelroot_cout_la`) and 4,200 um^2 of MIM, so that two channels fit the kit's recommended MIM for a chip (`doc/notes/mos_output_capacitor.rst`). The figures come from the rows `vout2_*` of the same `signoff run signoff/gelroot.toml`, extracted, and the loop margins extracted blocks, with the same decks run at channel 2.

<!-- BEGIN characteristics_vout2 -->
| parameter | conditions | min | typ | max | unit |
|---|---|---|---|---|---|
| VOUT | 0 to 5 mA, VIN 1.15 to 1.32 V | 0.99476 (ff_hot channel=2 vdd=1.15) | 0.99937 to 1.0008 | 1.0011 (ff_cold channel=2 vdd=1.15) | V |
| VOUT, 30 mismatch samples | tt, 0 to 5 mA, VIN 1.15 and 1.32 V | 0.99587 (tt channel=2 vdd=1.32 sample 15) | 0.99587 to 1.0044 | 1.0044 (tt channel=2 vdd=1.15 sample 20) | V |
| load regulation | 50 uA to 5 mA | 0.935 (ff_cold channel=2 vdd=1.32) | 1.17 to 1.35 | 3.71 (ff_hot channel=2 vdd=1.15) | mV |
| X at 5 mA | ss_cold, 1.15 V | 0.325 (ss_cold channel=2) | not run at tt | 0.325 (ss_cold channel=2) | V |
| undershoot | 50 uA to 5 mA in 1 ns | 31.6 (ff_cold channel=2) | 40.4 | 61.1 (ff_hot channel=2) | mV |
| overshoot | 5 mA to 50 uA in 1 ns | 25.1 (ff_cold) | 31.2 | 44.8 (ff_hot) | mV |
| PSR, worst from DC to 2 GHz | 5 mA | 24.2 (ss_hot channel=2) | 29.7 | 33.4 (ff_cold channel=2) | dB |
| PSR at 10 GHz (no wiring inductance) | 5 mA | 57 (tt channel=2) | 57 | 57 (tt channel=2) | dB |
| phase margin, loop 1 (X) | 0 mA | 56.6 (ff_hot channel=2 iload=0) | 62.7 | 68 (ss_cold channel=2 iload=0) | deg |
| phase margin, loop 1 (X) | 5 mA | 58.4 (ff_cold channel=2 iload=0.005) | 60.6 | 64.6 (ss_hot channel=2 iload=0.005) | deg |
| loop 1 no-load crossover over the shelf's corner | 0 mA | 2.39 (ff_hot channel=2 iload=0) | 7.19 | 9.8 (ss_cold channel=2 iload=0) |  |
| phase margin, loop 3 (VOUT sense) | 0 mA | 100 (ff_hot channel=2 iload=0) | 105 | 106 (ss_hot channel=2 iload=0) | deg |
| phase margin, loop 3 (VOUT sense) | 5 mA | 108 (ff_cold channel=2 iload=0.005) | 109 | 109 (ff_hot channel=2 iload=0.005) | deg |
| loop 2 (VREP) peak gain, no unity crossing | 0 and 5 mA | -10.2 (ff_cold channel=2 iload=0) | -10.1 to -9.61 | -9.43 (ss_cold channel=2 iload=0.005) | dB |
| start-up, error 20 us after the ramp | 0 and 5 mA | 0 (tt channel=2 iload=0) | 0 | 0 (tt channel=2 iload=0) | % |
| start-up, final VOUT | 0 and 5 mA | 0.99563 (ff_hot channel=2 iload=0.005) | 0.99939 to 1.0007 | 1.0009 (ff_cold channel=2 iload=0) | V |
| start-up, peak VOUT | 10 us ramp, 0 and 5 mA | 0.9961 (ff_hot channel=2 iload=0.005) | 1 to 1.015 | 1.015 (tt channel=2 iload=0) | V |
| brown-out, peak VOUT | VIN to 0.9 V for 1 us, 5 mA | 0.9956 (ff_hot channel=2 iload=0.005) | 0.9994 | 0.9999 (ff_cold channel=2 iload=0.005) | V |
| quiescent current | tt, 1.20 V, 27 C, no load | 197.1 (tt channel=2) | 197.1 | 197.1 (tt channel=2) | uA |
<!-- END characteristics_vout2 -->

## Dual IP

`gelroot_dual` is the IP that the receiver places: VOUT1 (`gelroot_ldo`) for the transimpedance amplifier and VOUT2 (`gelroot_ldo_la`) for the limiting amplifier. The channels share VIN, VSS and the VREF pin and no loop node. Each channel has its own bias block and IBIAS pin, and each amplifier takes VREF through its own 50 kohm rhigh resistor into its 2 pF MIM capacitor.

| port | direction | range | notes |
|---|---|---|---|
| VIN | supply | 1.15 to 1.32 V | one strap for each pass device, joined at the pin |
| VOUT1 | output | 1.00 V, 0 to 5 mA | about 500 pF on chip (MIM over thin-oxide MOS) |
| VOUT2 | output | 1.00 V, 0 to 5 mA | about 510 pF on chip (thin-oxide MOS with 4,200 um^2 of MIM) |
| VREF | input | 1.00 V | two gate loads, each behind 50 kohm and 2 pF |
| IBIAS1, IBIAS2 | input | 10 uA into each pin | from a source of 1 Mohm or more |
| EN1, EN2 | input | VSS or VIN | high turns the channel on; no static current either way |
| VSS | ground | 0 V | |

With EN low a channel opens its start path at b1s's source, holds the start and main mirror inputs at VSS, pulls VG to VIN, VOUT and VSET to VSS, and turns its bias off (VBN to VSS, which also takes IBIAS if it stays on). Nothing pulls X. When EN rises, VOUT comes up from below: loop 1 first catches it at VSET plus M8's source-gate voltage, and the amplifier then raises VSET at its slew rate.

From the same `signoff run signoff/gelroot.toml`, the dual IP extracted flat for its own rows and each channel extracted for the enable rows. Typ is the tt corner.

<!-- BEGIN dual -->
<!-- END dual -->

VOUT's peak after a brown-out from the regulated point (VIN to the depth in 100 ns, held 1 us, back in 100 ns), worst over 0 and 5 mA and both channels, in V:

<!-- BEGIN brownout -->
<!-- END brownout -->

The off current at the hot corners is the pass devices' leakage. The MIM area is read from the GDS by `benches/mim_area.py`.

## Error budget by the model

From the model bench (bench `model` of the same run), model with the extracted regulator beside it. The DC terms are the worst over 0 to 5 mA. The random terms are 3 sigma from the kit's Pelgrom coefficients and the operating gm of the matched devices at 5 mA.

<!-- BEGIN model -->
| figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| model against transistors, DC error over load | mV | 0.041 | 0.033 | 0.632 | 0.067 | 1.228 |
| ea systematic offset and finite gain, worst over load | mV | -0.13 | +0.18 | -0.33 | -0.15 | -2.50 |
| replica systematic, delta/4 at no load | mV | +0.88 | +0.50 | +0.70 | +1.11 | +0.55 |
| FVF load term, worst over load | mV | -1.36 | -1.37 | -1.70 | -1.04 | -1.19 |
| leakage term, worst over load | mV | -0.008 | -0.001 | -0.005 | -0.011 | -0.028 |
| ea random offset, 3 sigma | mV | 5.33 | 5.32 | 5.35 | 5.32 | 5.29 |
| replica random, 3 sigma on VOUT | mV | 2.27 | 2.28 | 2.18 | 2.36 | 2.23 |
| weight of VREP in the amplifier |  | 0.2601 | 0.2622 | 0.2576 | 0.2622 | 0.2573 |
| A_x at 50 uA |  | 12.0 | 12.8 | 11.5 | 11.9 | 3.5 |
| A_x at 5 mA |  | 12.9 | 12.9 | 12.9 | 12.9 | 12.5 |
| Cout leakage at 1.00 V | uA | 4.8 | 0.7 | 2.4 | 10.3 | 35.5 |
| PSR worst to 2 GHz at 5 mA, model | dB | 29.7 | 27.3 | 24.1 | 33.3 | 31.9 |
| PSR worst to 2 GHz at 5 mA, transistors | dB | 29.7 | 27.2 | 24.2 | 33.3 | 31.9 |
| PSR worst to 2 GHz at 5 mA, loop 1 alone | dB | 29.9 | 27.0 | 24.1 | 33.5 | 32.2 |
| output noise at 1 MHz, 5 mA, model | nV/rtHz | 25.1 | 21.3 | 27.4 | 22.8 | 30.0 |
| output noise at 1 MHz, 5 mA, transistors | nV/rtHz | 25.5 | 21.6 | 27.7 | 23.2 | 30.4 |
| output noise 10 Hz to 100 MHz, 5 mA, model | uV rms | 100 | 85 | 112 | 89 | 118 |
| output noise 10 Hz to 100 MHz, 5 mA, transistors | uV rms | 100 | 85 | 112 | 89 | 118 |
<!-- END model -->

The largest term is the amplifier's random offset. With the replica's, it gives 5.7 mV at 3 sigma, and the 30 mismatch samples of the extracted regulator at tt spread VOUT as the characteristics above give. The replica's systematic term follows VIN, which moves the drain-source voltage of the replica's current source. The Cout leakage is the gate current of the MOS capacitor and rises to about 35 uA at ff_hot. The model's supply rejection and noise include the coupling capacitance of the top level's wiring, read from the extracted regulator (`doc/notes/model.rst`).

## VOUT over supply, temperature and load

From the last `make grid`, run on the design before the wind-up clamp was replaced and the sink at X cascoded (it has not been run again on this design), which runs the model bench at each supply and temperature of the grid at the typical, slow and fast process, model with the extracted regulator beside it. Wcs passives go with ss and bcs with ff.

Typical process, VOUT - 1.00 V in mV, model (extracted):

<!-- BEGIN grid_typical -->
| VIN (V) | T (C) | 0 mA | 0.05 mA | 0.5 mA | 1 mA | 2 mA | 5 mA |
|---|---|---|---|---|---|---|---|
| 1.15 | -40 | +0.96 (+0.91) | +0.89 (+0.84) | +0.58 (+0.55) | +0.39 (+0.38) | +0.14 (+0.14) | -0.35 (-0.33) |
| 1.15 | 27 | +0.89 (+0.84) | +0.81 (+0.77) | +0.46 (+0.44) | +0.25 (+0.24) | -0.03 (-0.03) | -0.57 (-0.58) |
| 1.15 | 85 | +0.60 (+0.56) | +0.52 (+0.48) | +0.14 (+0.11) | -0.09 (-0.12) | -0.39 (-0.46) | -0.97 (-1.31) |
| 1.15 | 125 | -0.06 (-0.10) | -0.14 (-0.19) | -0.55 (-0.61) | -0.79 (-0.89) | -1.11 (-1.35) | -1.71 (-2.95) |
| 1.20 | -40 | +0.87 (+0.82) | +0.81 (+0.77) | +0.51 (+0.49) | +0.33 (+0.32) | +0.10 (+0.09) | -0.36 (-0.34) |
| 1.20 | 27 | +0.78 (+0.74) | +0.71 (+0.67) | +0.37 (+0.35) | +0.17 (+0.16) | -0.10 (-0.10) | -0.60 (-0.61) |
| 1.20 | 85 | +0.45 (+0.41) | +0.37 (+0.34) | +0.01 (-0.02) | -0.22 (-0.25) | -0.50 (-0.56) | -1.04 (-1.30) |
| 1.20 | 125 | -0.27 (-0.30) | -0.35 (-0.38) | -0.74 (-0.78) | -0.97 (-1.06) | -1.28 (-1.48) | -1.83 (-2.78) |
| 1.26 | -40 | +0.81 (+0.76) | +0.75 (+0.71) | +0.47 (+0.44) | +0.29 (+0.28) | +0.07 (+0.07) | -0.37 (-0.35) |
| 1.26 | 27 | +0.71 (+0.67) | +0.64 (+0.61) | +0.32 (+0.30) | +0.13 (+0.12) | -0.13 (-0.13) | -0.61 (-0.62) |
| 1.26 | 85 | +0.35 (+0.32) | +0.28 (+0.25) | -0.07 (-0.09) | -0.28 (-0.30) | -0.56 (-0.60) | -1.07 (-1.28) |
| 1.26 | 125 | -0.40 (-0.43) | -0.48 (-0.50) | -0.85 (-0.88) | -1.07 (-1.14) | -1.36 (-1.53) | -1.88 (-2.65) |
| 1.32 | -40 | +0.76 (+0.72) | +0.70 (+0.67) | +0.43 (+0.41) | +0.27 (+0.26) | +0.05 (+0.05) | -0.37 (-0.36) |
| 1.32 | 27 | +0.63 (+0.60) | +0.57 (+0.54) | +0.27 (+0.26) | +0.08 (+0.08) | -0.17 (-0.17) | -0.63 (-0.63) |
| 1.32 | 85 | +0.23 (+0.21) | +0.17 (+0.15) | -0.16 (-0.17) | -0.36 (-0.38) | -0.63 (-0.67) | -1.12 (-1.29) |
| 1.32 | 125 | -0.54 (-0.55) | -0.61 (-0.63) | -0.96 (-0.99) | -1.17 (-1.23) | -1.45 (-1.60) | -1.96 (-2.61) |
<!-- END grid_typical -->

Every process, the range of VOUT - 1.00 V over the six loads from the model in mV, with the largest difference from the extracted regulator in brackets:

<!-- BEGIN grid_summary -->
| process | T (C) | 1.15 V | 1.20 V | 1.26 V | 1.32 V |
|---|---|---|---|---|---|
| tt | -40 | -0.3 to +1.0 (0.05) | -0.4 to +0.9 (0.05) | -0.4 to +0.8 (0.04) | -0.4 to +0.8 (0.04) |
| tt | 27 | -0.6 to +0.9 (0.05) | -0.6 to +0.8 (0.04) | -0.6 to +0.7 (0.04) | -0.6 to +0.6 (0.03) |
| tt | 85 | -1.0 to +0.6 (0.35) | -1.0 to +0.4 (0.26) | -1.1 to +0.3 (0.21) | -1.1 to +0.2 (0.17) |
| tt | 125 | -1.7 to -0.1 (1.25) | -1.8 to -0.3 (0.94) | -1.9 to -0.4 (0.76) | -2.0 to -0.5 (0.65) |
| ss | -40 | -0.7 to +0.7 (0.03) | -0.7 to +0.6 (0.03) | -0.7 to +0.5 (0.03) | -0.7 to +0.5 (0.03) |
| ss | 27 | -0.9 to +0.7 (0.02) | -0.9 to +0.6 (0.02) | -0.9 to +0.5 (0.02) | -0.9 to +0.4 (0.02) |
| ss | 85 | -1.0 to +0.6 (0.13) | -1.1 to +0.5 (0.10) | -1.2 to +0.4 (0.08) | -1.2 to +0.3 (0.06) |
| ss | 125 | -1.3 to +0.4 (0.63) | -1.5 to +0.2 (0.46) | -1.5 to +0.1 (0.37) | -1.6 to -0.0 (0.31) |
| ff | -40 | -0.0 to +1.2 (0.09) | -0.0 to +1.1 (0.08) | -0.1 to +1.0 (0.07) | -0.1 to +1.0 (0.07) |
| ff | 27 | -0.4 to +1.0 (0.09) | -0.4 to +0.9 (0.07) | -0.4 to +0.8 (0.06) | -0.5 to +0.7 (0.05) |
| ff | 85 | -1.2 to +0.2 (0.78) | -1.3 to +0.1 (0.60) | -1.3 to -0.0 (0.49) | -1.4 to -0.2 (0.41) |
| ff | 125 | -2.9 to -1.5 (2.28) | -3.0 to -1.6 (1.76) | -3.1 to -1.7 (1.44) | -3.1 to -1.9 (1.23) |
<!-- END grid_summary -->

All 48 points ran, and every one meets the specification's window on both views: VOUT spans 0.9969 to 1.0012 V from the model and 0.9948 to 1.0011 V from the transistors over the grid, and the largest difference between the two is 2.28 mV (ff, 1.15 V, 125 C). On that design the model left out the old wind-up clamp's small pull-down on VSET at 5 mA, which was largest hot and fast (review row W4). The clamp now built draws no current from VSET in regulation.

## Curves

Made by `doc/curves.py` (`make curves`) from the run folders of the signoff run above. The bench curves are extracted, the loop curves extracted blocks, the model curves model and extracted.

| | |
|---|---|
| ![VOUT against load](curves/dc_vout.png) | ![model beside the transistors](curves/model_dc.png) |
| ![PSR](curves/psr.png) | ![output noise](curves/model_noise.png) |
| ![loop 1](curves/loop_x.png) | ![loop 2](curves/loop_rep.png) |
| ![loop 3](curves/loop_fb.png) | ![output impedance](curves/zout.png) |
| ![load step](curves/load_step.png) | ![start-up](curves/startup.png) |
| ![cross-regulation](curves/cross.png) | ![enable](curves/enable.png) |
| ![enable after toggles](curves/enable_toggles.png) | |

![layout](gelroot_ldo.png)

![layout of the dual IP](gelroot_dual.png)

The layout is 274.76 by 473.70 um (130,154 um^2). The picture is made by `make png` from the GDS that `make layout` writes.

## Open items

- The PSR at 10 GHz misses the inductance of the wiring.
- The grid of supply, temperature and load above, and the crossings, were last run before the wind-up clamp was replaced and the sink at X cascoded, and have not been run again on this design.
- The noise of the bias block is counted twice by the model, in the amplifier's run and in loop 1's, and the blocks' noise sources are added as uncorrelated.
- The model's random terms come from the kit's Pelgrom coefficients. The bias block's own mismatch and the cascodes' are left out of them.
- The VIN straps of the dual IP are extracted as capacitance only, so their resistance is not in the cross-regulation figures.
