Replica error
=============

Design
  The replica's source is a weak-inversion PMOS mirror of 16 to 1 from a
  diode of its own. The diode's 1.2 uA comes from eight VBN units in series,
  which follow the sink at X within 0.6 % over corners. A cascode on VSET
  (one finger of M7) holds the diode's drain 20 to 60 mV under VREP at
  1.15 V, so the diode and the source see nearly the same Vsd where the
  source has least. At 1.32 V the cascode runs in triode and both devices
  are saturated. A second cascode on the stack keeps its drain off VIN.

  The sink at X in ``gelroot_fvf`` is twelve VBN units under a cascode whose
  gate is also VBN. The cascode is nearly four times as wide as the units,
  so it holds their drains (N9) at 0.09 to 0.15 V, and it stays saturated
  with X at 0.3 V (ss_cold, 5 mA). Its current no longer follows X, so M8
  keeps its ratio to M7 over the load.

  ==========  ========================  ==================================
  device      size                      role
  ==========  ========================  ==================================
  XM10A..D    4 x 32u/1u, 8 fingers     source into VREP, 17.7 to 20.1 uA
  XM11        8u/1u, 2 fingers          diode, 1.2 uA
  XM12        2.8u/0.13u                cascode of the diode, gate VSET
  XM13        1u/1u                     cascode of the stack, gate CASCODE
  XM14A..H    8 x 2u/1u in series       copy of the sink on VBN
  XM9         24u/1u, 12 fingers        sink units on VBN (gelroot_fvf)
  XM9C        92u/1u, 23 fingers        cascode of the sink, gate VBN
  ==========  ========================  ==================================

  The sink's two lines in ``ip/gelroot_fvf.spice`` are::

    XM9 N9 VBN VSS VSS sg13_lv_nmos w=24u l=1u ng=12
    XM9C X VBN N9 VSS sg13_lv_nmos w=92u l=1u ng=23

  They replace ``XM9 X VBN VSS VSS sg13_lv_nmos w=18u l=1u ng=9``. In the
  regulator at tt the sink carries 103 uA with no load and 101 uA at 5 mA,
  where the nine plain units carried 106 and 100 uA (schematic, the deck of
  bench ``dc`` run by hand with the device current saved).

Seen
  The old source, four copies of the 2u/1u VBP unit, had 0.15 V across it
  at 1.15 V and left saturation at every corner. The M8 to M7 current ratio
  ran from 4.4 to 5.2 at 1.15 V, VREP - VOUT reached -15.3 mV (ff_hot,
  1.15 V, no load), and VOUT moved by about 17 mV per volt of VIN.

Cause
  Two terms added up. The first was the source's lost saturation, which the
  weak-inversion source removed. The second was the sink at X, then nine
  plain 2u/1u units whose current followed X through channel-length
  modulation. X falls by 0.2 to 0.3 V from no load to 5 mA, so M8's current
  fell by about 8 % while M7's stayed, and M7 against M8 moved VREP - VOUT
  by 4.2 to 6.8 mV between the two loads. Because the units ran at the X of
  each corner, the sink's current also moved against the stack copy with
  process and temperature.

  To bound the second term, M7 was fed from an ideal current source in a
  hand deck (schematic, bench ``replica``'s circuit, outside signoff). With
  one current for every corner, the best choice (18.96 uA) still gave
  6.9 mV. With the current chosen anew at each corner, the load term alone
  left 2.4 mV (ff_cold) to 3.5 mV (ss_hot), so the fix had to be in the
  sink.

Attempts
  Each run with ``signoff sim signoff/gelroot.toml replica --schematic --at
  vdd=1.15,1.32`` at the five corners. The printed figures are kept in
  ``doc/notes/replica_source/``. The loop-1 margin is ``pm_deg`` of bench
  ``loop_x`` at ff_hot with no load and with 5 mA (schematic). It was not
  taken for the earlier attempts.

  ==================================================  ==========  ==============================  ===========  ====
  change                                              worst, mV   where                           loop_x, deg  kept
  ==================================================  ==========  ==============================  ===========  ====
  weak-inversion mirror from the stack, no cascodes   -6.92       ff_cold, 1.15 V, no load                     no
  as above, diode cascoded from X                     +311        every corner (latched)                       no
  matched mirror, stack cascoded by a follower on X   +4.70       ss_hot, 1.32 V, 5 mA                         no
  matched mirror, stack cascoded from the diode       -5.63       ff_cold, 1.15 V, no load                     yes
  sink of 12 units under a cascode on VBN             -2.59       ss_hot, 1.15 V, no load         55.2 / 56.7  yes
  ==================================================  ==========  ==============================  ===========  ====

  The fifth keeps the source of the fourth and changes only the sink. Run
  again beside it, the fourth gives -5.42 mV at the same place and 56.2 /
  60.6 degrees.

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

  Before the cascoded sink, these sinks were run in the same bench, with the
  sink's current read from the device in a rerun of the same decks (tt,
  1.15 V, drop from no load to 5 mA):

  - Nine units of 4u/2u, the same W/L with twice the length, carry 35 to
    58 % more than the 2u/1u diode sets, depending on the corner, and still
    drop by 5.3 %. They would need a diode of their own.
  - Two 4u/1u or three 6u/1u devices in series per unit, the same W/L,
    drop by 4.7 and 3.5 %. The stack copy strays from them by 8 and 14 %
    over corners.
  - A cascode driven from an ideal VBN + 0.15 V drops by only 0.6 %, but it
    needs a bias line with a current of its own from a block with a supply,
    where the idle current has about 3 uA left.
  - A cascode gated by VBN, four times as wide as the units, drops by
    2.4 %. With a 0.25u or 0.5u channel it strays with the corner (54 uA at
    ss_cold against 77 uA at ff_hot for 0.25u). With 1u it tracks the stack
    copy, so that form was kept and sized.
  - The cascode's width sets the current. Two 4u fingers fewer move VREP -
    VOUT up by about 1.2 mV, and 66u in fingers of 6u carries more than 68u
    in fingers of 4u. Twelve units under 23 fingers of 4u centre the
    ten runs best.

Figures
  Bench ``replica`` on the schematic, VREP - VOUT in mV at no load and at
  5 mA, and the sink's current in uA read from the device in a rerun of the
  same decks. The plain sink is the nine-unit sink of the fourth attempt.

  =======  =====  ===============  =============  ===============  =============
  corner   VIN    cascoded, mV     sink, uA       plain, mV        sink, uA
  =======  =====  ===============  =============  ===============  =============
  tt       1.15   -1.66 / +0.21    94.7 / 92.5    -4.14 / +1.34    98.1 / 91.0
  tt       1.32   -0.63 / +0.93    94.8 / 92.8    -3.25 / +1.56    98.3 / 92.0
  ss_cold  1.15   -1.25 / +0.37    90.3 / 88.1    -2.17 / +3.04    91.8 / 84.0
  ss_cold  1.32   -0.56 / +0.77    90.4 / 88.5    -1.63 / +2.86    92.1 / 85.3
  ss_hot   1.15   -2.59 / +0.01    96.4 / 93.6    -3.04 / +3.49    97.0 / 89.6
  ss_hot   1.32   -0.75 / +1.45    96.5 / 94.0    -1.33 / +4.46    97.2 / 90.7
  ff_cold  1.15   -1.19 / +0.18    93.9 / 92.1    -5.42 / -0.87    100.4 / 93.7
  ff_cold  1.32   -0.27 / +0.84    94.0 / 92.4    -4.63 / -0.68    100.6 / 94.7
  ff_hot   1.15   -2.14 / -0.20    99.8 / 97.6    -5.02 / +0.02    103.6 / 97.3
  ff_hot   1.32   +0.44 / +2.21    99.9 / 97.9    -2.56 / +1.99    103.8 / 98.1
  =======  =====  ===============  =============  ===============  =============

  What is left comes from VIN (the source's ratio moves from 15.7 to 16.0
  or 16.1 between 1.15 and 1.32 V at the hot corners) and from the 2 to 3 % that
  the sink still loses over the load.

  The cascode adds about 40 fF at X, which lowers the pole at X (``fx_mhz``
  at tt with no load from 609 to 415 MHz) and costs loop 1 some margin. The
  other rows on the schematic, before and after (printed figures in
  ``replica_source/cascoded_sink_checks.txt``):

  ========================================  ================  ================
  figure                                    plain sink        cascoded sink
  ========================================  ================  ================
  ``pm_loop_x`` at ff_hot, 0 / 5 mA, deg    56.2 / 60.6       55.2 / 56.7
  ``zout_pm_deg`` at ff_hot, 0 / 5 mA       56.2 / 47.1       55.6 / 46.3
  ``shelf_clearance`` at ff_hot             2.24              2.22
  ``pm_loop_x``, every corner, deg          56.2 (ff_hot)     53.3 (ff_cold, 5 mA)
  VOUT2 ``pm_loop_x`` at ff_hot, deg        57.5 / 61.1       56.4 / 57.1
  ``quiescent_current`` at tt, uA           194.3 / 196.5     190.1 / 192.3
  ``x_headroom`` at ss_cold, V              0.325             0.325
  ``load_regulation`` at ff_hot, 1.15 V     3.71 mV           2.95 mV
  ``vout_accuracy`` at ff_hot, 1.15 V       0.9947 V          0.9948 V
  ========================================  ================  ================

  The idle current is given for VOUT1's and VOUT2's channel. Bench ``model``
  at tt puts the replica's systematic error on VOUT (delta/4 at no load) at
  0.31 mV, against 0.88 mV with the plain sink. The model's matched sink
  group now holds the units under the cascode only
  (``model/model_bench.py``), since the cascode's own threshold error is
  divided by its gain.

Status
  ``replica_delta`` is met on the schematic at every corner, at worst
  -2.59 mV (ss_hot, 1.15 V, no load), and has left ``signoff/pending``.
  The drawn ``gelroot_fvf`` and the flat layouts of ``gelroot_ldo`` and
  ``gelroot_ldo_la`` still hold the nine plain units, so the extracted
  figures of this and the other rows are taken once the sink is drawn with
  the two lines above.
