==================================
Channel gain over the bias current
==================================

1. Failure
==========

The 1 kHz gain of the channel at constant bias fell by 2.9 dB from the
20 nA floor to 4 uA in the first cut and by 1.9 dB after the core was
resized, against the project's own limit of 0.5 dB. It now moves 0.19 dB at
tt, 0.06 dB at ss_cold and 0.26 dB at ff_hot (schematic, ``signoff sim
gain``, the revision before the core was drawn). The spread
does not add to the feedthrough, which depends on the difference between
the halves, but it makes the channel's gain follow the signal level.

2. Cause
========

The compressor and expander sit on the fixed reference node lref, and the
ladder nodes sit one compressor gate voltage above it, so they rise by
U ln(I_b,max / I_b,min), about 160 mV, from the floor to 4 uA. Every device
whose drain or source voltage is fixed while the nodes move changes its
current by its Early effect and drain-induced barrier lowering: the input
coupling units with their drains at vdd, the node sinks and the nfet mirror
outputs with their drains on the nodes, and the expanders with their drains
on the output cascodes. The voltage from the expander's gate line to the
compressor's gate line, which sets the gain, moves by about 5 mV over the
range, and 1 mV is 0.3 dB.

3. Attempts
===========

The attempts so far are listed below, each a schematic run of the gain
testbench at tt.

.. list-table:: Gain spread attempts
   :header-rows: 1

   * - Change
     - Spread at tt (dB)
     - Result
   * - Output mirror self-cascoded with bleed currents, expander cascodes of
       four units (note on the output mirror)
     - 1.74, from 2.89
     - kept
   * - Reference node driven to follow the bias (the flipped follower made a
       16-unit replica of the compressor carrying a copy of I_b), so that the
       ladder nodes stay where they are
     - 0.27
     - taken out, see below
   * - Self-cascodes on the node tuning sources and the sign-inversion
       mirrors
     - 1.61
     - kept
   * - Native cascodes from the pin on the couplings whose drains were at
       vdd or at the mirror input, so their drain follows the log line
     - 1.06
     - kept
   * - Self-cascodes on the node sinks, the core's sink unit, the nc diode
       and the nfet sign-inversion mirrors, so their drains stop following
       the nodes
     - 0.65
     - kept
   * - Self-cascodes on the compressors and expanders as well
     - 0.66
     - taken out; THD at 2 uA improved to -77 dB but the spread did not move
   * - Self-cascode devices of the nfet mirrors lengthened from 8/0.5 to
       48/3 um
     - 0.42
     - kept
   * - Loss of a third of the tuning current at node 2 against the mirrors'
       lag, with larger mirrors
     - 0.19
     - kept

A reference node that follows the bias holds the ladder nodes still, and the
spread fell to 0.27 dB at tt, 0.19 dB at ss_cold and 0.35 dB at ff_hot. It
was taken out because it normalises the ladder's states by I_b(t): the
output becomes I_b(t) times the filtered ratio u / I_b(t), which is the
filtered signal only while the bias is constant. The detector's ripple at
twice the tone frequency then turned into distortion, and the THD for a
2 uA peak 1 kHz tone fell from -62 dB to -47 dB at tt. Following the bias
only well below the ripple (tens of hertz) would keep the bias cancellation
and still flatten the gain, but it needs a time constant of milliseconds on
the reference, which on this die means a resistor of about 100 MOhm with
10 pF, and that is not drawn yet.

4. Result
=========

The spread is inside the project's limit at every corner and at both
crossings (0.06 dB at ss_cold_caplow and 0.22 dB at ff_hot_lowsupply, note
on the crossings). With the reference node forced in a scratch run to hold
the ladder nodes still, the DC gain of a half had moved 0.23 dB at tt, so
the self-cascodes and cascodes, which keep the devices around the moving
nodes at fixed drain voltages, did most of the work. The loss at node 2
then took the spread at tt from 0.42 dB to 0.19 dB together with the larger
mirrors; the two were not run apart.
