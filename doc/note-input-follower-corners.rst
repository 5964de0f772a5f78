=============================================
Input headroom and loop gain at ff and 70 C
=============================================

1. Failure
==========

With the 3.3 V native follower (nfet_03v3_nvt, W/L = 10/0.9) the least
pin-to-reference voltage over constant biases of 20 nA to 4 uA was 328 mV at
tt and 477 mV at ss_cold but 133 mV at ff_hot, against the 200 mV of the
headroom row. At ff_hot and 20 nA the DC loop gain of the input loop was only
4 (70 at tt), so the pin current was not fully forced into the compressor,
and the SNR at 10 nA fell to 37.9 dB. All figures are from the schematic
(``signoff sim`` of pm_input and snr10n).

2. Cause
========

The pin sits one follower gate-source voltage from the log gate line. The
3.3 V native device reads -56 mV at tt but -167 mV at ff, 70 C, so the pin
dropped to 420 mV with the reference node at 288 mV. The pin clamp takes its
gate from vrr, which stayed 388 mV above the pin, and the clamp conducted
5.0 nA at rest. Its transconductance (123 nS) loaded the pin against the
700 nS of the compressor, which set the loop gain of 4 and took part of the
signal current. The low compressor drain voltage also raised its output
conductance.

3. Fix
======

The follower is now the thick-oxide native nfet_05v0_nvt at W/L = 10/0.9 on
the same 60 nA bias. Its gate-source voltage is about 0.15 V higher at every
corner, and its spread over the corners is about the same. The operating
points at the two ends of the bias range are listed below (schematic,
scratch operating points with the input cell of this revision).

.. list-table:: Input operating points
   :header-rows: 1

   * - Corner and bias
     - Follower V_GS (mV)
     - Pin to reference (mV)
     - vdd to pin (mV)
     - Clamp current at rest
   * - tt, 20 nA
     - 96
     - 478
     - 969
     - 10 fA
   * - ss_cold, 4 uA
     - 218
     - 844
     - 374
     - below 1 fA
   * - ff_hot, 20 nA
     - -27
     - 262
     - 1430
     - 92 pA
   * - ff, 70 C, 1.62 V, 20 nA
     - -20
     - 268
     - 1067
     - 72 pA

At ss_cold and 4 uA the pfet copy of the bias mirror keeps 374 mV against a
saturation voltage of 191 mV. The DC loop gain at 20 nA is now 45 at ff_hot.

The larger pin voltage did not by itself move the phase margin (46.7 deg at
ff_hot in a scratch run of the pm_input deck), because the worst bias is where the crossover meets the pole of the
follower and the zero of the compensation capacitor, and their spacing is set
by the ratio of the log-line capacitance to the compensation capacitor. The
capacitor went from one to three 22 x 22 um MIM units, which closes that
spacing. The results of the input loop testbench are listed below
(schematic, ``signoff sim`` of pm_input).

.. list-table:: Input loop results
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - pm_min_deg, three units (deg)
     - 64.6
     - 65.9
     - 63.4
   * - pm_min_deg, no capacitor (deg)
     - 23.5
     - 26.3
     - 21.4
   * - headroom_mv (mV)
     - 478
     - 632
     - 263

The clamp now opens after a larger fall of the pin at tt and ss_cold (its
gate sits 103 mV above the pin at rest at tt, where it sat 253 mV above
before). The attack bench did not move: t90 is 0.24, 0.36 and 0.21 ms and
the overshoot 1.4, 6.3 and 1.6 % at tt, ss_cold and ff_hot (schematic,
``signoff sim`` of attack).

4. Resized ladder core
======================

The ladder core was later resized for matching. Its translinear unit went
from 16/2 to 16/4 and every count doubled, so the compressor is 16 units, the
input coupling 4 units and the detector copy CP 4 units of 16/4. The gates
on the log line la rose to about 4 pF at the floor (2.6 pF of compressor,
0.8 pF of coupling and 0.6 pF of detector copy, schematic operating point at
tt and 20 nA). With the three-unit capacitor the input loop testbench then
read 37.4, 38.1 and 36.9 deg at tt, ss_cold and ff_hot, lowest near 63 nA
(schematic, ``signoff sim`` of pm_input). A 2 % step of the pin current at
63 nA overshot by 32 % with a 10 % undershoot at tt (schematic, scratch
transient of the closed channel).

The lead of the capacitor only helps while it is large against the log-line
capacitance, because the pole of the follower falls with the sum of the two
while the zero stays at the follower transconductance over the capacitor.
The crossover sweeps across both as the bias rises, so some bias of the
range always meets the full lag between them. A larger follower bias moves the
pole and zero up together and does not close their spacing. Six nb units
with six capacitor units read 44.6 deg at tt, against 51.2 deg for three nb
units with six capacitor units (schematic, scratch runs of the pm_input
testbench).

The capacitor is now ten 22 x 22 um units (about 9.8 pF), and the follower
keeps its 10/0.9 size and its three nb units. The results are listed below
(schematic, ``signoff sim`` of pm_input with the input cell of this
revision).

.. list-table:: Input loop results with the resized core
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - pm_min_deg, three units (deg)
     - 37.4
     - 38.1
     - 36.9
   * - pm_min_deg, ten units (deg)
     - 62.0
     - 63.3
     - 61.0
   * - bias of the lowest margin, ten units
     - 32 nA
     - 32 nA
     - 40 nA
   * - pm_crossover_deg, no capacitor (deg)
     - -37.8
     - -26.1
     - undecided
   * - headroom_mv (mV)
     - 466
     - 619
     - 252

The price is loop bandwidth at the floor. The pin carries the capacitor in
series with the log line, so the crossover at 20 nA fell from 32 kHz to
21 kHz at tt, and the loop gain at 6 kHz from 8.1 to 5.0. The rest of the
channel did not notice. At tt and ff_hot the cutoff moved by at most 8 Hz,
the channel gain and the gain over bias by at most 0.002 dB, the SNR at
10 nA by 0.03 dB and the THD by 0.05 dB. The attack time and the idle
current did not move (schematic, ``signoff sim`` of ac, gain, channel,
snr10n, thd, attack and idle before and after the change).

The testbench was checked once against the closed channel. A 2 % step of
the pin current with a 1 us edge, at constant bias with the loop closed,
gave the compressor current overshoots listed below (schematic, scratch
transient of the closed channel with the input cell of this revision). The
response rises in about 8 us and settles after one undershoot, with no
ringing.

.. list-table:: Closed-loop step of the pin current
   :header-rows: 1

   * - Corner and bias
     - Overshoot (%)
     - Undershoot (%)
   * - tt, 32 nA
     - 10.7
     - 0.8
   * - tt, 63 nA
     - 11.7
     - 0.3
   * - tt, 100 nA
     - 12.1
     - 0.1
   * - ff_hot, 40 nA
     - 11.8
     - 1.0

Without the capacitor the loop now has a negative margin at the higher
biases, so the planted fault that leaves it out fails the row at every
corner. At ff_hot one bias of the sweep has its crossover phase outside a
half turn, which leaves pm_min_deg missing. The bottom plate of the
capacitor should be drawn on the log line, which already carries 4 pF, and
not on the pin.

The figures of this note were taken with the core as it stood when each
change was made. With the present core the input loop's lowest margin is
62.4 deg at tt, 63.8 deg at ss_cold and 61.4 deg at ff_hot (schematic,
``signoff sim`` of pm_input, this revision).

The follower was later lengthened to 10/2 for the lower detector floor, as
described in the design note Detector floor and law at small tones,
section 1.
