Change to the plan: loop 1 after the first cut
==============================================

The first cut closes loop 1 (VOUT, M8, X, b1, mirror, d1, VG, pass device)
against 100 pF of MIM capacitance, with a series R-C from X to VSS that lowers
the gain at X above about 4 MHz. Two things go wrong with it. The loop gain
G1 grows about twentyfold from no load to 5 mA, because b1, the mirror, d1
and the pass device all run near weak inversion and their gm follows the load,
so the shelf that keeps the heavy-load crossover below the pole at X also
puts the no-load crossover next to the starved mirror and VG poles. And the
shelf capacitor holds X at its old level on a load step, so b1, whose source
is VOUT, loses gate drive as VOUT falls. We measured 176.5 mV of undershoot at
tt and 348.9 mV at ss_hot, against 150 mV, and 32.4 degrees at X at ff_cold
with 5 mA, against 45.

The change keeps the topology of every loop. It adds output capacitance
under the MIM array, moves the shelf capacitor's return from VSS to VOUT,
and resizes four devices.

Changes
-------

- gelroot_cout gets a thin-oxide NMOS capacitor under the MIM array, gate on
  VOUT and source, drain and bulk on VSS, 32,256 um^2 of gate (224 fingers
  of 36 um by 4 um), about 400 pF. The long fingers keep the extracted device
  count, and with it the time of every transient, low. Cout becomes about 500 pF. Both crossovers
  fall by five while the non-dominant poles stay where they are, and the
  undershoot, set by the delay of the drive chain over Cout, falls with it.
  A thick-oxide device was tried first and dropped: at l=1u its capacitance
  is half gone at 1 GHz and the closed loop peaked more. The thin oxide
  leaks 5.0 uA at tt, 2.4 uA at ss_hot, 10.9 uA at ff_cold and 36 uA at
  ff_hot (the kit's model at 1.0 V), which the loop sees as load current.
- The shelf capacitor returns to VOUT and grows from 9.6 to 19.2 pF (four
  cap_cmim of 4.8 pF), and its resistor goes from 4.2 to 5.8 kohm (rppd
  0.5 um by 11 um). Above the shelf corner at about 1.4 MHz X sees the
  resistor to a node that follows VOUT, so b1's drive VOUT - X is gm8 R times
  the VOUT error with no -1 term, and on a falling VOUT the capacitor pulls X
  down with it instead of holding it.
- M8 and M7 go from l=0.25u to l=0.13u, with the same finger widths (2.8u,
  12 and 3 fingers). The lower output resistance of M8 cuts A_x and raises
  the pole at X, which both help the 5 mA margin.
- The sink at X drops from ten to nine units of the 2 um / 1 um VBN cell
  (about 106 uA). The tenth unit only served to pull X through the first
  cut's clamp.
- An rhigh resistor (0.5 um by 110 um, about 0.36 Mohm) from b1's mirror
  input N1 to VSS keeps a small standing current in b1 at ff_hot with no
  load.
- Cc grows from 8 to 24 pF (six cap_cmim of 4 pF on VSET), so that loops 2
  and 3 cross well below loop 1 at ff_hot with no load, where loop 1 crosses
  near 2 MHz.

The loop and PSR benches also change the way they find their operating point,
because at ss_cold with 5 mA ngspice reached it only by its transient
fallback, which the benches refuse. Each bench now sweeps its load current
from zero to its value in a DC sweep, sets nodesets on thirteen nodes from
the sweep's last point (alterparam and reset), and then runs its operating
point, which converges by Newton iteration from there. The transient fallback
is still refused.

What it gives
-------------

Schematic, ``signoff sim`` of each bench at every corner. pm_deg is the row's
figure, the phase margin read at X. zout_pm_deg is printed beside it by the
same bench and is taken from the peak of the closed-loop output impedance
over the line of Cout.

=========  ===========  ===============  ===============  ======  =========
corner     undershoot   loop_x 0 mA      loop_x 5 mA      psr     loop_fb
           mV           deg / zout deg   deg / zout deg   dB      deg, min
=========  ===========  ===============  ===============  ======  =========
tt         53.5         59.6 / 53.7      62.2 / 50.3      30.6    100
ss_cold    41.0         65.7 / 55.3      63.3 / 50.2      28.2    100
ss_hot     70.2         60.4 / 54.7      67.2 / 51.9      23.9    101
ff_cold    42.0         57.6 / 51.6      59.6 / 49.0      32.2    103
ff_hot     84.7         50.5 / 55.3      62.0 / 50.8      29.8    93.6
=========  ===========  ===============  ===============  ======  =========

These runs had the MOS capacitor as 1600 fingers of 10 um by 2 um, the same
gate area, before it was redrawn in 224 longer fingers
(``doc/notes/extracted_runtime.rst``). The sign-off run on the extracted
layout is in the README.

Quiescent current at tt is 191.5 uA. X at ss_cold with 5 mA is 0.326 V.
VOUT stays within 0.9958 to 1.0051 V over load, supply and 30 mismatch
samples, load regulation is 1.43 mV at worst, and start-up settles at every
corner and load. At ss_cold with 1.32 V and 5 mA, a crossing outside the
five corners, loop_x gives 57.4 and 45.6 degrees.

The two margins part by up to 12 degrees. The peak of 1/|1+T| lies above the
crossover wherever the phase keeps falling past it, so the margin taken from
the peak is the lower of the two. Both stay above 45 degrees at every corner
and load.

What it does not mend
---------------------

At ff_hot with no load X still sits at 0.91 V, 90 mV below VOUT, so M8 is at
the edge of saturation there and A_x is reduced. b1 (32u/0.13u) conducts
a few uA at a very small Vsg when hot and fast. A longer b1 (44u/0.18u) lifts
M8's drop to 130 mV but costs 5 degrees at 5 mA, and a 5 uA current floor from
VBN pushes the idle current to 200.3 uA. The loop has its margin there
(50.5 degrees), so we leave it.

Circuits after the change
-------------------------

Only the blocks that change. Every other device is as in the first cut.

::

  .subckt gelroot_fvf VOUT VSET X VBN VSS
  XM8 X VSET VOUT VOUT sg13_lv_pmos w=33.6u l=0.13u ng=12
  XM9 X VBN VSS VSS sg13_lv_nmos w=18u l=1u ng=9
  XR1 X XRC VSS rppd w=0.5u l=11u b=0
  XC1 XRC VOUT cap_cmim w=56.6u l=56.6u
  XC2 XRC VOUT cap_cmim w=56.6u l=56.6u
  XC3 XRC VOUT cap_cmim w=56.6u l=56.6u
  XC4 XRC VOUT cap_cmim w=56.6u l=56.6u
  .ends gelroot_fvf

  .subckt gelroot_replica VIN VSET VREP X VBP
  XM7 X VSET VREP VREP sg13_lv_pmos w=8.4u l=0.13u ng=3
  XM10 VREP VBP VIN VIN sg13_lv_pmos w=8u l=1u ng=4
  .ends gelroot_replica

  .subckt gelroot_buffer VIN VOUT X VG VSS
  XB1 N1 X VOUT VOUT sg13_lv_pmos w=32u l=0.13u ng=4
  XN1 N1 N1 VSS VSS sg13_lv_nmos w=6u l=0.2u ng=1
  XRF N1 VSS VSS rhigh w=0.5u l=110u b=0
  XN2 VG N1 VSS VSS sg13_lv_nmos w=54u l=0.2u ng=9
  XB1S S X VIN VIN sg13_lv_pmos w=1.2u l=0.13u ng=1
  XN3 S S VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
  XN4 VG S VSS VSS sg13_lv_nmos w=56u l=0.13u ng=14
  XN5 S VOUT VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1
  XD1 VG VG VIN VIN sg13_lv_pmos w=208u l=0.13u ng=26
  .ends gelroot_buffer

  .subckt gelroot_cout VOUT VSS
  * 100 cap_cmim w=25.8u l=25.8u from VOUT to VSS, as before, and:
  XMC VSS VOUT VSS VSS sg13_lv_nmos w=8064u l=4u ng=224
  .ends gelroot_cout

  * gelroot_ea: Cc of six cap_cmim w=51.6u l=51.6u from VSET to VSS

The rest of the first cut, for the cases below: gelroot_pass is one PMOS
w=832u l=0.13u ng=104 from VIN to VOUT with gate VG. The replica's source is
four 2 um / 1 um VBP units (20 uA). The amplifier has 2 um / 2 um NMOS input
units (VREF 4, VREP 1, VFB 3), a 12 uA tail, 10 uA folding sources, PMOS
cascodes biased from VCP and a cascoded NMOS mirror load. The bias gives VBN
from a 10 uA diode (2 um / 1 um), VBP from a 5 uA leg and VCP from a 5 uA leg
with a 51 kohm rppd. Wire loads are estimated on every top-level net (40 fF
on VOUT, 30 fF on VG, 5 to 20 fF elsewhere).

Review
------

The first version of this change (shelf capacitor on VOUT at 3.7 kohm, the
rhigh floor, nine-unit sink and Cc of 16 pF, with 100 pF on VOUT) was
reviewed against the specification alone, and so was the second (400 pF of
MOS capacitance, the shelf at 18 kohm and 9.6 pF, M8 at l=0.13u). The faults
of both reviews and what was done about them are rows 20 to 29 of
``doc/design_review.rst``. This version is the second with the fixes of its
review folded in.
