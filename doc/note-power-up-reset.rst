==========================================
Detector reset over the whole supply ramp
==========================================

1. Design
=========

The hold capacitor of the peak detector is referred to vss, so the hold node
starts at 0 V and the floor comparator charges it to the floor bias (about
20 nA) with its own 20 nA. The two peak comparators drive source followers
onto the hold node. Their outputs (cmpa, cmpb) are pulled down by a quarter
of the detector current, which is zero until the hold node reaches the
floor. A power-on reset (por) holds both outputs low until then.

2. Failure
==========

The reset was a 0.8 pF MIM unit from vdd to por, discharged by one nb unit.
It lifted por on ramps of 10 us and 30 us but not on one of 100 us. With a
100 us ramp at tt, cmpa and cmpb floated up with vdd before the tuning bias was
established, the followers charged the hold node above the floor, and the
bias then fell only at the release rate. The schematic start-up bench at
tt (`signoff sim signoff/faglog.toml startup --corner tt`, 100 us ramp
with a 1 us first step) read 27.5 nA at 20 ms against a floor of 21.7 nA,
so the bias took 17.3 ms to settle. The 10 us and 1 ms ramps passed. The
outcome depended on the time step, because the comparator outputs had no
defined level during the ramp.

3. Fix
======

The reset capacitor is four MIM units and its sink is four nb units in
series, so por is lifted by every ramp up to 0.5 ms and falls 0.7 to 0.9 ms
after a 10 us ramp. The floor path is not held by the reset, so the
bias still reaches the floor within the reset time. The reset draws no
current at rest.

The start-up bench has a 100 us ramp beside the 10 us and 1 ms ramps, with
a 1 us first step. The figures below come from `signoff sim` of the startup
bench on the schematic after the fix.

.. list-table:: Start-up after the fix (schematic)
   :header-rows: 1

   * - Corner
     - Floor (nA)
     - Settling, 10 us / 100 us / 1 ms ramp (ms)
     - Value at 20 ms over the floor
   * - tt
     - 21.65
     - 0.46 / 0.41 / 0
     - 1.00 for every ramp
   * - ss_cold
     - 18.91
     - 0.75 / 0.70 / 0.29
     - 1.00 for every ramp
   * - ff_hot
     - 25.70
     - 0.28 / 0.22 / 0
     - 1.00 for every ramp

4. Supply current at power-up
=============================

With the first-cut core, the first ladder state fell while the bias into
each half was still near zero, its negative coupling pair conducted far
above the unit current, and the supply current peaked at 181 uA at ff_hot
after a 10 us ramp. With the present core the supply current after a 10 us
ramp stayed at 0.7 to 0.9 uA while the reset held the detector, and then
burst to 52 uA at tt for about 0.1 ms (extracted core). The burst came
0.1 ms after the reset let go only by coincidence. It also occurs on the
1 ms ramp, where the reset never lifts, and it follows the arrival of the
core's node sources, whose gate line settles 0.4 to 1 ms after the sinks.
The tuning cell now holds lref at vss until then, and the startup
testbench reports the peak supply current of every ramp (note on the
supply current at power-up).
