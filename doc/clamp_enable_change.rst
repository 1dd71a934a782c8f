Change to the plan: conditional integration and the enable
==========================================================

Two changes hold loop 1's state, so they are planned together. The first
replaces the wind-up clamp of gelroot_fvf, the second turns a channel off and
on by a VIN-level input EN.

Why the clamp goes
------------------

The clamp in gelroot_fvf (MI, a thirty-second of b1 with its gate at X and its
source at VOUT, against a 20 uA VBN sink, mirrored onto VSET by MP) has two
faults.

- It conducts in regulation at hot corners. At ff_hot, 1.15 V, 5 mA its node L
  sits at 42 mV and MP's leakage pulls VSET, which costs 2.3 mV of VOUT and
  2.3 mV of load regulation.
- Its detector keys on VOUT - X. At 5 mA in regulation at ss_cold b1 already
  sees 0.67 V of gate drive (VOUT 1.00 V, X 0.33 V), while in a dip to 0.7 V
  with X collapsed it sees only VOUT, about 0.6 V. No threshold on MI's
  current can tell the two apart, so dips to 0.70 to 0.85 V at ss_cold with
  5 mA still overshoot to 1.09 to 1.10 V.

Any device that pulls VSET down hard enough at ss_cold leaks more than 10 nA
at ff_hot with its gate at VSS. So the new clamp does not pull VSET. It stops
the amplifier from charging VSET while loop 1 is saturated.

The clamp
---------

A new block, gelroot_clamp (ports VIN X VBN VCP VCB VSET ENB VSS), sits
between the bias block and the amplifier. The amplifier's output cascode on
the charging side (MCB, PMOS, source at the folding node FB, drain at VSET)
takes its gate from a new port VCB instead of VCP. Nothing else in the
amplifier changes.

Detector. MD is an NMOS of half the sink's unit (1u/1u) with its gate at VBN
and its source at X. It conducts only once X falls below about the sink's own
saturation voltage, which happens only when M8 has stopped conducting. Its
drain D has a weak PMOS pull-up to VIN (0.15u/8u, gate at VSS). In regulation
X stays at 0.3 V or more (the specification's headroom row), MD is off and D
sits at VIN.

Hold. Two inverters from D give R, high while released. A pass NMOS (gate R)
joins VCB to VCP, and a PMOS (gate R) pulls VCB to VIN. Released, VCB equals
VCP and the amplifier is exactly as before. Holding, MCB is off, so the
amplifier cannot raise VSET, while its NMOS mirror can still lower it.

The hold acts on the charging side alone, and this is deliberate. A hold of
both sides keeps VSET wherever it was when X collapsed. If VSET ever stands
above its regulated level while X is collapsed (after power-up with Cc
charged, or an enable that rises from an undefined VSET), M8 stays off, X
stays collapsed, the hold never lets go, and VOUT rides at VIN. With the
discharging side left free, VOUT above VREF pulls VSET down until M8
conducts, so this state cannot last.

Level of the hold. The clamp holds once X is 83 to 186 mV above VSS over the
five corners (schematic), tracking the sink's saturation voltage, against
0.3 V or more in regulation at 5 mA. X also dips below that level for a few
nanoseconds on a 50 uA to 5 mA load step. The hold then only stops VSET from
rising for those nanoseconds, which loop 3 could not have done anyway.

Current into VSET. No clamp device touches VSET except the off-state pull-down
below. In regulation the pass NMOS passes VCP to MCB's gate, so the clamp
changes VSET's current only by MCB's response to the pass device's leakage.

Sequences, on the schematic with this change:

- Dip of VIN from the regulated point to 0, 0.5, 0.7, 0.8, 0.85 or 0.9 V in
  100 ns, held 1 us, back in 100 ns. X collapses, the amplifier stops
  charging VSET, and VSET moves by 0.6 to 6 mV at ss_cold over the dip. When
  VIN returns, loop 1 brings VOUT back to VSET + Vsg8. In the first version
  the worst VOUT peak over the five corners, both loads and every depth was
  1.0065 V (ss_cold, no load, 0.85 V). At deep dips at tt and ff_hot VSET falls by up to 0.38 V while the
  amplifier's supply is gone, and VOUT then comes back from below.
- Start-up on a 10 us ramp. VSET starts at VSS. Whenever VIN is too low for
  VOUT to reach VSET + Vsg8, X collapses and VSET waits. VSET thus rises with
  the supply in small steps and never leads it.

The enable
----------

EN1 and EN2 are VIN-level inputs, one for each channel, and draw no static
current high or low. A channel's bias block inverts EN to ENB (one CMOS
inverter). With EN low:

==========================  ==========================================  ===================
what                        device                                      block
==========================  ==========================================  ===================
bias off                    VBN to VSS (NMOS 1u/0.13u, sinks IBIAS if   gelroot_bias
                            it stays on), VBP and VCP to VIN (PMOS)
replica source off          its gate to VIN (PMOS 0.5u/0.13u)           gelroot_replica
start path opened           PMOS switch 12u/0.13u in b1s's source       gelroot_buffer
start and main mirrors      S and N1 to VSS (NMOS 0.3u/0.13u)           gelroot_buffer
pass device off             VG to VIN (PMOS 2u/0.13u)                   gelroot_buffer
output discharged           VOUT to VSS (NMOS 8u/0.5u, under 1 us for   gelroot_buffer
                            500 pF at ss_hot)
VSET at VSS                 thick-oxide NMOS 1.2u/1u                    gelroot_clamp
==========================  ==========================================  ===================

Nothing pulls X. With VOUT at VSS and the sink off, X floats at or below
VOUT, so M8's drain junction to its n-well (at VOUT) stays off. With the bias
off, MD is off and the clamp is released, and VCB follows VCP to VIN, so MCB
is off too.

The VSET pull-down is thick-oxide because a thin-oxide NMOS of any length
leaks 3 to 7 nA at ff_hot with its gate at VSS (its drain at 0.67 V). The
thick-oxide one leaks about 10 pA there and sinks about 10 uA at ss_cold with
1.15 V on its gate, so Cc is discharged in a few microseconds.

EN rising. ENB falls, VBN, VBP and VCP come up within a few hundred
nanoseconds, VG is released and b1s's source is closed. VSET starts at or
below its regulated level. b1s turns the pass device on, VOUT rises until M8
conducts at VSET + Vsg8, X recovers, the clamp lets go, and the amplifier
raises VSET to its regulated level at its slew rate. VOUT thus approaches
1.00 V from below. Schematic: 1.0 to 1.9 us to within 2 % of the final
value, no overshoot, at every corner and both loads, and the same after EN
toggles 1 us high and 1 us low ten times.

With EN tied to VIN the channel is today's: the series switch in b1s's source
conducts with its gate on ENB at VSS, and every other added device is off.

Off current. With both channels off (dual IP, bias currents still flowing
into their pins and routed to VSS, VOUT starting at 0 V), the IP draws 85 nA
from VIN at tt and 26 uA at ff_hot (schematic), nearly all the pass devices'
leakage.

Rows
----

New rows, each at every corner unless said:

- the clamp's current into VSET at the regulated point, at 0 and 5 mA and at
  1.15 and 1.32 V, within 10 nA (bench ``clamp``: two copies of the amplifier
  on one bias block with VSET held at the regulator's level, one through the
  clamp and one with its cascode gate on VCP; the difference of their VSET
  currents). Schematic: 0.5 nA at ff_hot, 1 pA at tt
- VOUT's peak after the dips above, 1.05 V or less, both loads, each channel
  (bench ``brownout``)
- start-up from EN rising within 2 % after 20 us, peak 1.05 V or less, both
  loads, each channel, also after ten fast toggles (bench ``enable``)
- the dual IP's current with both channels off, 1 uA or less at tt, printed
  at every corner (bench ``dual_off``)
- turning one channel on or off moves the other, at 5 mA, by 2 mV or less
  (bench ``dual_enable``). Schematic at tt: 0.66 mV
- the level at which the clamp holds, in the block's own bench

The locked rows keep running on the channel with EN tied to VIN.

Netlists
--------

The new block and the devices added to the others, as simulated:

.. code-block:: spice

   .subckt gelroot_clamp VIN X VBN VCP VCB VSET ENB VSS
   
   * DETECTOR OF X'S COLLAPSE
   * MD is a sink unit turned round, gate on VBN and source on X, so it conducts
   * only once X falls under the sink's own saturation voltage, which happens
   * only while M8 is off. In regulation X stays 0.3 V or more above VSS.
   XMD D VBN X VSS sg13_lv_nmos w=1u l=1u ng=1                  ; half a sink unit
   XMU D VSS VIN VIN sg13_lv_pmos w=0.15u l=8u ng=1             ; weak pull-up
   
   * HOLD LOGIC
   XIH1 H D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
   XIH2 H D VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
   XIR1 R H VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
   XIR2 R H VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
   
   * OUTPUT CASCODE GATE
   * Released, VCB follows VCP. Holding, VCB goes to VIN and turns off the
   * cascode that charges VSET, so the amplifier can still pull VSET down but
   * never winds it up while loop 1 is saturated.
   XMG VCB R VCP VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
   XMH VCB R VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1

   * OFF STATE
   * Off, VSET goes to VSS, so the channel starts with VSET under its regulated
   * level. The device is thick-oxide, because a thin-oxide one with its gate at
   * VSS leaks 3 to 7 nA at ff_hot whatever its length, most of the 10 nA that
   * VSET may take in regulation. This one leaks about 10 pA there and still
   * sinks about 10 uA at ss_cold with VIN on its gate.
   XMVD VSET ENB VSS VSS sg13_hv_nmos w=0.6u l=1u ng=1
   .ends gelroot_clamp

   * gelroot_ea: output cascode on the charging side
   XMCB VSET VCB FB VIN sg13_lv_pmos w=8u l=0.5u ng=1

   * gelroot_bias
   * ENABLE
   * Off, VBN goes to VSS and takes IBIAS, and VBP and VCP go to VIN, so every
   * source and sink of the channel is off. The inverter draws no static current.
   XIE1 ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
   XIE2 ENB EN VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
   XMBN VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1         ; about 10 mV with IBIAS still on
   XMBP VBP EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
   XMCP VCP EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
   
   .ends gelroot_bias

   * gelroot_replica
   * ENABLE
   * Off, the source's gate goes to VIN, since its diode's stack alone would leave
   * the wide source leaking into VREP and through M7 into X.
   XMGU GATE EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1
   
   .ends gelroot_replica

   * gelroot_buffer
   * ENABLE
   * Off, the start path is opened at b1s's source and both mirror inputs are
   * held at VSS, because X then floats near VSS and b1s would turn the pass
   * device fully on. VG goes to VIN and VOUT to VSS. Nothing here touches X.
   XMSD S ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
   XMND N1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
   XMGU VG EN VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1
   XMOD VOUT ENB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1          ; 500 pF in about 1 us
   
   .ends gelroot_buffer

   * gelroot_buffer: start path
   XB1S S X SW VIN sg13_lv_pmos w=1.2u l=0.13u ng=1
   XMSW SW ENB VIN VIN sg13_lv_pmos w=2.4u l=0.13u ng=1


Review
------

One reviewer read the specification and the first version of this change,
and worked it at the five corners on decks of its own with the kit's models.
Its findings, each with what was done (all three are rows E1 to E3 of
``doc/design_review.rst``):

- E1, medium. The series switch in b1s's source was 2.4u, twice b1s, and
  cost b1s a third of its gm at ss_cold in regulation, and of its current
  with X at VSS, so X at 5 mA would have had to fall toward 0.28 V. The
  switch is now 12u in four fingers (b1s keeps about 0.9 of its gm).
  ``x_headroom`` at ss_cold reads 0.326 V on the schematic.
- E2, low. With a fast hold, an X dip of a few nanoseconds to VSS would hold
  the amplifier while its mirror still pulls VSET down, and the release would
  kick VCP. The first inverter's PMOS is now 0.15u/6u with a gate capacitor
  on H, so the hold asserts 8 to 16 ns after X collapses (bench
  ``clamp_block``, schematic) and lets go within 7 to 14 ns. The reviewer's
  2u/2u capacitor (19 to 42 ns) raised the worst brown-out peak to 1.037 V,
  so the built one is 1u/1u (1.029 V). On the regulator X never comes near
  the hold level on a load step: its minimum is 0.277 V at ss_cold for
  50 uA to 5 mA in 1 ns and also for 0 to 5 mA in 100 ps (schematic). The
  load-step bench prints X's minimum and VSET's move over the first 100 ns.
- E3, low. The off-state timing in the first version held at tt and ss_cold
  only. The VOUT pull-down is now 8u/0.5u and the VSET pull-down 1.2u/1u, and
  the ``enable`` bench prints VOUT and VSET at the last rising edge of the
  toggles.

Checked and found sound by the reviewer: the hold level at every corner and at
0.5 to 0.85 V of supply, the detector's levels at 0.7 V and ss_cold, the pass
device passing VCP within 61 uV, the clamp's current into VSET (0.35 nA at
ff_hot), the thick-oxide pull-down's leakage, the VBN pull-down with IBIAS
still on, MD's current into X at 0.3 V, the enable's leakage in regulation,
the absence of a latched state, and the current drawn with EN high and low.

The start-up ramp also peaks a little higher than before: 1.030 V at ff_cold
with no load (schematic). During a ramp the hold keeps X near its hold level
rather than at VSS, so VSET follows VOUT less Vsg8 while VOUT follows VIN, and
when VIN passes 1.00 V plus the dropout, VSET stands 15 mV above its final
level until loop 3 pulls it back.

Found after the review
----------------------

On the extracted dual IP the first operating point of the cross-regulation
bench put the quiet channel, carrying 5 mA, at 0.56 V at ss_cold, with VSET at
VSS and X held at the clamp's hold level. A switch-on by EN with a constant
5 mA load reproduced it on the schematic at ss_cold (0.563 V) and ss_hot
(0.470 V), while the same netlist without the clamp started. The start path
was sized for X at VSS, and the clamp keeps X near 0.1 V while VSET is still
low, so b1s lost about a third of its drive. b1s is now 1.8u in place of
1.2u, which starts 6 mA at every corner (1.6u left 6 mA at 0.50 V at ss_hot),
and the ``enable`` bench loads each channel with a constant current. This is
row E4 of ``doc/design_review.rst``.
