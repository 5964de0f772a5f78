===============================================
Expander drain voltage and the gain over bias
===============================================

1. Failure
==========

The 1 kHz differential gain at constant biases moved from +1.58 dB at 20 nA
to -1.31 dB at 4 uA at tt, a spread of 2.89 dB (schematic, scratch run of the
gain testbench on the former output stage). The expander drain-source
voltage fell to 83 mV at 4 uA at tt and 72 mV at ss_cold.

2. Cause
========

The output mirror's ratio error fell from 16.7 % at 20 nA to 4.1 % at
4 uA, and the expander drain fell from 0.25 V to 0.08 V over lref while the
compressor drain rose from 0.33 V to 0.56 V over lref (schematic, operating
points at 20 nA, 100 nA, 1 uA and 4 uA, tt, dyn = 0). Drain-induced barrier
lowering of the L = 2 um compressor and expander turns those opposite
movements into a gain change. Scratch copies of the channel with the output
stage replaced gave the gain spreads below (schematic, tt, gain testbench).

.. list-table:: Gain spread from 20 nA to 4 uA at tt
   :header-rows: 1

   * - Output stage
     - Spread (dB)
   * - former stage (W/L = 40/2 mirror, one cascode unit on vcas)
     - 2.89
   * - self-cascoded mirror, four cascode units on vcas
     - 1.74
   * - expander drains driven to lref + 0.25 V
     - 1.28
   * - each expander drain driven to its own input pin voltage
     - 0.99

The last two rows have no mirror, so they hold what the core and input
stage add. The cause inside the core was not traced here. The compressor
drain rises by 0.23 V over the range while the input coupling units (N1IN,
drain at vdd) lose 0.16 V, and the expander current over the compressor
current falls from 1.18 at 20 nA to 0.96 at 4 uA.

At ff_hot the gain at 20 nA is 1.2 to 1.3 dB below the gain at 50 nA with every
output stage tried. There the compressor has 0.13 V of drain voltage at the
floor, which is the open pin headroom row.

3. Fix
======

The mirror error is removed as described in the note on the output mirror.
The expander cascodes are four units of W/L = 20/1 on vcas, so the expander
drain keeps at least 0.116 V up to 4 uA at ss_cold (0.29 V to 0.13 V at tt,
0.26 V to 0.116 V at ss_cold and 0.32 V to 0.16 V at ff_hot over 20 nA to
4 uA).
The gain spread is now 1.74 dB at tt, 1.76 dB at ss_cold and 1.36 dB at
ff_hot (schematic, ``signoff sim`` of the gain testbench), against the
specification's 0.5 dB, so that row stays open.

4. Cascode gate from a copy of y_A
==================================

A cascode gate that follows the half's current was tried: one mirror unit
copied y_A into a diode stack whose top device was a CA unit, so that both
expander drains rose with the bias like the compressor drain (0.20 V to
0.37 V over lref at tt). The gain spread fell to 0.95 dB at tt and 0.90 dB at
ss_cold, but THD at 2 uA fell from -67.3 dB to -44.9 dB at tt (schematic,
``signoff sim`` of the thd testbench), because half B's expander drain then
moves with y_A, the opposite signal to its own. Only y_A passes through a
pfet diode in this stage, so a copy of y_B is not at hand, and the copy was
left out.

The figures of this note were taken with the first resized core. The core's
share of the spread was traced later (note on the gain over bias), and the
spread is now 0.19 dB at tt.
