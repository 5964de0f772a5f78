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

The figures below come from one ``make crossings`` run of this revision,
with the extracted netlist of the drawn core and the other cells as
schematics, nominal devices (no mismatch samples).

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_caplow
     - ff_hot_lowsupply
   * - channel gain, 200 nA at 1 kHz (dB)
     - -1 to 1
     - 0.00
     - 0.18
   * - cutoff, furthest of floor, 100 nA, 2 uA (Hz)
     - 5100 to 6900
     - 6455
     - 5341
   * - SNR at 10 nA (dB, .noise estimate)
     - >= 40
     - 44.1
     - 42.7
   * - SNR at 2 uA (dB, .noise estimate)
     - >= 40
     - 55.3
     - 55.2
   * - THD at 2 uA, 1 kHz and 5.5 kHz (dB)
     - <= -32
     - -61.4 and -61.2
     - -60.8 and -64.1
   * - feedthrough with no mismatch (%)
     - <= 2
     - 0.37
     - 0.65
   * - gain spread, 20 nA to 4 uA (dB)
     - <= 0.5
     - 0.06
     - 0.22
   * - attack t90 and overshoot (ms, %)
     - <= 1, <= 20
     - 0.35, 8.3
     - 0.24, 1.2
   * - start-up settling (ms)
     - <= 2
     - 0.63
     - 0.35
   * - quiescent current (uA)
     - <= 4 at tt
     - 1.60
     - 2.03
   * - input loop phase margin (deg)
     - >= 45
     - 60.0
     - 65.5
   * - detector and reference loop phase margins (deg)
     - >= 45
     - 82.4 and 52.7
     - 85.0 and 58.5
   * - pin headroom (mV)
     - >= 200
     - 620
     - 257

Every block works at both crossings, and every row is met there. The low
supply at 70 C is the tightest case for the pin headroom (257 mV), and the
cutoff keeps 6.4 % from its upper limit at ss_cold_caplow and 4.7 % from its
lower limit at ff_hot_lowsupply.
