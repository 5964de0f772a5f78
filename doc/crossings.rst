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

The figures below come from one run of the benches of ``make crossings``
(``signoff sim`` of the crossing configuration) on this
revision, with the extracted netlist of the drawn core and the other cells
as schematics, nominal devices (no mismatch samples).

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_caplow
     - ff_hot_lowsupply
   * - channel gain, 200 nA at 1 kHz (dB)
     - -1 to 1
     - 0.08
     - 0.22
   * - cutoff, furthest of floor and 100 nA to 4 uA (Hz)
     - 5100 to 6900
     - 6503
     - 5275
   * - SNR at 10 nA (dB, .noise estimate)
     - >= 40
     - 49.6
     - 48.6
   * - SNR at 2 uA (dB, .noise estimate)
     - >= 40
     - 55.4
     - 55.4
   * - THD at 2 uA, 1 kHz and 5.5 kHz (dB)
     - <= -32
     - -61.6 and -62.1
     - -61.4 and -64.9
   * - feedthrough with no mismatch (%)
     - <= 2
     - 0.23
     - 0.41
   * - gain spread, 3 nA to 4 uA (dB)
     - <= 0.5
     - 0.13
     - 0.28
   * - attack t90 and overshoot (ms, %)
     - <= 1, <= 20
     - 0.35, 6.4
     - 0.24, 1.1
   * - start-up settling (ms)
     - <= 2
     - 1.04
     - 0.46
   * - peak supply current at power-up (uA)
     - <= 10
     - 2.39
     - 3.28
   * - quiescent current (uA)
     - <= 4 at tt
     - 1.44
     - 1.83
   * - input loop phase margin, 3 nA to 4 uA (deg)
     - >= 45
     - 60.4
     - 66.0
   * - detector and reference loop phase margins (deg)
     - >= 45
     - 83.4 and 52.9
     - 85.6 and 58.7
   * - pin headroom, 3 nA to 4 uA (mV)
     - >= 200
     - 631
     - 284

Every block works at both crossings, and every row is met there. The low
supply at 70 C is the tightest case for the pin headroom (284 mV), and the
cutoff keeps 5.8 % from its upper limit at ss_cold_caplow and 3.4 % from its
lower limit at ff_hot_lowsupply, where the floor gives the lowest cutoff.
The gain spread's lowest point runs above 3 nA, because the gain testbench
sets ibias from a current source with 1 GOhm from vdd beside it, whose
current adds to the set current (datasheet, section 4.1). With exactly 3 nA
delivered at ibias the row fails at ff_hot_lowsupply, 0.66 dB, and holds at
ss_cold_caplow, 0.17 dB (``signoff sim`` of the gain bench at the crossings
on a scratch copy of this revision without that resistor).
