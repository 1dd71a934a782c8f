Replica error
=============

Design
  The replica's source is a weak-inversion PMOS mirror of 16 to 1 from a
  diode of its own. The diode's 1.2 uA comes from eight VBN units in series,
  which track the unit of the FVF sink within 1.5 % over corners. A cascode
  on VSET (one finger of M7) holds the diode's drain 20 to 60 mV under VREP
  at 1.15 V, so the diode and the source see nearly the same Vsd where the
  source has least. At 1.32 V the cascode runs in triode and both devices
  are saturated. A second cascode on the stack keeps its drain
  off VIN.

  ==========  ========================  ==================================
  device      size                      role
  ==========  ========================  ==================================
  XM10A..D    4 x 32u/1u, 8 fingers     source into VREP, 17.7 to 20.1 uA
  XM11        8u/1u, 2 fingers          diode, 1.2 uA
  XM12        2.8u/0.13u                cascode of the diode, gate VSET
  XM13        1u/1u                     cascode of the stack, gate CASCODE
  XM14A..H    8 x 2u/1u in series       copy of the sink's unit on VBN
  ==========  ========================  ==================================

  The block's ports are now ``VIN VSET VREP X VBN VSS``. VBP no longer
  reaches the replica. The idle current rises by the diode's 1.2 uA
  (``iq`` at tt: 193.0 uA extracted, 192.4 uA schematic, against 191.2 uA
  on the schematic before).

Seen
  The old source, four copies of the 2u/1u VBP unit, had 0.15 V across it
  at 1.15 V and left saturation at every corner. The M8 to M7 current ratio
  ran from 4.4 to 5.2 at 1.15 V, VREP - VOUT reached -15.3 mV (ff_hot,
  1.15 V, no load), and VOUT moved by about 17 mV per volt of VIN.

Cause
  Two terms add up. The first was the source's lost saturation, which the new
  source removes. The second is the sink at X, nine 2u/1u units whose
  current follows X through channel-length modulation. X falls by 0.2 to
  0.3 V from no load to 5 mA, so M8's current falls by about 8 % while M7's
  stays, and M7 against M8 moves VREP - VOUT by 4.2 to 6.8 mV between the
  two loads. The sink's current also moves against the stack copy with
  process and temperature, because its units run at the X of each corner
  with the full channel-length modulation of a single 1 um device, which a
  series stack of lower current does not share. The best replica current
  runs from 17.65 uA (ss_cold) to 20.09 uA (ff_hot), while the copy gives
  17.8 to 19.8 uA and falls 4.5 % short at ff_cold.

  To bound the second term, M7 was fed from an ideal current source in a
  hand deck (schematic, bench ``replica``'s circuit, outside signoff). With
  one current for every corner, the best choice (18.96 uA) still gives
  6.9 mV. With the current chosen anew at each corner, the load term alone
  leaves 2.4 mV (ff_cold) to 3.5 mV (ss_hot), so at ss_hot the source must
  hit its corner's value within 0.7 %.

Attempts
  Each run with ``signoff sim signoff/gelroot.toml replica --schematic --at
  vdd=1.15,1.32`` at the five corners. The printed figures are kept in
  ``doc/notes/replica_source/``.

  ==================================================  ==========  ==============================  ====
  source                                              worst, mV   where                           kept
  ==================================================  ==========  ==============================  ====
  weak-inversion mirror from the stack, no cascodes   -6.92       ff_cold, 1.15 V, no load        no
  as above, diode cascoded from X                     +311        every corner (latched)          no
  matched mirror, stack cascoded by a follower on X   +4.70       ss_hot, 1.32 V, 5 mA            no
  matched mirror, stack cascoded from the diode       -5.63       ff_cold, 1.15 V, no load        yes
  ==================================================  ==========  ==============================  ====

  - Without cascodes the source current still falls by 3.4 to 4 % from
    1.32 to 1.15 V, because the source's Vsd and the stack's Vds both follow
    VIN.
  - A cascode gated by X lets the diode follow the sink, but it has a second
    state. With X high the cascode turns off, the diode starves, the source
    turns fully on and M7 carries 110 uA, which holds X high.
  - A PMOS follower on X that sets the stack's drain near X follows the load
    best, but at ff_hot with 1.15 V and no load X sits 0.25 V under VIN, the
    follower's source runs out of headroom and the replica current jumps by a
    tenth (+4.0 mV). It also hangs one more gate on X, where the loop-1
    margin at ff_hot is smallest.
  - A narrower cascode on the diode (1.4u) gives 5.1 mV, but it brings the
    diode's drain within 9 mV of VREP, less than that cascode's own 3 sigma
    mismatch of 15 mV. Stacks of 7 and 9 units and other cascode sizes, with
    the mirror ratio taken as free, came no lower than 4.8 mV (a linear
    estimate from each run).

Figures
  Bench ``replica``, VREP - VOUT in mV at no load and at 5 mA, and the M8 to
  M7 current ratio from the devices' currents. The extracted blocks
  (``signoff sim signoff/gelroot.toml replica``) agree with the schematic
  within 0.01 mV. The old source is given on the schematic.

  =======  =====  ===============  =============  ===============  =============
  corner   VIN    new delta        new ratio      old delta        old ratio
  =======  =====  ===============  =============  ===============  =============
  tt       1.15   -4.38 / +1.32    4.32 / 3.91    -9.18 / -4.89    4.70 / 4.37
  tt       1.32   -3.52 / +1.54    4.25 / 3.89    -1.16 / +3.67    4.08 / 3.75
  ss_cold  1.15   -2.32 / +3.03    4.20 / 3.74    -2.94 / +1.28    4.26 / 3.89
  ss_cold  1.32   -1.81 / +2.84    4.16 / 3.76    +2.62 / +7.03    3.79 / 3.43
  ss_hot   1.15   -3.32 / +3.46    4.20 / 3.79    -13.65 / -8.79   4.91 / 4.59
  ss_hot   1.32   -1.65 / +4.43    4.10 / 3.74    -0.57 / +5.26    4.03 / 3.69
  ff_cold  1.15   -5.63 / -0.89    4.47 / 4.07    -7.71 / -3.93    4.65 / 4.33
  ff_cold  1.32   -4.87 / -0.70    4.40 / 4.06    -2.39 / +1.60    4.19 / 3.87
  ff_hot   1.15   -5.06 / -0.01    4.34 / 4.00    -15.25 / -13.24  5.16 / 4.87
  ff_hot   1.32   -2.61 / +1.96    4.18 / 3.89    -4.51 / -0.49    4.33 / 4.03
  =======  =====  ===============  =============  ===============  =============

  Between 1.15 and 1.32 V VREP - VOUT now moves by 0.2 to 2.5 mV (5.3 to
  14.1 mV before), and VOUT of the extracted regulator by 0.2 mV at tt with
  no load (bench ``dc``). Over every
  corner, load and supply the extracted regulator gives 0.9984 to 1.0011 V.

Open
  The row ``replica_delta`` (4 mV, the budget of 1 mV on VOUT at a weight of
  1/4) is unmet. Its best figure is -5.63 mV at ff_cold, 1.15 V and no load
  (extracted blocks), 1.4 mV on VOUT, and it stays in ``signoff/pending`` with
  the records above. What is left is the sink's own output conductance, so a
  fix lies in the sink at X (longer channel, or a cascode within the 0.3 V
  that X has at ss_cold) or in a replica current that follows X. Neither was
  tried in the regulator.
