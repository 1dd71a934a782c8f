Wind-up clamp in the regulators
===============================

Placement
  The clamp block needs X, the amplifier's VCB and five lines of the column,
  and neither regulator had a free area of 21.1 by 9.2 um near X or VCB. The
  amplifier had 22 um to spare on its right, so its origin moved from x =
  145.0 to 156.0 um. The clamp stands on its side (R270) in the slot this
  leaves between the column and the amplifier, at x = 146.0 to 155.2 um and
  y = 301.71 to 322.81 um, with its ports facing the column. Its X port is
  level with the fvf's, so X runs straight on Metal4 from the top of the X
  riser across the replica and the column, 24 um in all. The clamp left the
  outlines of gelroot_ldo, gelroot_ldo_la and gelroot_dual as they were, and
  no MIM was added.

  A slot beside the buffer, left of the column, would shorten X by about
  8 um. It was not taken, because every column line and its port wiring
  would move and VCB would then cross the column.

Routes
  =============================  ===========================================
  net                            route
  =============================  ===========================================
  X                              Metal4 at y = 314.25 um, riser to clamp
  VCB                            Metal2 down from the clamp's lower edge,
                                 Metal3 into the amplifier's port
  VCP, VSS, VBN, VSET, ENB       Metal3 from each column line to the clamp
  VIN                            Metal3 over the clamp from its far edge to
                                 the VIN column line
  EN, ENB                        Metal5 over the bias block to two new
                                 column lines (Metal2), then Metal4 tracks
                                 at y = 305.0 and 306.6 um to the buffer
  EN                             Metal3 to the replica, Metal5 pad on the
                                 top edge at x = 144.4 um
  =============================  ===========================================

Wiring on X
  Capacitance of every wiring element on X in the flat extraction of
  gelroot_ldo (``signoff extract signoff/gelroot_ldo_drawn.toml
  gelroot_ldo``), in fF:

  =================================================  =====
  layout                                             X
  =================================================  =====
  commit 0cf4258, former fvf, no clamp block         17.50
  present blocks and routes, clamp left out          20.90
  present, with the clamp                            23.40
  =================================================  =====

  The blocks extracted alone hold 19.58 fF of it (fvf 14.53, buffer 3.00,
  replica 1.40, clamp 0.65), so the top level adds 3.83 fF to X, against
  1.96 fF with the clamp left out. ``ip/gelroot_loops.spice`` still carries
  0.5 fF on X and 1 fF on XBUF.

  To see what this costs loop 1, ``loop_x`` was run in a scratch copy of the
  project with the wire load on X raised from 0.5 to 2.8 fF (``signoff sim``
  at ff_hot and ff_cold, extracted blocks under the schematic top level).
  ``pm_deg`` fell by 0.19 degrees at most (ff_cold, 5 mA, 54.47 to 54.28) and
  ``zout_pm_deg`` by 0.14 degrees at most.
