==================================
Supply current at power-up
==================================

1. Design
=========

The ladder's node sources (P1 to P3 and PT, fourteen pfet_01v8 24/20
units on the gate line pt) take their current from the sink ST, two units
on nc. The tuning cell now holds lref at vss until a replica of that line
has settled, and switches the input clamps off for as long as lref is held.
The devices are listed below (tuning cell).

.. list-table:: Core sources ready
   :header-rows: 1

   * - Device
     - Size (W/L um)
     - Purpose
   * - PR
     - pfet_01v8 24/20
     - replica of one core source unit, diode on ptq
   * - PM
     - pfet_01v8 24/20
     - copies the replica current into rdy
   * - NR1 to NR5
     - nfet_01v8 12/20, five in series on nc
     - a fifth of a core sink unit
   * - ND1, ND2
     - nfet_01v8 0.5/20, two in series on itune
     - about 1 nA against the sense current of about 4 nA
   * - PI, NI1, NI2
     - pfet_01v8 1/1, nfet_01v8 0.5/20
     - inverter, nrdy high until rdy rises
   * - NH
     - nfet_01v8 2/1
     - holds lref at vss while nrdy is high
   * - NV, PV
     - nfet_01v8 1/1, pfet_01v8 1/1
     - switch from vrr to vcl, the gate line of the input clamps
   * - NL1, NL2
     - nfet_01v8 1/1, 0.5/20 on itune
     - holds vcl at vss, limited to about 2 nA

ptq carries two pfet units on a fifth of a sink unit, so its gate charge
over its sink current is 1.4 times that of pt (fourteen units on two sink
units), and rdy rises after the core sources conduct at every ramp rate.
The tuning line only gains the gates of the replica sink, and at rest the
added branches draw about 5 nA.

While lref is held, each pin sits about 0.35 V lower and the clamp on vrr
would conduct a few nanoamperes into the detector, which took them for
signal (section 4). The clamps therefore take their gate from vcl, which
equals vrr at rest because the switch carries no current. The pull-down on
vcl is limited to about 2 nA, so vrr sags by 26 mV while the switch closes
instead of collapsing.

2. Failure
==========

The supply current burst once for about 0.1 ms during every power-up. The
startup testbench now reports the peak supply current of each ramp over its
whole transient, and the own row power_up_peak holds it to 10 uA. The
table below gives revision b4eea3f with that testbench (``signoff sim`` of
the startup bench on a copy of that revision, extracted core).

.. list-table:: Peak supply current at revision b4eea3f (uA)
   :header-rows: 1

   * - Corner
     - 10 us ramp
     - 100 us ramp
     - 1 ms ramp
   * - tt
     - 51.9
     - 53.5
     - 53.8
   * - ss_cold
     - 51.2
     - 51.3
     - 49.8
   * - ff_hot
     - 7.60
     - 7.62
     - 7.46

The 1 ms ramp bursts as well, although the power-on reset never lifts on
it, so the burst is not tied to the reset.

3. Cause
========

A scratch transient of the startup deck at tt with a 100 us ramp
(extracted core, core nodes saved) gives the sequence below.

* The tuning line nc rises from 0 to 0.45 V over about 1 ms, since about
  21 nA charges the gates of 34 sink units of 12/20.
* pt stays within 35 mV of vdd until 0.5 ms and reaches 0.85 V only at
  1.1 ms. Its fourteen source units are discharged by the two ST units,
  whose current is still growing with nc.
* Meanwhile the node sinks (on nc) conduct and the node sources do not.
  Nodes 2 and 3 sit at 0 V, while node 1 sits at 0.27 V, held up by the
  input coupling N1IN at the floor bias of 21.7 nA, which is in place from
  0.6 ms.
* When pt arrives, node 2 charges through N21, whose current grows as
  exp((V1 - V2)/nUT), about 2000 times the unit current at first. Node 2
  overshoots node 1 (0.316 V against 0.273 V at 1.15 ms), and the pair N12
  of the negative coupling from node 2 conducts some hundred times its
  unit current. Its pfet mirror (PA12, PB12, input node falling to 0.68 V)
  returns twice that from node 1 through ND12, so node 1 falls to 0.195 V
  and the coupling grows further.
* The supply current is three times the N12 current in each half (pair,
  mirror output and nfet mirror) and peaks at 52.0 uA at 1.17 ms.

In the linear state variables of the ladder, node 1 starts far above nodes
2 and 3 and its state would have to go negative while the others catch up.
A log-domain node can only follow that by falling until devices leave
saturation. The small floor bias cannot hold node 1 against a coupling
current of hundreds of unit currents, which is why the state falls while
the bias into each half is small.

4. Attempts
===========

Each attempt below names its run and netlist. Scratch runs are transients
of the startup deck with the core nodes saved.

.. list-table:: Attempts
   :header-rows: 1

   * - Attempt
     - Peak (uA)
     - Run
     - Outcome
   * - Bias mirror output held off until 1.3 ms by an ideal source on
       its filter node (diagnosis only)
     - 9.7 at tt, 100 us ramp
     - scratch, extracted core
     - The 0.9 nA from the testbench's 1 Gohm source still holds node 1 at
       0.13 V above nodes 2 and 3 when the sources arrive, and the burst
       remains. Gating the bias alone is not enough.
   * - Replica and sense as in section 1, vrs pulled to vdd so that the
       follower sink in the core pulls lref to vss
     - 6.0 at tt, 1 ms ramp
     - scratch, extracted core
     - No burst, but 5.6 uA flows for 0.9 ms through the follower F1,
       whose gate vrr stays at 0.93 V with lref at 0 V.
   * - lref pulled to vss by NH through an inverter
     - 2.71 at tt, 2.53 at ss_cold, 4.65 at ff_hot
     - ``signoff sim`` startup, runs r2b_tt, r2_ss_cold, r2_ff_hot
     - At ss_cold the 1 ms ramp left the bias at 32 nA (1.7 times the
       floor) and it settled only 14.8 ms after the ramp (run r2b_ss_cold),
       so the startup row failed. The pins sit 0.35 V lower while lref is
       held, and with vrr at 1.03 V the clamps conducted a few nA into the
       detector (cla 1.19 V at a vdd of 1.62 V, against 1.48 V with the
       clamps off, scratch at ss_cold with a 1 ms ramp).
   * - As above, with the clamp gates switched to vcl (section 1)
     - 2.90 at tt, 2.58 at ss_cold, 4.59 at ff_hot
     - ``signoff sim`` startup, runs r4_tt, r4_ss_cold, r4_ff_hot
     - Met. A first version pulled vcl to vss without a current limit and
       pulled vrr to 22 mV for about 0.1 ms while the switch closed
       (scratch, ss_cold, 1 ms ramp). The limit of NL2 keeps vrr within
       26 mV.

5. Result
=========

The table below gives the startup bench after the fix (``signoff sim``
of the startup bench, runs r4_tt, r4_ss_cold and r4_ff_hot, extracted
core) and the idle bench (run r3_idle).

.. list-table:: Start-up after the fix
   :header-rows: 1

   * - Corner
     - Peak, 10 us / 100 us / 1 ms ramp (uA)
     - Settling (ms)
     - Floor (nA)
     - Quiescent current (uA)
   * - tt
     - 2.90 / 2.77 / 2.79
     - 0.454
     - 21.65
     - 1.794
   * - ss_cold
     - 2.58 / 2.57 / 2.56
     - 0.738
     - 18.91
     - 1.604
   * - ff_hot
     - 4.52 / 4.52 / 4.59
     - 0.272
     - 25.70
     - 2.067

The peak now comes when lref is released, 0.9 ms (ff_hot) to 2.0 ms
(ss_cold, 1 ms ramp) after the start of the ramp, and lasts about 20 us.
While lref is held the supply current stays below its quiescent value
(0.57 to 0.73 uA at tt, 0.48 to 0.64 uA at ss_cold, 0.68 to 0.88 uA at
ff_hot), and the 10 us ramp itself draws up to 2.3, 1.6 and 3.6 uA into the
capacitance on vdd. Over four mismatch samples the peak reads 2.42 to
2.63 uA at ss_cold and 4.25 to 4.55 uA at ff_hot, and the settling time
0.71 to 0.78 ms and 0.26 to 0.29 ms (runs r4_mc and r4_mc_ff).

Settling, floor and quiescent current are those of revision b4eea3f
within 0.4 % (note on the power-up reset, datasheet). At tt the channel
gain (-0.10 dB), cutoff (5823 Hz), attack (0.24 ms, 1.4 %) and the model
rows are unchanged as well (``signoff sim`` of the channel, ac, attack and
model benches, runs r3_channel, r3_ac, r3_attack, r3_model). So are THD at
ss_cold (-58.1 dB at 1 kHz, -60.3 dB at 5.5 kHz, run r3_thd), the input
loop margin at every corner (62.8, 64.0 and 61.8 deg, run r3_pminput), the
pin headroom at ff_hot (215 mV, as in run old_pminput of revision
b4eea3f), the reference-node loop margin (55.2 to 55.7 deg at 20 nA, run
r3_pmref) and the feedthrough at ff_hot without mismatch (0.88 %, run
r3_feed).

The mean plus three sigma of the 20 feedthrough samples at ff_hot moved
from 8.32 % to 8.85 % (runs old_feed and r3_feed), with sigma 1.79 % and
1.82 %. The added devices take mismatch draws of their own, which changes
the fixed-seed draws of the other devices, so the samples differ one by
one (the first six read 2.7, 7.3, 1.8, 3.0, 1.2 and 4.9 % against 1.0,
2.6, 4.0, 6.6, 3.2 and 6.4 %).

6. Release of lref with the lower detector floor
================================================

With the detector floor at a third of a pb unit (note on the detector floor
and law at small tones), the start-up row read 1.97 ms at ff_hot against
its limit of 2 ms (``signoff sim`` of the startup bench, run merged-all).
When lref was released, about 0.9 ms after a 10 us ramp, env rose from its
floor of 8.76 nA to 9.87 nA and fell back only at the release rate, so it
stayed more than 10 % above the floor until 1.97 ms. With the former floor
the same bench had read 0.27 ms at ff_hot (run r4_ff_hot), and that run
was not read for a step at the release.

A scratch transient of the same deck with the detector's internal nodes
saved showed the cause. The power-on reset had let go at about 0.5 ms, so
the peak comparators were free when lref was released. The transient of the
copies and clamps lifted the comparator output cmpa to 0.26 V for a few
microseconds, the followers charged the hold node by about 6 mV, and the
bias rose by 13 %.

The detector now takes the tuning cell's ready line rdy. A pfet_01v8 of
1/1 um (MPU) holds por at vdd while rdy is low, so the comparators stay low
until the core's sources are ready and lref is released, and por then
falls through its nb stack as it does after a short ramp. The floor path is
not held, so the bias still reaches the floor as before. In the scratch
transient env then stays within 0.02 nA of its floor through the release.
The startup bench after the change reads the figures below (``signoff sim``
of the startup bench, run rdy, extracted core).

.. list-table:: Start-up with the comparators held until rdy
   :header-rows: 1

   * - Corner
     - Peak, 10 us / 100 us / 1 ms ramp (uA)
     - Settling, 10 us / 100 us / 1 ms ramp (ms)
     - Floor (nA)
   * - tt
     - 2.92 / 2.91 / 2.87
     - 0.71 / 0.66 / 0.10
     - 7.30
   * - ss_cold
     - 2.18 / 2.15 / 2.18
     - 1.17 / 1.13 / 0.80
     - 6.36
   * - ff_hot
     - 4.06 / 4.09 / 4.08
     - 0.36 / 0.31 / 0.00
     - 8.76

7. Testbench
============

The three ramps run to 20.2 ms with a step of at most 10 us, so a pulse of
0.1 ms is sampled at ten points or more, and the first step is 0.5 us. Runs
of several thousand rejected steps still occur during the 10 us and 100 us
ramps at ff_hot, where the node between the last two devices of the
detector's leak stack (lk3) chatters while vdd passes 0.8 to 1.2 V. Which
ramps are affected depends on the first step (0.25, 0.5, 1, 2 and 5 us were
tried), and each such ramp costs about 2 minutes. KLU shortens those runs.
The bench took 103 s at tt, 84 s at ss_cold and 341 s at ff_hot (runs
r4_tt, r4_ss_cold, r4_ff_hot), against 106 s, 100 s and 326 s for the
deck of revision b4eea3f with a 20 us step and no supply current, measured
on the same machine under similar load. With the sparse solver it took 93 s,
89 s and 400 s (runs r3_tt, r3_ss_cold, r3_ff_hot), with the same figures
except the peak of the 10 us ramp at tt (2.78 uA against 2.90 uA).
