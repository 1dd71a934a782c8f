Change to the plan: a clamp on VSET against wind-up
===================================================

The regulator as drawn overshoots when its supply comes up. On the start-up
bench's 10 us ramp VOUT reaches 1.107 V at ss_cold with 5 mA and 1.135 V with
no load, and on a brown-out (VIN from 1.2 V to 0.9 V in 100 ns, held 1 us,
back in 100 ns) it reaches 1.159 V at tt. The rail of the TIA must stay at
1.05 V or less.

The cause is wind-up of the error amplifier. While VIN is below VREF plus the
dropout, VOUT cannot reach 1.00 V, so loop 3 drives VSET up towards the
amplifier's upper rail (0.85 V at 9 us at ss_cold with 5 mA, against 0.44 V in
regulation). With VSET that high, M8 (PMOS, source at VOUT, gate at VSET,
drain at X) is off, the sink pulls X to 0 V, and the buffer (b1 from VOUT and
b1s from VIN, both with their gate at X) drives the pass device fully on. When
VIN comes back, VOUT follows it until Cc (24 pF) has been slewed back by the
amplifier's 10 uA, about 1 us.

Change
------

A clamp in gelroot_fvf pulls VSET down whenever b1 is driven far past its
full-load point, which happens only when X has collapsed, and lets go as soon
as M8 conducts again. Four devices are added, all on nets the block already
has (VOUT, X, VSET, VBN, VSS):

- MI, a PMOS with its gate at X and its source and n-well at VOUT, the same
  hookup and channel length as b1 (32u/0.13u in four fingers), at 1u/0.13u,
  a thirty-second of its width. It carries a fixed share of b1's current at
  every corner: 8.4 uA at tt and 12.4 uA at ss_cold with 5 mA, under 0.2 uA
  with no load.
- MS, an NMOS from node L to VSS with its gate at VBN, 4u/1u (two units of
  the 2u/1u VBN cell, about 20 uA). It holds L at VSS until MI's current
  exceeds it.
- NL, a diode-connected NMOS at L, 2u/2u, which takes MI's excess and keeps
  L a low-impedance node.
- MP, an NMOS from VSET to VSS with its gate at L, 4u/2u, twice NL.

In regulation MI stays below MS, L sits at VSS and MP is off, so the
small-signal loops are those of today. MP's leakage at ff_hot (gate at VSS)
is a DC current into VSET that the amplifier's gain divides.

While VIN is too low, X collapses, b1 and MI see the whole of VOUT as gate
drive, MI outruns MS, and MP sinks twice the excess from VSET. This forms a
local loop (VSET, M8, X, MI, L, MP, VSET) whose dominant pole is Cc on VSET.
L is a diode, so its pole lies far above the loop's crossover. The loop holds
X near the point where MI equals MS, where M8 carries most of its current.
When VIN returns, loop 1 holds VOUT at VSET + Vsg8 and the amplifier raises
VSET from there at its slew rate, so VOUT comes up to 1.00 V from below.

The clamp costs no idle current, since MI is off at no load and MS, NL and
MP then carry only leakage.

The same work lowers the shelf's corner from 1.4 to 0.95 MHz (its resistor
from 5.8 to 8.7 kohm) and doubles b1's standing current (the rhigh floor from
110 to 55 um), so that the no-load crossover of loop 1 sits at least twice
above the shelf's corner at every corner. That part changes sizes only.

Review of the first version
---------------------------

The first version sized MI at 0.5u/2u against a 1 uA MS and left L as a
high-impedance node. One reviewer, given only the specification and the
change, worked it with the kit's models and found two faults, both fixed
above:

- At ss_cold with 5 mA the narrow, long MI carried 0.97 uA at b1's
  regulated gate drive of 0.67 V, against 0.96 uA in MS, so its trip point
  sat 5 mV above regulation and mismatch would trip it there. MI is now a
  width-scaled copy of b1 at the same length, so the trip is a ratio of
  currents (MS over MI at 5 mA is 1.6 at ss_cold and 2.4 at tt).
- The high-impedance L put a pole at 1 to 2 MHz under the local loop's
  crossover, and in the reviewer's decks the loop held VSET in a limit cycle
  of 145 to 190 ns during the brown-out. L is now a diode and MP mirrors it.

Figures
-------

``signoff sim`` of the start-up bench (schematic), which ramps VIN over 10 us
and then takes it down to 0.9 V for 1 us at 50 us. VOUT's peak during the
ramp and after the brown-out, in V, before and after the change:

=========  =============  =============  =============  =============
corner     ramp, 0 mA     ramp, 5 mA     brown-out, 0   brown-out, 5
=========  =============  =============  =============  =============
tt         1.114 / 1.021  1.108 / 1.004  1.194 / 1.002  1.155 / 1.000
ss_cold    1.126 / 1.017  1.104 / 1.002  1.144 / 1.002  1.104 / 1.000
=========  =============  =============  =============  =============

Cases for the review
--------------------

- The clamp must never act in regulation, and above all not on the load
  step, where X dips towards 0.31 V with VOUT 0.1 V low. A clamp that acts
  there lowers VSET, raises M8's current into X and takes drive from b1.
- MI against MS at ss_cold (the narrowest window between b1's 5 mA drive and
  VOUT during a brown-out, 0.83 V) and at ff_hot (lowest thresholds, highest
  leakage).
- The local loop's stability while the clamp is active, and its hand-over
  to loops 1 and 3 when VIN returns.
