===========================================
Output mirror with unequal drain voltages
===========================================

1. Failure
==========

With no mismatch the feedthrough testbench read 6.1 % at tt, 3.2 % at
ss_cold and 9.3 % at ff_hot (schematic, ``signoff sim`` of the feedthrough
bench with no samples). At rest out carried 4.4 nA of a 21.7 nA bias at tt.
An operating point at constant biases (schematic, tt, dyn = 0) gave the
output pfet a current 16.7 % above the diode's at 20 nA, 13.6 % at 100 nA,
7.4 % at 1 uA and 4.1 % at 4 uA.

2. Cause
========

The mirror was a single pfet_01v8_lvt pair of W/L = 40/2. The diode's drain
sits one source-gate voltage below vdd (0.26 V at 20 nA, tt) while the
output's drain is held at vdd/2 by the next stage (0.9 V at tt). Drain-induced
barrier lowering of the 2 um device turns that difference into a ratio error
that changes with the bias, so a bias step moves out although both halves
carry the same current.

3. Fix
======

Each mirror device is now a self-cascoded pair: a pfet_01v8_lvt of
W/L = 40/8 (four units, 1,280 um2) under a pfet_01v8_lvt of W/L = 50/0.5
(four units), both gates on the diode node. The upper device has 20 times the
W/L of the lower one, so the lower one keeps 0.15 to 0.23 V of drain voltage,
and the two lower drains differ by less than 20 mV at tt whatever the
voltage on out. The mirror needs no bias line of its own. At 1 uA and 0 C the
lower device runs at gm/I = 18.4 /V, so its pair mismatch of 0.43 mV
(1 sigma) is 2.4 % at 3 sigma.

Equal bleed currents of 80 nA at 27 C (PTAT, four bias units each, from the
vcas line) are sunk at the diode node and at out. Without them the gate
capacitance of the matched devices put the mirror pole near 12 kHz at the
floor, so only y_A was delayed. With them the pole is at 58 kHz at tt,
55 kHz at ss_cold and 63 kHz at ff_hot (schematic, scratch .ac of the mirror
current ratio at a 20 nA constant bias). Each bleed sink is a two-device stack that copies the
vcas generator, so it needs no other port.

4. Result
=========

The figures below come from ``signoff sim`` of each bench with no samples
(schematic).

.. list-table:: Output stage figures
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - feedthrough with no mismatch (%)
     - 0.62
     - 0.28
     - 1.03
   * - THD at 2 uA, 1 kHz (dB)
     - -67.3
     - -63.8
     - -70.1
   * - SNR at 10 nA (dB, .noise estimate)
     - 40.9
     - 41.9
     - 37.5

The bleed sinks add 24.8 pA rms of output noise from 100 Hz to 6 kHz at
10 nA and tt (67.6 pA without them, 72.0 pA with them, schematic, snr10n
deck with the bleed sinks removed in a scratch copy). The quieter mirror
offsets that, so the total is the 72.2 pA of the former mirror. The SNR at
10 nA still falls by 0.5 dB because the former mirror's ratio error had
raised the gain at the floor by the same amount.

The figures of this note were taken with the first resized core; the
channel's present figures are in the README's results.
