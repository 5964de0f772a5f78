======================
faglog plan review
======================

1. Result
=========

The plan was read against the specification by working concrete cases with
numbers. The findings below are kept with their failing case, severity, the
fix taken in the design, and the testbench or test that covers each. A
finding is closed only when its testbench meets its row at every corner.

.. list-table:: Findings of the plan review
   :header-rows: 1

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R1
     - high
     - With a bias margin k = 1.5 the trough half's first ladder state goes
       negative for a 2 uA tone above about 5.1 kHz.
     - k = 2 (the detector output equals the peak differential input).
     - thd bench, figure thd_edge_db (2 uA at 5.5 kHz), own row thd_edge,
       at every corner.
   * - R2
     - medium
     - A 500 nA to 2 uA step at a zero crossing asks half B for -625 nA
       before the detector sees the new peak, so the pin collapses and the
       detector can overshoot.
     - Each input cell clamps its pin and the clamp current is an overload
       input of the detector.
     - attack bench (both 1:4 steps and quiet to 2 uA), figure
       overshoot_pct, own row overshoot, at every corner.
   * - R3
     - medium-high
     - The hold node has no defined power-up state and could hold a high
       bias for seconds.
     - Hold capacitor referred to vss, so power-up starts below the floor
       and the floor comparator charges it to the floor. A power-on reset
       holds the peak comparators low for ramps up to 0.5 ms.
     - startup bench (10 us, 100 us and 1 ms ramps, the value at 20 ms
       held to the quiet floor), row startup, and idle bench.
   * - R4
     - medium
     - At ff, 70 C, low supply and a trough near 10 nA the compressor had
       about 0.1 V of drain-source voltage.
     - The compressor's source is the reference node, at least 0.3 V below
       the log gate line, and a thick-oxide native follower (nfet_05v0_nvt)
       keeps the pin within 0.25 V of that line.
     - pm_input bench, figure headroom_mv, own row headroom, at every corner.
   * - R5
     - high
     - pfet_01v8 diodes read 1.20 V at ss, 0 C, so the planned output stack
       was 0.45 V short.
     - pfet_01v8_lvt for the output mirror. The sign-inversion mirrors are
       pfet_01v8 for matching, self-cascoded; the coupling pairs under them
       keep 0.29 V of drain voltage at ss_cold (review run, schematic).
     - channel and thd benches at ss_cold.
   * - R6
     - medium
     - Coefficient sinks set each half's DC gain, so small sinks spend most
       of the feedthrough budget.
     - Every device of either half's gain path sized from the contribution
       table (doc on the feedthrough contributions): sinks of 480 to 960
       um2, tuning sources of 960 um2, sign-inversion mirrors of 128 to
       256 um2 a device. The first cut had 16 um2 units.
     - feedthrough bench, 20 samples at every corner.
   * - R7
     - medium
     - The SD slope in the kit's model is not 1/U_t, so a tuning current
       computed from U_t misses the cutoff.
     - Tuning current set from simulated cells (doc note on the ladder
       cells), one unit geometry for every pair device.
     - ac bench, row cutoff, at every corner.
   * - R8
     - medium
     - .noise of V(out) across the ideal holding source is zero, so the SNR
       rows would pass without noise.
     - 0 V sense source in series with the holding source and a 1 V/A CCVS
       whose voltage is the noise output.
     - tests/test_meas.py: a lone 1 GOhm resistor reads 4.07 fA/sqrt(Hz),
       and zero integrated noise fails.
   * - R9
     - low
     - At a 20 nA DC input the detector sits on its floor and its tracking
       loop is open.
     - Loop gain taken at +-50 nA and +-2 uA. No crossover fails.
     - pm_detector bench, row detector_loop_pm.
   * - R10
     - low
     - The itune source outside vdd made the idle figure leave out the
       tuning current.
     - itune and ibias sources hang from vdd in every testbench.
     - idle bench.
   * - R11
     - low
     - Run-time table did not add up.
     - CI time is recorded in the README.
     - README.

2. Second review of the plan
============================

A second reading of the plan against the specification gave four more
cases. Each was worked through the circuit and the testbenches of the first
cut, and each held for it.

.. list-table:: Findings of the second plan review
   :header-rows: 1

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - S1
     - medium
     - A compensation capacitor across the follower gives a pole and then a
       zero, so the input loop's margin dips between bias points. Four
       points (20 nA, 100 nA, 1 uA, 4 uA) could pass while 320 nA had
       41 deg.
     - The loop is opened at the pin and swept over 24 biases from 20 nA to
       4 uA, ten a decade. The figure is the lower of the margin at
       crossover and the least 180 deg plus phase while the loop gain
       exceeds 1. The lowest point now falls at 32 to 40 nA.
     - pm_input bench, row input_loop_pm, at every corner.
   * - S2
     - medium
     - A signed feedthrough figure lets a negative transient pass: -4 %
       systematic and 2.4 % sigma read 3.2 % where the magnitude is 11.2 %.
     - The figure is the largest magnitude of out less its value before
       the step. A synthetic record that dips by 72 nA reads 7.2 %.
     - tests/test_meas.py, feedthrough cases.
   * - S3
     - medium
     - An output mirror large enough for matching (about 7 pF of gate) puts
       its pole near 12 kHz at the floor and delays y_A alone.
     - Self-cascoded pfet_01v8_lvt mirror with equal 80 nA bleed currents at
       its input and at out, derived from the tuning current. The pole is
       55 to 63 kHz at the floor, and the bleed sinks' noise is counted in
       the noise table.
     - feedthrough_nominal row, noise contribution table, ac bench.
   * - S4
     - medium
     - The start-up figure compared env with its own value at 20 ms, so a
       bias that settled high still passed.
     - The start-up bench also runs the channel with vdd already up and no
       input, and leaves settle_ms missing unless env at 20 ms is within
       10 % of that floor. A 100 us ramp was added, and it found a detector
       reset too short for it (note on the power-up reset).
     - startup bench, row startup, at every corner.

3. Review of the resized channel
================================

The resized core, input, output stage and detector reset were read against
the specification by a reviewer who had no part in them, working cases with
schematic runs at tt, ss_cold and ff_hot. The findings and what was done
with each are listed below.

.. list-table:: Findings of the review of the resized channel
   :header-rows: 1

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - V1
     - high
     - The log line carries about four times its former gate area, and the
       input loop's margin fell to 37 to 38 deg at every corner, with 31 %
       overshoot and ringing on a closed-loop step.
     - Compensation capacitor of ten 22 x 22 um units, 61 to 63 deg.
     - pm_input bench, row input_loop_pm.
   * - V2
     - high
     - The cutoff spread between ss_cold and ff_hot was a ratio of 1.68
       against the window's 1.35, so no single tuning current fits.
     - Self-cascoded tuning sources and mirrors, native cascodes on the
       couplings, a tuning line flat over supply and trimmed over
       temperature, and the capacitor unit set to centre the window: the
       ratio is 1.28 and the row is met (note on the cutoff over the
       corners).
     - ac bench, row cutoff.
   * - V3
     - medium
     - The response peaks 0.95 dB at tt and 1.62 dB at ff_hot at the floor
       bias, from the lag of the large sign-inversion mirrors.
     - A loss of I_tun/3 at node 2 offsets the mirrors' lag: 1.2 dB at tt,
       0.9 dB at ss_cold and 1.4 dB at ff_hot with mirrors large enough for
       the feedthrough row (note on the sign-inversion mirrors).
     - ac bench.
   * - V4
     - medium
     - A 102 x 102 um MIM unit cannot be drawn by Magic's generator, which
       stops at 30 um a side.
     - Every core capacitor is an array of units under 30 um: 19 units of
       29.6 um then, 20 units of 28.35 um now (finding L4).
     - lvs of the drawn core.
   * - V5
     - low
     - The node tuning sources sat at other drain voltages than their diode,
       so their copy ratio moved from 0.98 to 1.04 over the corners and
       node 2 lost its balance.
     - Tuning sources and their diode self-cascoded alike.
     - channel and ac benches at every corner.
   * - V6
     - low
     - The pending list, the README and the core's size notes described the
       earlier design.
     - Brought up to date with the runs of that revision.
     - README, signoff/pending.

4. Review of the core changes
=============================

The self-cascodes, the native cascodes on the couplings, the new capacitor
units and the rebuilt tuning line were read the same way by a second
reviewer with no part in them. Its findings are listed below.

.. list-table:: Findings of the review of the core changes
   :header-rows: 1

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - W1
     - medium
     - The 8/0.5 um self-cascode devices of the nfet mirrors carry 0.37 to
       0.48 of their composite's gate sensitivity, not about 1/17, and
       raised sigma(F) from 3.0 % to 3.3 % at tt and 3.8 % at ss_cold.
     - 48/3 um self-cascode devices, with the larger mirrors: sigma(F) is
       2.5 % at tt, and the 20 samples read 8.4 to 8.8 %.
     - feedthrough bench, 20 samples at every corner; contribution table.
   * - W2
     - medium
     - The nfet mirror ratio still moved from -1.6 % at the floor to -0.2 %
       at 4 uA, and the gain spread was 0.65, 0.51 and 0.72 dB.
     - Longer self-cascode devices and the loss at node 2: 0.19, 0.06 and
       0.26 dB.
     - gain bench, row gain_spread, at every corner and both crossings.
   * - W3
     - low
     - The native cascodes on N12 and N23, whose drains go to the pfet
       mirror input, have no drain voltage at ss_cold and at 4 uA, so there
       the couplings' drains still follow the mirror diode and vdd.
     - Kept: where they do work (the lower biases at tt and ff_hot) they
       hold the cutoff's supply drift down, and taking them out moved the
       ff_hot cutoff to 7043 Hz in a scratch run. In triode they pass the
       current with almost no drop, and no row failed in the review's runs.
     - ac and gain benches at every corner.
   * - W4
     - low
     - The README, the pending list and the notes quoted figures of earlier
       revisions.
     - Brought up to date with the runs of that revision.
     - README, signoff/pending.

5. Review of the drawn core
===========================

The drawn core was read by a reviewer with no part in it, from the layout
script, the schematic, the extracted netlist and its own scratch decks
(extracted core, no mismatch). The review read the first layout, with 19
capacitor units of 29.2 um and no shields. Its findings are listed below.

.. list-table:: Findings of the review of the drawn core
   :header-rows: 1

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - L1
     - high
     - The core is 0.556 mm2 against the plan's target of 0.2 mm2. The
       capacitor array with its ring of full-size dummies is 0.204 mm2 and
       the transistor rows fill half of their 0.161 mm2 block. With no
       transistor under the capacitors, about 0.27 mm2 is the least that
       packing can give.
     - Open, and the core is now 0.59 mm2 with its shields. The target
       needs the transistor rows under the capacitor array, where the kit's rule capm.10 keeps every unit and its li and
       metal 1 wholly under one capacitor unit or in the gaps, and the
       48/3 units would be split. The reviewer estimates 0.17 to 0.19 mm2
       for that floorplan. No row of the specification limits the area.
     - area figure of lvs (signoff run signoff/faglog_core.toml).
   * - L2
     - medium
     - Extraction added 0.24 to 0.29 dB of peaking at every corner (tt
       1.26 dB on the schematic and 1.52 dB extracted at the floor bias),
       mostly from the wiring of the sign-inversion mirror nets (160 to
       250 fF each) and from coupling between half A and half B.
     - The couplings were removed by shields (L5). The mirror nets keep
       their wiring, and the loss at node 2 is not retuned on the
       extracted netlist, because no row limits the peaking. The peaking
       stands in the README's departures.
     - ac bench (cutoff only).
   * - L3
     - low
     - The extracted cutoff read 5169 Hz at ss_cold and 2 uA, 1.35 % above
       the 5100 Hz limit, and 6581 Hz at ff_hot.
     - The capacitor is now 20 units of 28.35 um a node (see L4). The
       schematic reads about 3.5 % above the extracted core, so the unit
       is a compromise between the extracted core's low edge and the
       schematic's high edge (note on the cutoff over the corners).
     - cutoff row on the extracted core at every corner.
   * - L4
     - low
     - With 19 units split 10 above and 9 below, the A and B capacitors of
       a node did not share a centroid: c1a sat at column 4.421 and c1b at
       4.579, 4.9 um apart.
     - 20 units a node, split 10 and 10, so each node's two segments are
       exact point images and A and B share the array centre.
     - lvs (unit count and size); fault-mim-unit-half-b.
   * - L5
     - low
     - The trunk order gave A and B nets different neighbours (c1b-c2a
       66 fF against c1a-c2b 3 fF) and direct couplings between the halves
       (c2a-c2b 83 fF, c1a-c1b 61 fF, la-lb 41 fF). Port trunks ran to the
       top edge far past their last connection.
     - A vss shield between every two metal 2 tracks and every two metal 3
       trunks, and between the capacitor buses; port trunks stop at their
       last connection. The largest coupling left is 28 fF, inside the
       expander (gate to drain), and no coupling between a half A net and
       a half B net is above 4 fF (note on coupling in the drawn core).
     - thd bench at every corner; extracted netlist.


6. Review of the model plan
===========================

The plan for the error-and-noise model, its fault and the datasheet was read
against the specification and the extracted core before the model was
built. The review also read the ac, feedthrough and THD waveforms of a clean
CI run. Its findings and what covers each are listed below. Figures named
here come from ``signoff sim`` runs on the extracted core with the other
cells as schematics, at the revision that added the model.

.. list-table:: Findings of the review of the model plan
   :header-rows: 1

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - M1
     - high
     - Feedthrough sensitivities taken device by device on the extracted
       core (319 MOS, two whole-channel operating points of about 5 s
       each) would cost about 70 CPU-minutes a corner, and the fault reruns
       the bench.
     - One threshold offset per group of matched units, on the blocks. The
       filter deck's offsets start from node voltages of the same run
       (.nodeset), so an operating point takes 5 Newton iterations and
       0.07 s instead of about 600 and 1 s. The whole model bench, with its
       two transistor reference runs, took 3.6 CPU-minutes at tt when run
       alone.
     - model bench time (command.log of each corner); CI time in the README.
   * - M2
     - high
     - One unit of a half-A coefficient sink at a quarter of its length
       moves the SNR at 10 nA by only 1 to 2 dB, and an honest model keeps
       agreeing, so no locked model row fails.
     - Own row model_feedthrough on the model's predicted feedthrough
       (at most 10 %). The slip is a patch to the layout script, so the
       extracted core carries it.
     - fault-short-coefficient-sink, caught by spec:model_feedthrough
       (36.8 % at tt, systematic part -30.4 %; span still met at 41.7 dB).
   * - M3
     - medium
     - The span row's minimum falls at 10 nA, where the detector sits on
       its floor, so no row tests an amplitude where the bias follows the
       signal, and span_db ends wherever the sweep ends.
     - Transistor reference at 2 uA in the model bench with its own row
       model_agreement_2u (at most 1.5 dB); span_db is read down from
       2 uA, the largest amplitude with a transistor run.
     - own row model_agreement_2u at every corner.
   * - M4
     - medium
     - The model's 3 sigma of the static change is not the row's
       statistic (the peak magnitude with its transient), and no bench
       records a release or sweeps itune.
     - The feedthrough bench prints each sample's signed settled change
       (settled_pct) and its output at rest (offset_rest_na), and the
       datasheet sets the model's sigma beside the sigma of those 20
       values. Characterization benches for release, tuning range and
       supply rejection run outside CI (make characterization).
     - datasheet tables and curves with their runs.
   * - M5
     - medium
     - The ac bench measured the floor, 100 nA and 2 uA only. The cutoff
       falls by about 3 % from the floor to 4 uA, so the 4 uA point
       decides the row at ss_cold.
     - The ac bench runs the floor, 100 nA, 300 nA, 1 uA, 2 uA and 4 uA.
       ss_cold reads 5110 Hz at 4 uA, 0.2 % above the lower limit, so the
       row is met without re-centring; the margins at both edges are in
       the README.
     - cutoff row at every corner.
   * - M6
     - low
     - The README put the peaking at the floor bias, but it is about the
       same at every bias (1.59 to 1.71 dB at tt), because the
       sign-inversion mirrors carry the coupling current, which does not
       follow the bias.
     - The ac bench prints peaking_db, the largest over its six biases,
       and the README and datasheet state it that way.
     - ac bench, figure peaking_db (no row).
   * - M7
     - low
     - The output's offset at rest was stated for the nominal circuit only.
     - The feedthrough bench prints offset_rest_na (out before the step)
       for every sample, so its spread over the 20 samples is known.
     - feedthrough bench, figure offset_rest_na (no row).
   * - M8
     - low
     - In a configuration of kind models the tool's table says "on the
       schematic" for every row, although the core is simulated from its
       Magic extraction.
     - Documents state the netlist of each figure as it is: the extracted
       core with the other cells as schematics.
     - README and datasheet tables.

7. Review of the margins
========================

The signed-off channel was read for places where it meets a limit with
almost nothing to spare or departs from what its name promises. The review
read the figures of a clean CI run, the model's noise table and scratch
transients of the startup deck. Its findings on the floor, the noise, the
loops and the power-up are listed below with the runs that answer them.
Findings on the cutoff, the peaking and the stopband are taken up with the
response of the channel and are not in this table yet. Figures come from
the extracted core with the other cells as schematics unless a row says
otherwise.

.. list-table:: Findings of the review of the margins
   :header-rows: 1

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - P3
     - medium
     - The stretch row snr_5n read 37.2, 38.4 and 35.9 dB at tt, ss_cold and
       ff_hot. 40 dB at 5 nA needs at most 35.4 pA of output noise, while
       at ff_hot the output stage alone gave about 30 pA (its 80 nA bleed
       sinks in weak inversion and the mirror carrying them) and the
       detector's floor of 25.7 nA held the tone's bias, so both the
       output stage's noise and the bias of a small tone had to fall.
     - The bleed sinks are 20 nA sinks in strong inversion (0.5/200 um) and
       the output mirror has half its former area, which keeps its pole
       near 47 kHz (note on output stage noise at small signals). The
       detector's floor is a third of a pb unit, 7.3, 6.4 and 8.8 nA, and
       the input follower is 10/2 um, which lifts the pin so that the
       headroom holds down to 3 nA (note on the detector floor and law at
       small tones). snr_5n now reads 44.5, 45.8 and 43.0 dB and snr_10n
       48.7, 49.9 and 47.6 dB. The model puts a 5 nA tone at 44.3, 45.8
       and 42.8 dB, with the core at 23.3 pA and the output stage at
       10.3 pA of output noise at ff_hot. A floor of a quarter of a pb
       unit was tried and failed the cutoff row at ss_cold (4989 Hz),
       because the input loop's bandwidth then reaches the channel's band.
     - snr5n bench (stretch row snr_5n), model bench figure
       snr_model_5n_db at every corner.
   * - P4
     - high
     - The detector's floor is 18.9 nA at ss_cold, and with a tone the
       trough half's compressor carries I_b - u, about I_b / 2, while
       pm_input, the headroom and the gain spread were read from 20 nA
       up.
     - pm_input sweeps 32 constant biases from 3 nA to 4 uA, the gain
       bench twelve from 3 nA, and pm_ref adds 3 nA to its 20 nA and
       4 uA. 3 nA lies below half of the lowest floor at any corner
       (6.4 nA at ss_cold). The lowest margin of the sweep stays near
       40 nA (63.3, 64.5 and 62.3 deg at tt, ss_cold and ff_hot), the
       headroom is 491, 632 and 292 mV, the gain spread 0.18, 0.12 and
       0.34 dB, and the reference loop's margin at 3 nA 72.5, 69.3 and
       76.8 deg (``signoff sim`` of every bench, run merged-all). With the
       former floor and follower the sweep from 8 nA had read 215 mV of
       headroom and 0.39 dB of spread at ff_hot. A 2 % step of the pin
       current at 8 nA overshot the compressor current by 2.4 % at ff_hot
       and 1.4 % at ss_cold, with one 1 % undershoot and no ringing
       (scratch transient of the closed channel, former floor and
       follower), as a margin near 70 deg predicts.
     - own rows input_loop_pm, headroom and gain_spread at every corner.
   * - P5
     - medium
     - About 0.1 ms after the power-on reset let go, the supply current burst
       to 52 uA for about 0.2 ms at tt (scratch transient), 0.8 mA in a bank
       of sixteen channels, and no testbench read it.
     - The startup bench prints the peak supply current of each of its
       three ramps over the whole transient with a step of at most 10 us,
       and the own row power_up_peak holds the largest to 10 uA. It read
       53.8, 51.3 and 7.6 uA. The cause was the core's node sources, whose
       gate line comes on 0.4 to 1 ms after the sinks: node 1 sat above
       nodes 2 and 3 until they arrived, and the negative coupling from
       node 2 then pulled it down with hundreds of unit currents. The
       tuning cell now holds lref at vss and the input clamps off until a
       replica of that gate line has settled, and the detector holds its
       peak comparators until the same ready line rises. The peak is 2.9,
       2.2 and 4.1 uA and the start-up settles within 0.71, 1.17 and
       0.36 ms (notes on the supply current at power-up and on the
       power-up reset).
     - startup bench figure peak_ua, own row power_up_peak.
   * - P7
     - low
     - Supply rejection was shown to 10 kHz only, while ripple from a
       switching regulator or a radio lies above the audio band.
     - The supply bench runs to 100 kHz. At 100 kHz the out pin takes
       38, 36 and 48 nA/V at the floor and 592, 531 and 654 nA/V at 1 uA
       (tt, ss_cold, ff_hot). The dominant path is the tuning cell's pfet
       gate line pb: its capacitance to vss makes it lag vdd, so every
       pfet source biased from it, and the vcas and vrr references made
       from them, carries ripple current. With one MIM unit from pb to vdd
       (bench supply_pb, a test capacitor) the same figures fall to 12, 18
       and 12 nA/V and 140, 98 and 178 nA/V (``make characterization``).
       Before the output stage's bleeds were changed, the floor figures
       were 296, 257 and 340 nA/V and 80, 59 and 106 nA/V with the test
       capacitor. No decoupling is added to the channel yet, since it
       would slow pb at power-up.
     - supply and supply_pb benches (characterization, no row).
   * - P8
     - low
     - The model leaves out the detector's noise. It enters both pins alike
       and cancels only as far as the halves match.
     - The model bench runs the detector closed at its floor and takes the
       .noise of the common part of the two pin copies from the detector's
       devices alone. It reaches out through the sum of the two pins'
       transfers, and is bounded by that common part times the predicted
       feedthrough (systematic + 3 sigma). At ff_hot the detector puts
       10.9 pA rms on each pin, 0.52 pA of it reaches out through the
       nominal halves, and the bound is 0.79 pA, against 59 pA of output
       noise at the floor (model bench, ``signoff sim`` at ff_hot).
     - model bench figures noise_detector_pins_pa, noise_detector_out_pa
       and noise_detector_bound_pa at every corner.
   * - P9
     - low
     - The model bench imported its measurement functions from the
       measurement package's command line.
     - The functions are in ``meas/benches.py``, and ``meas/__main__.py``
       holds the command line alone.
     - tests of the measurements and of the model.

8. Review of the margins and drawn-cells plans
==============================================

The plans for the margins work and for drawing the input cell and the
output stage were reviewed before the work began. The two findings below
bear on the floor and the noise and are answered here. The findings on the
output stage's own balance row (G1), the fault patches after a re-draw (G4)
and the centring of the cutoff (G5) belong to the drawn cells and to the
response of the channel, which are not built yet.

.. list-table:: Findings of the review of the margins and drawn-cells plans
   :header-rows: 1

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - G2
     - high
     - The input loop was to be shown on the input cell alone, which needs
       ideal sources around it, and the floor was already below the 20 nA
       where pm_input, the headroom and the gain spread started.
     - pm_input, headroom and gain_spread sweep from 3 nA, below half the
       lowest floor at any corner (P4). The input loop stays the channel's
       loop opened at the pin, with no ideal source in it. The drawn input
       cell's own row is not built yet.
     - own rows input_loop_pm, headroom and gain_spread at every corner.
   * - G3
     - high
     - 40 dB at 5 nA needs at most 35.4 pA of noise, the output stage alone
       gave about 30 pA at ff_hot, and a lower bias squeezes the pin
       headroom while smaller bleeds lower the output mirror's pole.
     - The model bench takes block noise at 5 nA and tones of 5, 10 and
       20 nA, and reads the bias of a small tone from those tone runs
       rather than from the fitted line, so it covers the range that it is
       asked about. It prints snr_model_5n_db beside the snr5n bench.
       The budget was taken first at ff_hot and then built (P3). At
       ff_hot the headroom from 3 nA is 292 mV, the feedthrough row reads
       9.0 % (mean + 3 sigma of 20) against 8.3 % before, and the mirror
       pole is 47 kHz against 50 kHz before (scratch .ac, note on output
       stage noise at small signals).
     - stretch row snr_5n, model bench, own rows headroom and feedthrough.

9. Review of the testbench sources
==================================

The findings below concern the sources that the testbenches place around
the channel.

.. list-table:: Findings on the testbench sources
   :header-rows: 1

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - T1
     - medium
     - With exact PTAT itune the cutoff read 5076 Hz at ss_cold. The
       benches' 1 GOhm had added 1.2 % to itune.
     - Exact itune source, and four series units on pn add a quarter unit
       to nc.
     - row cutoff
   * - T2
     - low
     - The 1 GOhm on ibias lifts the gain spread's 3 nA point and the held
       noise bias; pin level and source were unstated.
     - The datasheet states them; exact 3 nA fails at ff_hot.
     - datasheet sections 4 and 8.2
