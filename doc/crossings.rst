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

Each block's shortest bench at each crossing. The rows of
``crossings/crossings.toml`` hold each figure to its limit, except the
amplifier's gain, the replica error and A_x, which have no row and are given
as the bench printed them.

===========  =======  ========  ==========  ========  ==========  ==================  ===========  ========  =======  =======
crossing     bias uA  ea Cc pF  ea gain dB  shelf pF  replica uA  VREP-VOUT mV        buffer gain  A_x 0 mA  pass mA  Cout pF
===========  =======  ========  ==========  ========  ==========  ==================  ===========  ========  =======  =======
ss_cold_hv   4.99     26.4      55.8        21.3      19.2        2.62 to 7.03        27.6         13.4      59.4     502
ss_hot_hv    5.15     26.4      49.3        21.3      19.7        -0.566 to 5.26      32.7         11.4      48.8     491
ff_hot_lv    5.24     21.6      45.9        17.4      19.7        -15.255 to -13.239  29.0         3.4       60.8     501
tt_cold      4.98     24.0      54.6        19.4      19.0        -2.326 to 1.99      24.8         13.0      59.7     507
tt_hot       5.15     24.0      47.5        19.4      19.6        -8.753 to -3.883    30.0         7.8       50.9     496
ss_bcs_cold  4.76     21.6      52.1        17.4      16.9        -2.85 to 1.29       19.7         13.4      47.2     482
ss_bcs_hot   4.96     21.6      43.2        17.4      18.6        -13.495 to -8.779   23.3         11.7      40.4     471
ff_wcs_cold  5.30     26.4      56.3        21.3      19.8        -2.517 to 1.59      34.0         12.4      84.1     532
ff_wcs_hot   5.42     26.4      51.1        21.3      20.1        -4.378 to -0.504    41.1         2.4       71.3     521
===========  =======  ========  ==========  ========  ==========  ==================  ===========  ========  =======  =======

The regulator's own short benches at the same crossings. VOUT is taken at 0,
50 uA, 0.5 mA and 5 mA.

===========  ==================  ============  ==============  ================  ================
crossing     VOUT, V             load reg, mV  undershoot, mV  loop_x 0 mA, deg  loop_x 5 mA, deg
===========  ==================  ============  ==============  ================  ================
ss_cold_hv   0.99835 to 0.99951  1.09          35.6            64.1              59.1
ss_hot_hv    0.99801 to 0.99954  1.43          64.8            58.3              62.6
ff_hot_lv    1.0017 to 1.0024    0.77          84.7            53.9              67.7
tt_cold      0.99955 to 1.0006   1.02          41.8            62.0              62.4
tt_hot       1.0001 to 1.0013    1.17          75.0            56.1              64.8
ss_bcs_cold  1.0004 to 1.0014    0.99          45.5            61.7              65.5
ss_bcs_hot   1.0021 to 1.0033    1.15          78.5            55.8              68.9
ff_wcs_cold  0.9987 to 0.99974   0.98          38.2            61.7              59.9
ff_wcs_hot   0.9978 to 0.99917   1.28          79.6            50.8              62.6
===========  ==================  ============  ==============  ================  ================

Every row is met at every crossing. At ff_hot_lv with no load X sits at
0.90 V, 0.1 V under VOUT, so M8 is at the edge of saturation, A_x is 3.4 and
the impedance of X never turns capacitive up to 10 GHz. ``loop_x`` then has
no pole figure at X, and an earlier version of ``benches/measure.py`` printed
no margin either. It now prints the margin without the pole figure: 53.9
degrees at X and 56.3 degrees from the closed-loop output impedance
(``signoff sim crossings/crossings.toml loop_x --corner ff_hot_lv``,
schematic). The attempts made before are in ``doc/notes/ff_hot_no_load.rst``.

The amplifier's lowest gain, 43.2 dB at ss_bcs_hot, still leaves VOUT within
1.0021 to 1.0033 V there.
