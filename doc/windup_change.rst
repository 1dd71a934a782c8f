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

A clamp in gelroot_fvf pulls VSET down whenever X has collapsed, and lets go
as soon as M8 conducts again. Three devices are added:

- MI, a PMOS with its gate at X and its source and n-well at VOUT (the same
  hookup as b1), 0.5 um / 2 um. It senses VOUT - X, the gate drive that
  loop 1 gives b1. In regulation at 5 mA and ss_cold b1 has 0.67 V of gate
  drive, and MI, about a thousandth of b1's W/L, carries a fraction of a
  microamp. With X at 0 V and VOUT near 1.0 V it carries several microamps.
- MS, an NMOS sink on MI's drain (node L) from VBN, 1 um / 5 um, about 1 uA.
  It holds L at VSS until MI's current exceeds it.
- MP, an NMOS from VSET to VSS with its gate at L, 2 um / 0.5 um. With L
  high it sinks more than the amplifier's 10 uA output current.

In regulation L sits at VSS and MP is off, so the small-signal loops are
those of today. The leakage of MP into VSET at ff_hot is a DC current that the
amplifier's gain divides.

While VIN is too low, X collapses, L rises and MP holds VSET where M8 just
conducts at the present VOUT, VSET = VOUT - Vsg8. This forms a local loop (VSET,
M8, X, MI, L, MP, VSET) whose dominant pole is Cc on VSET, and it is only
closed while X is near VSS. When VIN returns, loop 1 holds VOUT at VSET +
Vsg8 and the amplifier raises VSET from there at its slew rate, so VOUT
comes up to 1.00 V from below.

Prototype figures
-----------------

``signoff sim`` of the start-up bench extended by a brown-out at 50 us
(schematic). VOUT's peak during the ramp and after the brown-out, in V:

=========  ============  ============  ============  ============
corner     ramp, 0 mA    ramp, 5 mA    brown-out 0   brown-out 5
=========  ============  ============  ============  ============
tt before  1.114         1.108         1.194         1.155
tt after   1.023         1.004         1.001         1.000
ss_cold    1.126 / 1.018 1.104 / 1.002 1.144 / 1.002 1.104 / 1.000
ff_hot     after: 1.004  after: 0.998  after: 0.998  after: 0.996
=========  ============  ============  ============  ============

Cases for the review
--------------------

- The clamp must never act in regulation, and above all not on the load
  step, where X dips towards 0.31 V with VOUT 0.1 V low. A clamp that acts
  there lowers VSET, raises M8's current into X and takes drive from b1.
- MI's threshold against the ramp and brown-out cases at ss_cold (highest
  thresholds, VOUT lowest during a brown-out) and at ff_hot (lowest
  thresholds, highest leakage).
- The local loop's stability while the clamp is active, and its hand-over
  to loops 1 and 3 when VIN returns.
- The added idle current (MS, about 1 uA at tt) against the 200 uA row.
