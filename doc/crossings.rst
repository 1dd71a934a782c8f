Crossings
=========

The five corners of the lock pair slow devices with the low supply and fast
devices with the high one, and put the passives on the same side as the
devices. The specification's ranges also allow the other pairings, so each
block's shortest bench was run once at nine crossings, outside CI, with
``make crossings`` (``crossings/crossings.toml``, schematic netlists, no
mismatch). The regulator's own short benches (``dc``, ``loop_x``,
``load_step``) were run there as well.

=============  =======  ======  =====  ==========
crossing       devices  supply  temp   passives
=============  =======  ======  =====  ==========
ss_cold_hv     ss       1.32 V  -40 C  wcs
ss_hot_hv      ss       1.32 V  125 C  wcs
ff_hot_lv      ff       1.15 V  125 C  bcs
tt_cold        tt       1.20 V  -40 C  typical
tt_hot         tt       1.20 V  125 C  typical
ss_bcs_cold    ss       1.15 V  -40 C  bcs
ss_bcs_hot     ss       1.15 V  125 C  bcs
ff_wcs_cold    ff       1.32 V  -40 C  wcs
ff_wcs_hot     ff       1.32 V  125 C  wcs
=============  =======  ======  =====  ==========

Results
-------

Each line gives the worst figure over the nine crossings and where it falls.
"met" means that the row of that figure holds at every crossing, "works" that
the bench ran everywhere and has no row of its own.

===============  ================================  ==============================  ========
bench            figure                            worst (crossing)                result
===============  ================================  ==============================  ========
bias_block       one VBP unit copy, 4 to 6 uA      5.42 uA (ff_wcs_hot)            met
ea_block         Cc at VSET, 21.0 to 27.5 pF       21.6 pF (ss_bcs_cold)           met
ea               open-loop gain                    43.2 dB (ss_bcs_hot)            works
ea               offset at VSET 0.575 V            -0.90 mV (ff_hot_lv)            works
fvf_block        shelf, 17.2 to 21.5 pF            21.3 pF (ff_wcs_hot)            met
replica_block    source current, 15 to 25 uA       16.9 uA (ss_bcs_cold)           met
replica          VREP - VOUT                       -15.3 mV (ff_hot_lv)            works
buffer_block     current gain, 15 to 50            19.7 (ss_bcs_cold)              met
g1               A_x at no load                    2.4 (ff_wcs_hot)                works
g1               pole at X at no load              639 MHz (ss_hot_hv)             works
pass_block       full drive, 20 mA or more         40.4 mA (ss_bcs_hot)            met
cout_block       Cout, 450 to 550 pF               467 pF (ss_bcs_hot)             met
dc               VOUT, 0.975 to 1.025 V            0.9978 to 1.0033 V              met
dc               load regulation, 12 mV or less    1.43 mV (ss_hot_hv)             met
load_step        undershoot, 150 mV or less        84.6 mV (ff_hot_lv)             met
loop_x           margin at X, 45 degrees or more   50.9 deg (ff_wcs_hot, 0 mA)     see below
loop_x           zout margin at 5 mA               45.6 deg (ss_cold_hv)           printed
===============  ================================  ==============================  ========

One case misses:

- ff_hot_lv with no load. X sits at 0.90 V, 0.1 V under VOUT, so M8 is at
  the edge of saturation and the impedance of X never turns capacitive up
  to 10 GHz. ``loop_x`` therefore prints no figure there, and the row
  ``pm_loop_x`` of ``crossings/crossings.toml`` has 17 of its 18 values. At
  the same crossing with 5 mA the margin is 66.8 degrees, and the load step
  and the DC rows are met. The cause and the attempts are in
  ``doc/notes/ff_hot_no_load.rst``, and the case stands in
  ``signoff/pending``.

A gain of 43.2 dB in the amplifier at ss_bcs_hot is the lowest of all, and
the accuracy rows at that crossing still hold (VOUT 1.0021 to 1.0033 V).
