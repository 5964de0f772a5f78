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
     - pfet_01v8_lvt for the output mirror and the sign-inversion mirrors.
     - channel and thd benches at ss_cold.
   * - R6
     - medium
     - Coefficient sinks set each half's DC gain, so small sinks spend most
       of the feedthrough budget.
     - Sinks and sources counted as gain-path devices. The first cut uses
       bias units of 16 um2. Upsizing to the planned 800 um2 is open.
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
