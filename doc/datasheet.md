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

From `signoff run signoff/gelroot.toml` (SIGNOFF_RUN), extracted, except the loop margins, which are extracted blocks. Typ is the tt corner. Each end names its corner, with the supply or load where the row runs at several.

<!-- BEGIN characteristics -->
<!-- END characteristics -->

Loop 2 (VREP) has no unity crossing at any corner or load, since its gain is 1/3 at DC with the other two loops closed. The PSR at 10 GHz leaves out the inductance of the wiring, which the extraction does not give, and is optimistic. Every row of the specification is met. The ff corner at 1.15 V and 125 C with no load, a crossing outside the five corners, gives no loop-1 margin and stands open in `signoff/pending` (`doc/crossings.rst`).

## Error budget by the model

From the model bench (bench `model` of the same run), model with the extracted regulator beside it. The DC terms are the worst over 0 to 5 mA. The random terms are 3 sigma from the kit's Pelgrom coefficients and the operating gm of the matched devices at 5 mA.

<!-- BEGIN model -->
<!-- END model -->

The largest term is the amplifier's random offset. Against it, 30 mismatch samples of the extracted regulator at tt spread VOUT by the amount shown under Electrical characteristics. The replica's systematic term follows VIN, which moves the drain-source voltage of the replica's current source. The Cout leakage is the gate current of the MOS capacitor and rises to about 35 uA at ff_hot. The model's supply rejection and noise include the coupling capacitance of the top level's wiring, read from the extracted regulator (`doc/notes/model.rst`).

## VOUT over supply, temperature and load

From `make grid` (GRID_RUN), which runs the model bench at each supply and temperature of the grid at the typical, slow and fast process, model with the extracted regulator beside it. Wcs passives go with ss and bcs with ff.

Typical process, VOUT - 1.00 V in mV, model (extracted):

<!-- BEGIN grid_typical -->
<!-- END grid_typical -->

Every process, the range of VOUT - 1.00 V over the six loads from the model in mV, with the largest difference from the extracted regulator in brackets:

<!-- BEGIN grid_summary -->
<!-- END grid_summary -->

GRID_NOTE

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

OPEN_ITEMS
