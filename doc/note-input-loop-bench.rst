========================================
Input loop opened on the log gate line
========================================

1. Failure
==========

The first input loop testbench broke the loop on the log gate line la, with
the follower source on the driving side and the core on the driven side. At
tt it read 65.4 deg at 20 nA and 48.2 deg at 100 nA, but at 1 uA and 4 uA the
phase of the opened loop rose past +180 deg while the loop gain was still
near 110, so no margin could be read. The closed channel was stable at the
same biases (the 2 uA THD transient was clean).

2. Cause
========

The detector copy device CP of faglog_input has its gate on la but sits in
the input cell, so the break left its gate on the driving side while the
compressor gate went to the driven side. CP and the compressor both return
their current to the reference node lref. In the opened circuit the driving
side moved CP, CP moved lref, and lref moved the compressor, which closed a
second, positive loop through lref. The return ratio then had right-half-plane
poles and its Bode plot gave no margin.

3. Fix
======

The loop is opened at the pin instead. The compressor drain is the driving
side and is brought out of ``faglog_loops`` as ``ina``. The pin ``inp`` is the
driven side and keeps every other device on that net: the follower gate, the
compensation capacitor, the clamp source, the bias mirror output, the wire
load and the source impedance. ``faglog`` ties ``ina`` to ``inp`` and is
unchanged in function.

The testbench sweeps the constant bias (dyn = 0) from 20 nA to 4 uA at ten
points a decade and reads two figures at each point, listed below.

.. list-table:: Figures of the input loop testbench
   :header-rows: 1

   * - Figure
     - Definition
   * - pm_crossover_deg
     - least phase margin at the first fall of the loop gain through 1
   * - pm_inband_deg
     - least value of 180 deg plus the phase wherever the loop gain is at
       least 1, crossover included
   * - pm_min_deg
     - the lower of the two, read by the row input_loop_pm

The in-band figure is needed because the lead of the compensation
capacitor lifts the phase again after a dip, so a margin read at the
crossover alone can miss the lowest phase. With the first-cut input cell the
phase at 316 nA dipped to 46.4 deg at a loop gain of 1.6, while no crossover
margin of the sweep was below 47.9 deg (ff_hot, schematic, ``signoff sim`` of
pm_input).

The opened loop was checked once against the closed channel. A 2 % step of
the pin current at the worst bias (158 nA) gave an overshoot of the
compressor current of 12.6 % at tt and 13.1 % at ff_hot, with one undershoot
of about 1 % and no ringing (schematic, scratch transient of the closed
channel with the input cell of this revision).

The figures of this note were taken with the first-cut core; the present
margins are in the README's results.
