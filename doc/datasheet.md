# Gelroot datasheet

Gelroot is a capless low-dropout regulator for IHP SG13G2 that gives a 1.00 V rail at up to 5 mA from a 1.15 to 1.32 V supply, for the transimpedance amplifier of an optical receiver. A flipped voltage follower carries the load, and a tri-input error amplifier sets its gate level by weighing VREF (4 units) against the replica node VREP (1 unit) and VOUT (3 units), so a replica error reaches VOUT divided by four. The output holds about 500 pF on chip (a 100 pF MIM array over 400 pF of thin-oxide MOS capacitance), and the part has no trim.

Every figure names the run that made it and its view. "Extracted" is the whole regulator extracted flat from its layout. "Extracted blocks" is the drawn blocks, each extracted, under the schematic top level `gelroot_loops` with wire loads from the floorplan. "Model" is `model/gelroot_model.py`, whose parameters come from block simulations on the extracted blocks at the same corner.

## Ports

| port | direction | range | notes |
|---|---|---|---|
| VIN | supply | 1.15 to 1.32 V | every block runs from VIN |
| VOUT | output | 1.00 V, 0 to 5 mA | about 500 pF on chip; add no capacitor on VOUT, on chip or off, beyond the load's own |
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
| bias IBIAS | 10 uA drawn from VIN, with 1 Mohm from VIN to the pin, in the benches: about 10.8 uA reaches the pin at tt, and the quiescent current counts it |

The five corners are tt (1.20 V, 27 C), ss_cold (1.15 V, -40 C), ss_hot (1.15 V, 125 C), ff_cold (1.32 V, -40 C) and ff_hot (1.32 V, 125 C), with wcs passives at ss and bcs at ff. The DC rows also run at 1.15 and 1.32 V at every corner.

## Electrical characteristics

From `signoff run signoff/gelroot.toml` (the sign-off run whose SIGNOFF line the README records), extracted, except the loop margins, which are extracted blocks. Typ is the tt corner. Each end names its corner, with the supply or load where the row runs at several.

<!-- BEGIN characteristics -->
| parameter | conditions | min | typ | max | unit |
|---|---|---|---|---|---|
| VOUT | 0 to 5 mA, VIN 1.15 to 1.32 V | 0.99851 (ff_hot vdd=1.32) | 0.99965 to 1.0003 | 1.0006 (ss_hot vdd=1.15) | V |
| VOUT, 30 mismatch samples | tt, 0 to 5 mA, VIN 1.15 and 1.32 V | 0.99745 (tt vdd=1.32 sample 13) | 0.99745 to 1.0044 | 1.0044 (tt vdd=1.15 sample 23) | V |
| load regulation | 50 uA to 5 mA | 0.284 (ff_cold vdd=1.32) | 0.395 to 0.472 | 0.67 (ss_hot vdd=1.15) | mV |
| X at 5 mA | ss_cold, 1.15 V | 0.326 (ss_cold) | not run at tt | 0.326 (ss_cold) | V |
| undershoot | 50 uA to 5 mA in 1 ns | 37.1 (ff_cold) | 47.7 | 67.8 (ff_hot) | mV |
| overshoot | 5 mA to 50 uA in 1 ns | 26.7 (ss_cold) | 32.3 | 45.6 (ff_hot) | mV |
| PSR, worst from DC to 2 GHz | 5 mA | 22 (ss_hot) | 27.7 | 29.6 (ff_cold) | dB |
| PSR at 10 GHz (no wiring inductance) | 5 mA | 57 (tt) | 57 | 57 (tt) | dB |
| phase margin, loop 1 (X) | 0 mA | 51.1 (ff_cold iload=0) | 56.3 | 60.9 (ss_cold iload=0) | deg |
| phase margin, loop 1 (X) | 5 mA | 53.7 (ff_cold iload=0.005) | 56.5 | 61.2 (ss_hot iload=0.005) | deg |
| loop 1 no-load crossover over the shelf's corner | 0 mA | 2.18 (ff_hot iload=0) | 7.27 | 10.2 (ss_cold iload=0) |  |
| phase margin, loop 3 (VOUT sense) | 0 mA | 99.7 (ff_hot iload=0) | 106 | 106 (tt iload=0) | deg |
| phase margin, loop 3 (VOUT sense) | 5 mA | 108 (ss_hot iload=0.005) | 109 | 109 (ff_hot iload=0.005) | deg |
| loop 2 (VREP) peak gain, no unity crossing | 0 and 5 mA | -10.1 (ss_hot iload=0) | -9.74 to -9.59 | -9.52 (ff_cold iload=0.005) | dB |
| start-up, error 20 us after the ramp | 0 and 5 mA | 0 (tt iload=0) | 0 | 0 (tt iload=0) | % |
| start-up, final VOUT | 0 and 5 mA | 0.99851 (ff_hot iload=0.005) | 0.99974 to 1.0002 | 1.0006 (ss_hot iload=0) | V |
| start-up, peak VOUT | 10 us ramp, 0 and 5 mA | 0.9992 (ff_hot iload=0.005) | 0.9999 to 1.025 | 1.029 (ff_cold iload=0) | V |
| brown-out, peak VOUT | VIN to 0 to 0.9 V for 1 us, 0 and 5 mA | 0.9985 (ff_hot iload=0.005) | 1.004 to 1.029 | 1.03 (ff_cold iload=0) | V |
| enable, error 20 us after EN rises | 0 and 5 mA, once and after ten toggles | 0 (tt iload=0 toggles=0) | 0 | 0 (tt iload=0 toggles=0) | % |
| enable, VOUT 20 us after EN rises | 0 and 5 mA, once and after ten toggles | 0.99851 (ff_hot iload=0.005 toggles=0) | 0.99974 to 1.0002 | 1.0006 (ss_hot iload=0 toggles=0) | V |
| enable, peak VOUT | 0 and 5 mA, once and after ten toggles | 0.9985 (ff_hot iload=0.005 toggles=0) | 0.9997 to 1 | 1.001 (ss_hot iload=0 toggles=0) | V |
| enable, time to within 2 % of the final VOUT | 0 and 5 mA | 1.18 (ff_cold) | 1.42 to 1.46 | 1.89 (ss_hot) | us |
| quiescent current | tt, 1.20 V, 27 C, no load | 194.7 (tt) | 194.7 | 194.7 (tt) | uA |
<!-- END characteristics -->

Loop 2 (VREP) has no unity crossing at any corner or load, since its gain is 1/3 at DC with the other two loops closed. The PSR at 10 GHz leaves out the inductance of the wiring, which the extraction does not give, and is optimistic. The start-up peak is read over the ramp and the 40 us after it (`benches/startup.sp`), the brown-out peak over the 8 us after VIN starts to fall (`benches/brownout.sp`). The wind-up clamp, `gelroot_clamp`, stops the amplifier from charging VSET while X has collapsed (`doc/clamp_enable_change.rst`).

## Second output, VOUT2

VOUT2 feeds the limiting amplifier. Its channel, `gelroot_ldo_la`, holds the blocks of VOUT1's with an output capacitor of thin-oxide MOS (about 500 pF, `gelroot_cout_la`) and 4,200 um^2 of MIM, so that two channels fit the kit's recommended MIM for a chip (`doc/notes/mos_output_capacitor.rst`). The figures come from the rows `vout2_*` of the same `signoff run signoff/gelroot.toml`, extracted, and the loop margins extracted blocks, with the same decks run at channel 2.

<!-- BEGIN characteristics_vout2 -->
| parameter | conditions | min | typ | max | unit |
|---|---|---|---|---|---|
| VOUT | 0 to 5 mA, VIN 1.15 to 1.32 V | 0.99851 (ff_hot channel=2 vdd=1.32) | 0.99965 to 1.0003 | 1.0006 (ss_hot channel=2 vdd=1.15) | V |
| VOUT, 30 mismatch samples | tt, 0 to 5 mA, VIN 1.15 and 1.32 V | 0.99599 (tt channel=2 vdd=1.32 sample 14) | 0.99599 to 1.0036 | 1.0036 (tt channel=2 vdd=1.15 sample 20) | V |
| load regulation | 50 uA to 5 mA | 0.283 (ff_cold channel=2 vdd=1.32) | 0.395 to 0.472 | 0.67 (ss_hot channel=2 vdd=1.15) | mV |
| X at 5 mA | ss_cold, 1.15 V | 0.326 (ss_cold channel=2) | not run at tt | 0.326 (ss_cold channel=2) | V |
| undershoot | 50 uA to 5 mA in 1 ns | 36.7 (ff_cold channel=2) | 47.4 | 66.2 (ff_hot channel=2) | mV |
| overshoot | 5 mA to 50 uA in 1 ns | 26.5 (ff_cold) | 32.2 | 44.7 (ff_hot) | mV |
| PSR, worst from DC to 2 GHz | 5 mA | 22 (ss_hot channel=2) | 27.7 | 29.6 (ff_cold channel=2) | dB |
| PSR at 10 GHz (no wiring inductance) | 5 mA | 57.1 (tt channel=2) | 57.1 | 57.1 (tt channel=2) | dB |
| phase margin, loop 1 (X) | 0 mA | 51.8 (ff_cold channel=2 iload=0) | 56.5 | 60.8 (ss_cold channel=2 iload=0) | deg |
| phase margin, loop 1 (X) | 5 mA | 54.3 (ff_cold channel=2 iload=0.005) | 56.7 | 61.1 (ss_hot channel=2 iload=0.005) | deg |
| loop 1 no-load crossover over the shelf's corner | 0 mA | 2.36 (ff_hot channel=2 iload=0) | 7.23 | 10.2 (ss_cold channel=2 iload=0) |  |
| phase margin, loop 3 (VOUT sense) | 0 mA | 101 (ff_hot channel=2 iload=0) | 106 | 106 (tt channel=2 iload=0) | deg |
| phase margin, loop 3 (VOUT sense) | 5 mA | 108 (ss_hot channel=2 iload=0.005) | 109 | 109 (ff_hot channel=2 iload=0.005) | deg |
| loop 2 (VREP) peak gain, no unity crossing | 0 and 5 mA | -10.1 (ss_hot channel=2 iload=0) | -9.74 to -9.59 | -9.52 (ff_cold channel=2 iload=0.005) | dB |
| start-up, error 20 us after the ramp | 0 and 5 mA | 0 (tt channel=2 iload=0) | 0 | 0 (tt channel=2 iload=0) | % |
| start-up, final VOUT | 0 and 5 mA | 0.99851 (ff_hot channel=2 iload=0.005) | 0.99974 to 1.0002 | 1.0006 (ss_hot channel=2 iload=0) | V |
| start-up, peak VOUT | 10 us ramp, 0 and 5 mA | 0.9992 (ff_hot channel=2 iload=0.005) | 0.9999 to 1.025 | 1.029 (ff_cold channel=2 iload=0) | V |
| brown-out, peak VOUT | VIN to 0 to 0.9 V for 1 us, 0 and 5 mA | 0.9985 (ff_hot channel=2 iload=0.005) | 1.004 to 1.028 | 1.029 (ff_cold channel=2 iload=0) | V |
| enable, error 20 us after EN rises | 0 and 5 mA, once and after ten toggles | 0 (tt channel=2 iload=0 toggles=0) | 0 | 0 (tt channel=2 iload=0 toggles=0) | % |
| enable, VOUT 20 us after EN rises | 0 and 5 mA, once and after ten toggles | 0.99851 (ff_hot channel=2 iload=0.005 toggles=0) | 0.99974 to 1.0002 | 1.0006 (ss_hot channel=2 iload=0 toggles=0) | V |
| enable, peak VOUT | 0 and 5 mA, once and after ten toggles | 0.9985 (ff_hot channel=2 iload=0.005 toggles=0) | 0.9997 to 1 | 1.001 (ss_hot channel=2 iload=0 toggles=0) | V |
| enable, time to within 2 % of the final VOUT | 0 and 5 mA | 1.18 (ff_cold) | 1.42 to 1.46 | 1.89 (ss_hot) | us |
| quiescent current | tt, 1.20 V, 27 C, no load | 196.8 (tt channel=2) | 196.8 | 196.8 (tt channel=2) | uA |
<!-- END characteristics_vout2 -->

## Dual IP

`gelroot_dual` is the IP that the receiver places: VOUT1 (`gelroot_ldo`) for the transimpedance amplifier and VOUT2 (`gelroot_ldo_la`) for the limiting amplifier. The channels share VIN, VSS and the VREF pin and no loop node. Each channel has its own bias block and IBIAS pin, and each amplifier takes VREF through its own rhigh resistor, 0.5 um by 92.5 um (300 kohm at tt, 179 kohm at ff_hot, 436 kohm at ss_cold), into its 2 pF MIM capacitor, 0.6 us at tt.

| port | direction | range | notes |
|---|---|---|---|
| VIN | supply | 1.15 to 1.32 V | one strap for each pass device, joined at the pin |
| VOUT1 | output | 1.00 V, 0 to 5 mA | about 500 pF on chip (MIM over thin-oxide MOS); add no capacitor on VOUT1, on chip or off, beyond the load's own |
| VOUT2 | output | 1.00 V, 0 to 5 mA | about 510 pF on chip (thin-oxide MOS with 4,200 um^2 of MIM); add no capacitor on VOUT2, on chip or off, beyond the load's own |
| VREF | input | 1.00 V | two gate loads, each behind 300 kohm at tt and 2 pF |
| IBIAS1, IBIAS2 | input | 10 uA into each pin | from a source of 1 Mohm or more |
| EN1, EN2 | input | VSS or VIN | high turns the channel on; no static current either way |
| VSS | ground | 0 V | |

With EN low a channel opens its start path at b1s's source, holds the start and main mirror inputs at VSS, pulls VG to VIN, VOUT and VSET to VSS, and turns its bias off (VBN to VSS, which also takes IBIAS if it stays on). Nothing pulls X. When EN rises, VOUT comes up from below: loop 1 first catches it at VSET plus M8's source-gate voltage, and the amplifier then raises VSET at its slew rate.

From the same `signoff run signoff/gelroot.toml`, the dual IP extracted flat for its own rows and each channel extracted for the enable rows. Typ is the tt corner.

<!-- BEGIN dual -->
| parameter | conditions | min | typ | max | unit |
|---|---|---|---|---|---|
| VOUT1 and VOUT2 | both loads 0 to 5 mA, VIN 1.15 to 1.32 V | 0.99851 (ff_hot vdd=1.32) | 0.99965 to 1.0003 | 1.0006 (ss_hot vdd=1.15) | V |
| cross-regulation | 50 uA to 5 mA in 1 ns on one output, the other at no load | 0.0282 (ff_cold iother=0 stepped=2) | 0.032 | 0.0891 (ff_hot iother=0 stepped=2) | mV |
| cross-regulation | 50 uA to 5 mA in 1 ns on one output, the other at 5 mA | 0.103 (ff_cold iother=0.005 stepped=2) | 0.139 to 0.139 | 0.284 (ss_hot iother=0.005 stepped=2) | mV |
| move of one output at 5 mA | the other channel switched on and off | 0.206 (ss_cold switched=2) | 0.37 to 0.371 | 1.17 (ff_hot switched=2) | mV |
| idle current, both channels on | tt, 1.20 V, 27 C, no load | 391.5 (tt) | 391.5 | 391.5 (tt) | uA |
| current with both channels off | VOUT from 0 V, bias currents routed to VSS | 0.000794 (ss_cold) | 0.0868 | 26.3 (ff_hot) | uA |
| MIM area of the drawn IP | from the GDS | 131007 (tt) | 131007 | 131007 (tt) | um^2 |
<!-- END dual -->

VOUT's peak after a brown-out from the regulated point (VIN to the depth in 100 ns, held 1 us, back in 100 ns), worst over 0 and 5 mA and both channels, in V:

<!-- BEGIN brownout -->
| VIN during the dip (V) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.9 | 1.0002 | 1.0139 | 1.0006 | 1.0026 | 0.9990 |
| 0.85 | 1.0002 | 1.0250 | 1.0006 | 1.0145 | 0.9990 |
| 0.8 | 1.0049 | 1.0272 | 1.0006 | 1.0201 | 0.9990 |
| 0.7 | 1.0286 | 1.0290 | 1.0227 | 1.0301 | 0.9990 |
| 0.5 | 1.0229 | 1.0294 | 1.0150 | 1.0276 | 0.9990 |
| 0 | 1.0002 | 1.0005 | 1.0006 | 0.9999 | 0.9990 |
<!-- END brownout -->

The off current at the hot corners is the pass devices' leakage. The MIM area is read from the GDS by `benches/mim_area.py`.

## Error budget by the model

From the model bench (bench `model` of the same run), model with the extracted regulator beside it. The DC terms are the worst over 0 to 5 mA. The random terms are 3 sigma from the kit's Pelgrom coefficients and the operating gm of the matched devices at 5 mA.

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

The largest term is the amplifier's random offset. With the replica's, it gives 5.8 mV at 3 sigma, and the 30 mismatch samples of the extracted regulator at tt spread VOUT as the characteristics above give. The replica's systematic term follows VIN, which moves the drain-source voltage of the replica's current source. The Cout leakage is the gate current of the MOS capacitor and rises to about 35 uA at ff_hot. The model's supply rejection and noise include the coupling capacitance of the top level's wiring, read from the extracted regulator (`doc/notes/model.rst`).

## VOUT over supply, temperature and load

`make grid` runs the model bench at each supply and temperature of the grid at the typical, slow and fast process, model with the extracted regulator beside it, with wcs passives at ss and bcs at ff. It was last run before the wind-up clamp was replaced and the sink at X cascoded, and has not been run on this design, so the tables below hold no figures.

Typical process, VOUT - 1.00 V in mV, model (extracted):

<!-- BEGIN grid_typical -->
| VIN (V) | T (C) | 0 mA | 0.05 mA | 0.5 mA | 1 mA | 2 mA | 5 mA |
|---|---|---|---|---|---|---|---|
| 1.15 | -40 | no run | no run | no run | no run | no run | no run |
| 1.15 | 27 | no run | no run | no run | no run | no run | no run |
| 1.15 | 85 | no run | no run | no run | no run | no run | no run |
| 1.15 | 125 | no run | no run | no run | no run | no run | no run |
| 1.20 | -40 | no run | no run | no run | no run | no run | no run |
| 1.20 | 27 | no run | no run | no run | no run | no run | no run |
| 1.20 | 85 | no run | no run | no run | no run | no run | no run |
| 1.20 | 125 | no run | no run | no run | no run | no run | no run |
| 1.26 | -40 | no run | no run | no run | no run | no run | no run |
| 1.26 | 27 | no run | no run | no run | no run | no run | no run |
| 1.26 | 85 | no run | no run | no run | no run | no run | no run |
| 1.26 | 125 | no run | no run | no run | no run | no run | no run |
| 1.32 | -40 | no run | no run | no run | no run | no run | no run |
| 1.32 | 27 | no run | no run | no run | no run | no run | no run |
| 1.32 | 85 | no run | no run | no run | no run | no run | no run |
| 1.32 | 125 | no run | no run | no run | no run | no run | no run |
<!-- END grid_typical -->

Every process, the range of VOUT - 1.00 V over the six loads from the model in mV, with the largest difference from the extracted regulator in brackets:

<!-- BEGIN grid_summary -->
| process | T (C) | 1.15 V | 1.20 V | 1.26 V | 1.32 V |
|---|---|---|---|---|---|
| tt | -40 | no run | no run | no run | no run |
| tt | 27 | no run | no run | no run | no run |
| tt | 85 | no run | no run | no run | no run |
| tt | 125 | no run | no run | no run | no run |
| ss | -40 | no run | no run | no run | no run |
| ss | 27 | no run | no run | no run | no run |
| ss | 85 | no run | no run | no run | no run |
| ss | 125 | no run | no run | no run | no run |
| ff | -40 | no run | no run | no run | no run |
| ff | 27 | no run | no run | no run | no run |
| ff | 85 | no run | no run | no run | no run |
| ff | 125 | no run | no run | no run | no run |
<!-- END grid_summary -->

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
