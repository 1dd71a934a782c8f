MIM density in the analog configuration
=======================================

Seen
  With gelroot_ldo listed beside the seven leaf blocks in
  ``signoff/gelroot_drawn.toml``, the DRC of every cell failed the kit's
  recommended rule MIM.gR, which allows at most 174,800 um^2 of MIM on a chip.
  The check counted 193,371 um^2.

Cause
  signoff places all listed cells into one layout for the DRC, so the MIM of
  the leaf blocks is counted twice, once in each block and once inside
  gelroot_ldo. The regulator alone holds about 96,700 um^2.

Fix
  gelroot_ldo is checked in a configuration of its own,
  ``signoff/gelroot_ldo_drawn.toml``, which includes the same locked corners.
  Its DRC, LVS and extraction pass with no waiver, and so do those of the
  leaf blocks in ``signoff/gelroot_drawn.toml``.
