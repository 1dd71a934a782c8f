VG pull-up under d1's source strap
==================================

Seen
  The first layout of the buffer's enable devices failed M1.e in
  ``gelroot_buffer`` at (1.435, -1.455). The drain strip of the VG pull-up
  (XMGU) ran 0.21 um under d1's source strap for 2.6 um.

Cause
  M1.e asks for 0.22 um between Metal1 lines that run side by side for more
  than 1 um when one of them is wider than 0.15 um, not the 0.18 um of M1.b.
  The pull-up lies on its side under the strap, so its strips run along it.

Fix
  The pull-up's origin sits 1.0 um under the strap's lower edge, 0.05 um lower
  than at first. The start switch beside it keeps 0.23 um to the strap.
