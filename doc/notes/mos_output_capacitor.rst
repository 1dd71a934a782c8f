Thin-oxide output capacitor of the second output
================================================

The second output's regulator, ``gelroot_ldo_la``, holds the blocks of
``gelroot_ldo`` with no size changed. Only its output capacitor differs,
because two copies of ``gelroot_ldo`` hold 193,400 um^2 of MIM and break the
kit's recommended limit for a whole chip (MIM.gR, 174,800 um^2) on their own.
``gelroot_cout_la`` is about 500 pF of thin-oxide
NMOS in inversion, gate on VOUT and source, drain and bulk on VSS, with four
cmim cells of 32.4 um square on top of it.

Construction
------------

============================  ==============================================
part                          size
============================  ==============================================
MOS capacitor XMC             558 fingers of 36 um by 2 um, 40,176 um^2 of gate
layout of XMC                 six rows, one PCell of 93 fingers each
gate contacts                 a poly strap at both ends of every finger
MIM                           4 x 32.4 um x 32.4 um, 4,199 um^2, about 6.3 pF
cell                          274.76 um x 240.60 um, 66,107 um^2
extracted devices             558 MOS, 4 cmim
MIM of ``gelroot_ldo_la``     34,321 um^2 (Cc, shelf and VREF filter 30,122)
============================  ==============================================

The cell has the width of ``gelroot_cout`` and the same sense-wire position,
so the regulator's floorplan above the capacitor is unchanged. The Metal5 and
TopMetal1 sheets are mostly bare here and carry slits
(``doc/notes/sheet_slits.rst``).

Finger length
-------------

The channel of a MOS capacitor is a distributed RC line, fed from both
diffusions. Its series resistance grows with L^2 for a fixed gate area, and a
quasi-static model shows none of it. We compared three lengths by hand on
40,000 um^2 of gate at 1.0 V, with every finger cut into eight sections in
series (ngspice, tt and ff_hot, no MIM):

======  ==========  ==================  ============  ===================
L, um   C at 2 GHz  R at 2 GHz, mohm    C at 10 GHz   ff_hot, C at 2 GHz
======  ==========  ==================  ============  ===================
4       417 pF      105                 200 pF        369 pF
3       460 pF      65                  255 pF
2       481 pF      32                  358 pF        484 pF
======  ==========  ==================  ============  ===================

The lumped device gives 498 pF at every frequency. At 4 um the capacitor has
lost 16 % by 2 GHz at tt and 27 % at ff_hot, while 2 um keeps it within 4 %,
so we use 2 um. Shorter channels need more fingers for the same area.

Every part of the diffusion must lie within 20 um of a substrate tie (LU.b).
The ties run in the VSS blocks between the rows, 1.35 um beyond each end of a
finger, so a finger may be at most about 37 um long; the fingers are 36 um.
A 36 um finger of 2 um poly is 18 squares. With about 7 ohm per square (the
kit's salicided poly resistor, rsil) it has 126 ohm end to end. With a strap
and contacts at both ends it puts 10.5 ohm in series with its own
capacitance, and the 558 fingers 19 mohm with the whole capacitor, a poly
time constant of about 9 ps, a quarter of that of the 36 um by 4 um fingers
of ``gelroot_cout`` fed from one end. The extraction holds no resistance, so
this figure is a hand estimate and no run shows it.

The kit's RF variant of the device (``rfmode=1``, the non-quasi-static
psp103_nqs model) was tried as well. It also switches on gate and substrate
networks fitted to small RF transistors and puts about 40 ohm in series
whatever the number of fingers, which no 500 pF capacitor has, so the split
copy stands in for the real channel.

Figures at every corner
-----------------------

``benches/gelroot_cout_la_block.sp`` prints every figure below. The block is
the extracted netlist (``signoff sim signoff/gelroot_drawn.toml
cout_la_block``), and its MOS devices are the kit's quasi-static ones, so its
admittance is the lumped one. The split copy in the same deck has XMC's sizes
with every finger cut along its length into eight 0.25 um sections, and a
whole copy beside it differs only by the cut. Effective C and series R are
read from Z = R + 1/(j w C).

=======  =========  ==========  ========  ==========  ==========  ===========  ===========
corner   C, 1 MHz   C, 0.90 V   Ig, uA    lumped C,   split C,    split C,     split R,
                                          to 10 GHz   2 GHz       10 GHz       2/10 GHz
=======  =========  ==========  ========  ==========  ==========  ===========  ===========
tt       515.7 pF   510.9 pF    6.4       515.7 pF    491.5 pF    383.1 pF     32 / 28 mohm
ss_cold  504.8 pF   500.3 pF    1.0       504.8 pF    482.4 pF    402.6 pF     27 / 25 mohm
ss_hot   491.3 pF   486.1 pF    3.1       491.3 pF    460.3 pF    307.1 pF     48 / 38 mohm
ff_cold  540.5 pF   536.1 pF    13.7      540.2 pF    519.5 pF    436.0 pF     25 / 23 mohm
ff_hot   528.9 pF   521.0 pF    46.3      525.8 pF    496.6 pF    336.0 pF     44 / 35 mohm
=======  =========  ==========  ========  ==========  ==========  ===========  ===========

- C at 1 MHz and 1.0 V is the row ``cout_la_capacitance`` (450 to 550 pF).
  It holds 12.6 pF of wiring (``gelroot_cout_la.wiring_fF`` of signoff's pex).
- C at 0.90 V, near the minimum of the load step, is 0.8 to 1.5 % below it.
- The gate current at 1.00 V is a minimum load on VOUT and part of the idle
  current. At ff_hot it is 46 uA, about 88 nA/pF.
- The lumped series R is 0.30 to 0.31 mohm at every corner, the MIM cells' own
  resistor. The lumped C does not fall with frequency, and at ff_hot the
  reading at 1 MHz is 0.6 % high because of the gate leakage.
- The split copy reads 1.6 % (tt) and 1.3 % (ff_hot) less than the whole
  one at 1 MHz, because each 0.25 um section carries the threshold of a
  short device; the other corners were not read. With four sections the
  loss at 2 GHz read 0.1 to 0.2 dB lower, on a copy of the earlier drawing
  with 279 fingers of 72 um and the same channel length, so eight are kept
  as the pessimistic figure.

What the PSR row reads
----------------------

The ``psr`` row reads ``psr_min_db``, the least supply rejection from 1 Hz to
2 GHz at 5 mA, on the extracted regulator, whose capacitor is the lumped one
above. That figure is taken near loop 1's crossover, below 110 MHz at every
corner (59 to 105 MHz on the extracted regulator), where the split copy has
lost well under 0.1 % of its capacitance at 1 MHz. Above the
crossover the ripple on VOUT follows the capacitor's impedance, so the real
device loses ``zloss = 20 log(|Z_split| / |Z_whole|)`` against the row's
model there:

=======  ==================  ===================
corner   zloss at 2 GHz, dB  zloss at 10 GHz, dB
=======  ==================  ===================
tt       0.43                4.08
ss_cold  0.33                3.21
ss_hot   0.72                5.73
ff_cold  0.30                3.15
ff_hot   0.67                5.62
=======  ==================  ===================

We ran ``psr`` once outside CI on the schematic regulator with the split
capacitor in place of the lumped one, on the earlier drawing's 279 fingers of
72 um, whose channel length and gate area the present fingers keep.
``psr_min_db`` came out the same to 0.01 dB at every corner (27.2 dB at
ss_hot, 33.4 dB at tt), the supply
rejection at 2 GHz fell by 0.3 to 0.7 dB from 46 to 50 dB, and
``psr_10ghz_db`` by 3 to 6 dB (54.5 dB at tt). The poly estimate above, 19
mohm in series with the split copy, adds 0.2 to 0.3 dB at 2 GHz and 1.6 to
2.2 dB at 10 GHz (by hand from the table's split C and R). The row, read on
the lumped capacitor, therefore holds for the real device with its margin
intact. The 10 GHz figure of the extracted regulator is optimistic by about
5 to 8 dB, on top of the wiring's resistance and inductance, which the
extraction leaves out.

In ``loop_x`` the split capacitor leaves the margin at X within 0.4 degrees
of the lumped one, but ``zout_peak`` then peaks near 10 GHz, where the
channel's R lifts ``|Zout|`` above the line of Cout taken at 1 MHz, and no
longer reads as a margin. The extracted benches see the lumped capacitor and
are not affected.

The second output's channel
---------------------------

The figures below come from an earlier design of the channel, with the
earlier capacitor drawing of 279 fingers of 72 um; the sign-off rows of the
README hold the figures of the design as built. The regulator benches were
run on ``gelroot_ldo_la`` and ``gelroot_loops_la`` from copies of the decks
outside the repository, on
the schematic at tt and on the extracted netlists at every corner (the
regulator flat, the loop benches with the extracted blocks under the
schematic top level):

========================  ==============  ==============  ===========================
figure                    tt, schematic   tt, extracted   worst extracted, corner
========================  ==============  ==============  ===========================
VOUT over 0 to 5 mA       0.9997-1.0009   0.9998-1.0009   0.9949 V (ff_hot), 1.0034 V
load regulation           1.10 mV         1.10 mV         2.52 mV (ff_hot)
X at 5 mA                 0.460 V         0.460 V         0.326 V (ss_cold)
undershoot                39.6 mV         40.3 mV         60.9 mV (ff_hot)
psr_min_db                33.4 dB         27.2 dB         24.6 dB (ss_hot)
psr_10ghz_db              58.5 dB         57.1 dB         55.7 dB (ss_cold)
loop_x pm, 0 / 5 mA       64.1 / 60.4     62.9 / 60.6     56.9 deg (ff_hot, 0 mA)
loop_fb pm, 0 / 5 mA      103.9 / 106.9   103.6 / 106.7   100.0 deg (ff_hot, 0 mA)
loop_rep peak, 0 / 5 mA   -10.8 / -10.4   -10.7 / -10.4   -9.4 dB (ff_cold, 5 mA)
startup settling          0.00 %          0.00 %          0.00 %
startup peak              1.019 V         1.019 V         1.019 V (tt, 0 mA)
iq at no load             195.3 uA        195.9 uA        tt only
========================  ==============  ==============  ===========================

Every figure meets the specification's limit for its row, so no other block
needed a change. The idle current is 2.2 uA above the first output's at tt
(193.8 uA, extracted), mostly the gate current of the larger thin-oxide area
(6.4 uA against 4.8 uA). On the schematic,
``loop_fb`` at ss_cold and ff_cold with 5 mA reaches its operating point only
by the transient fallback, as it does for the first output, and the
extracted blocks give 105.5 and 109.0 degrees there.

With 558 extracted fingers in place of 224, ``load_step`` (``signoff sim
signoff/gelroot.toml load_step --corner tt``) took 179 s on the extracted
``gelroot_ldo_la`` against 90 s on ``gelroot_ldo``, the two started together
on 8 cores beside one other simulation.
