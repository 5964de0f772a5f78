=====================
Crossings of corners
=====================

1. Design
=========

The three sign-off corners pair slow devices with cold, low supply and high
capacitance, and fast devices with hot, high supply and low capacitance.
The specification's ranges also allow the crossings, where a block can meet
a combination that no sign-off corner gives. Two crossings were run with
every testbench once, on a copy of the configuration in build/crossings
that appends the corners of benches/crossings.toml to the limits
(``make crossings``). The locked limits file is not changed, and CI does not
run these corners.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_caplow
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_hot_lowsupply
     - ff
     - 1.62 V
     - 70 C
     - high

2. Results
==========

The figures below come from one ``make crossings`` run of this revision on
the schematic netlists, nominal devices (no mismatch samples).

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_caplow
     - ff_hot_lowsupply
   * - channel gain, 200 nA at 1 kHz (dB)
     - -1 to 1
     - 0.08
     - 0.18
   * - cutoff, furthest of floor, 100 nA, 2 uA (Hz)
     - 5100 to 6900
     - 6314
     - 5253
   * - SNR at 10 nA (dB, .noise estimate)
     - >= 40
     - 44.2
     - 42.6
   * - SNR at 2 uA (dB, .noise estimate)
     - >= 40
     - 55.0
     - 55.0
   * - THD at 2 uA, 1 kHz and 5.5 kHz (dB)
     - <= -32
     - -63.6 and -47.4
     - -63.6 and -53.6
   * - feedthrough with no mismatch (%)
     - <= 2
     - 0.35
     - 0.62
   * - gain spread, 20 nA to 4 uA (dB)
     - <= 0.5
     - 0.92
     - 1.10
   * - attack t90 and overshoot (ms, %)
     - <= 1, <= 20
     - 0.34, 8.2
     - 0.24, 1.2
   * - start-up settling (ms)
     - <= 2
     - 0.63
     - 0.35
   * - quiescent current (uA)
     - <= 4 at tt
     - 1.61
     - 2.08
   * - input loop phase margin (deg)
     - >= 45
     - 59.1
     - 65.4
   * - detector and reference loop phase margins (deg)
     - >= 45
     - 82.5 and 55.9
     - 85.1 and 61.7
   * - pin headroom (mV)
     - >= 200
     - 620
     - 257

Every block works at both crossings, and every row is met there apart from
the gain spread, which misses at every corner and is listed in
signoff/pending. The low supply at 70 C is the tightest case for the pin
headroom (257 mV) and the high-capacitance, low-supply crossing sits 3 %
above the cutoff's lower limit.
