Slits in the second output's capacitor sheets
=============================================

Seen
  The first drawing of ``gelroot_cout_la``, the drawing of ``gelroot_cout``
  with four cmim cells in place of a hundred, failed the DRC of
  ``signoff/gelroot_ldo_la_drawn.toml`` on Slt.c.M5 and Slt.c.TM1: Metal5 or
  TopMetal1 wider than 30 um needs slits. With slits over the MOS rows alone
  Slt.c.TM1 still failed at the capacitor's top edge, and a slit row along the
  Metal5 edge then failed Slt.a.M5 1,372 times.

Cause
  The kit's deck leaves metal over or under MIM out of the slit rule. In
  ``gelroot_cout`` the cmim grid covers the sheets except for gaps and edges
  narrower than 30 um, so no slit was needed. Over the thin-oxide capacitor
  the sheets are bare. At the top edge the regulator's VOUT strap, 25 um tall,
  joins the sheet, and with the first slit row 13 um inside the edge the two
  made 37 um of bare TopMetal1. Along the Metal5 edge the slits were clipped
  around the Via4 field of the VSS block and left teeth 0.2 um wide between
  the vias.

Fix
  ``cut_slits`` in ``layout/gelroot_cout.py`` draws 20 by 3 um slits
  (Metal5:slit and TopMetal1:slit, datatype 24) in one row for each started
  24 um of finger over every MOS row (two over the 36 um fingers) and in one
  row along each sheet edge, 24 um apart along x. Each slit is
  clipped 1 um inside its metal, 0.6 um from MIM and 0.3 um from Via4 and
  TopVia1, and an opening by 1.4 um drops whatever is narrower than 2.8 um.
  Only ``gelroot_cout_la`` asks for slits, and ``gelroot_cout`` and
  ``gelroot_ldo`` are unchanged (XOR of the GDS against the drawing before the
  change). ``signoff run signoff/gelroot_ldo_la_drawn.toml`` and
  ``signoff/gelroot_drawn.toml`` then pass DRC.
