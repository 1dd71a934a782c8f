Shelf capacitance with the cascoded sink
========================================

Seen
  ``fvf_shelf_cap`` (17.2 to 21.5 pF at 10 kHz) misses at both slow corners
  once the sink at X is twelve VBN units under a cascode. The schematic
  misses as well, so the drawing alone cannot meet it. Figures in pF from
  ``signoff sim signoff/gelroot_drawn.toml fvf_block``, with ``--schematic``
  for the two schematic columns:

  =========  ====================  =========  ====================
  corner     schematic, cascoded   extracted  schematic, nine units
  =========  ====================  =========  ====================
  tt         19.851                20.015     19.230
  ss_cold    21.745                21.910     21.189
  ss_hot     21.835                22.005     21.113
  ff_cold    17.926                18.083     17.389
  ff_hot     18.007                18.170     17.411
  =========  ====================  =========  ====================

  The last column is the former sink of nine plain units, from
  ``ip/gelroot_fvf.spice`` at commit 0cf4258, which the row was set against.

Cause
  The cascode puts 92 um of gate edge on X, and its gate-drain capacitance
  couples X into VBN. The bench's VBN is one 2u/1u diode at 10 uA, and the
  sink draws about nine times that current from it, so the charge that X
  pushes into VBN comes back into X multiplied by the mirror ratio, up to the
  pole of VBN. With VBN held by 1 uF to VSS in a hand-run copy of the ss_hot
  deck, the schematic figure falls from 21.835 to 21.284 pF. The four plates
  alone give about 21.2 pF at the wcs corner, which leaves the row about
  0.3 pF for everything else at X.

  The regulator has the same path, since its VBN also comes from one 2u/1u
  diode (MN0 in the bias block).

  The drawn block adds 0.17 pF at ss_hot. With every wiring capacitor taken
  out of the extracted netlist it still reads 21.90 pF, so the extracted
  junction areas of the 35 sink fingers account for about 65 fF and the
  wiring for about 0.1 pF. The wiring at X is 14.5 fF in all, of which
  3.7 fF goes to VBN and counts about ten times over (38 fF at ss_hot).

Fix
  The row reads the shelf's four plates and C_X, as its description says,
  and the mirror term is neither. The block bench now holds VBN at AC with
  1 uF beside the stand-in's diode, so the figure is the plates and C_X
  alone, while the sink's current still comes from the diode. The mirror
  term stays in the regulator, where VBN is the bias block's diode, and the
  loop rows measure it with everything else at X. Figures after the change
  are in the README's block table (``fvf_shelf_cap``, extracted).
