===============================
Coupling in the drawn core
===============================

1. Failure
==========

The extracted core of the first layout (no shields, 19 capacitor units of
29.2 um) met every row, but its distortion was well above the schematic's.
The table below gives the thd bench (2 uA peak, detector closed) on the
schematic and on that extracted core, both with ``signoff sim signoff/faglog.toml thd`` at each corner.

.. list-table:: THD before the fix (dB)
   :header-rows: 1

   * - Tone
     - Netlist
     - tt
     - ss_cold
     - ff_hot
   * - 1 kHz
     - schematic
     - -64.2
     - -60.2
     - -66.2
   * - 1 kHz
     - extracted, first layout
     - -58.0
     - -54.9
     - -60.0
   * - 5.5 kHz
     - schematic
     - -63.8
     - -61.3
     - -60.1
   * - 5.5 kHz
     - extracted, first layout
     - -49.5
     - -50.8
     - -47.8

2. Cause
========

Every net had its own metal 2 track above its row, 0.48 um from the next
track over up to 450 um, and its own metal 3 trunk, 0.8 um from the next
over up to 700 um. The extraction held 5.2 pF of coupling between signal
nets, the largest 83 fF (c2a to c2b), 72 fF (b12a to its self-cascode
node) and 61 fF (c1a to c1b). The ladder's nodes carry log-compressed
voltages, so a capacitor between two of them injects a current that is not
linear in the signal.

Three scratch runs of the thd bench at tt took the extracted netlist apart.
Each moved some coupling capacitors to ground at both ends, leaving the
total capacitance of every net unchanged.

.. list-table:: THD at tt with couplings moved to ground (dB)
   :header-rows: 1

   * - Couplings moved
     - 1 kHz
     - 5.5 kHz
   * - none
     - -58.0
     - -49.5
   * - between a half A net and a half B net
     - -63.1
     - -50.2
   * - among the ladder's nodes, pins and gate lines
     - -60.4
     - -50.7
   * - all
     - -62.5
     - -63.3

The couplings between the halves set the 1 kHz figure. The 5.5 kHz figure
came back only when every coupling went, mirror and cascode nodes included.

3. Fix
======

A vss shield now runs between every two metal 2 tracks of a row and
between every two metal 3 trunks. The shields of a row end on the vss
trunk, and the trunk shields end on a metal 4 strap under the trunk field.
The capacitor buses lie between metal 4 lines on vss, over an extension of
the bottom-plate sheet. Port trunks stop at their last connection. The
shields add ground capacitance, so the ladder's nodes now carry 0.77 to
1.25 pF of wiring, and the capacitor unit was resized for it (note on the
cutoff over the corners).

Coupling between signal nets fell to 1.3 pF in all. The largest left is
28 fF between the expander's gate and drain, and no coupling between a
half A net and a half B net is above 4 fF. The thd bench on the extracted
core of this revision reads as follows (same command).

.. list-table:: THD after the fix (dB, extracted core)
   :header-rows: 1

   * - Tone
     - tt
     - ss_cold
     - ff_hot
   * - 1 kHz
     - -62.1
     - -58.1
     - -64.5
   * - 5.5 kHz
     - -62.3
     - -60.3
     - -58.9
