===================================================
Sign-inversion mirrors: matching against their lag
===================================================

1. Failure
==========

The first-cut core made each negative coupling with a pfet_01v8_lvt mirror
of 4/4 um units (input one unit, output two) and an nfet mirror of 4/4 um
units. With 16 to 32 um2 of lvt gate, a mirror's ratio had a sigma of about
10 %, and the coupling, built as +1 from the pair and -2 from the mirror,
takes twice that error. The contribution script (``make contributions``,
schematic, tt) put these eight lvt devices and their nfet partners at 75 %
of the variance of the static feedthrough, whose sigma it gave as 11.8 %
against 10.8 % from the 20 samples of the feedthrough testbench.

2. Cause
========

The mirror current is the coupling current, about I_tun whatever the bias,
so the mirror's pole sits at a fixed multiple of the cutoff. Area buys
matching and costs that pole: pfet_01v8 12/12 um units (input 288 um2,
output 576 um2) put the pole near 95 kHz, and because the net coupling is
1 - 2M(s), the -1 coupling lags by twice the mirror's phase. The response
then peaked 2.1 dB above its DC gain at tt (schematic, ``signoff sim ac``).

3. Fix
======

The mirrors are pfet_01v8 (A_VT 5.86 mV um against 10.89 for the lvt
device) of 10/10 um units, two at the input and four at the output, and
nfet 12/12 um units, two each, with twice the tuning current and
capacitance of the first cut. Every mirror device is self-cascoded (a device
of 16 times its W/L on the same gate), so the output's drain sits where the
input's does, whatever the supply and the node voltage. The self-cascode
devices of the nfet mirrors are 48/3 um: at 8/0.5 um their own mismatch
took a third of the gate sensitivity and became a leading contribution
(contribution table).

The lag is offset at node 2 instead of being avoided. Three sink units in
series, each of two 12/20 um devices on nc, draw a third of a unit from the
lossless node. That loss of I_tun/3 adds the damping that the mirrors' lag
takes away, and the expander's count (20 units) restores the gain. The
response now peaks 1.2 dB at tt, 0.9 dB at ss_cold and 1.4 dB at ff_hot
above its DC gain at the floor bias (schematic, ``signoff sim ac``, this
revision), against 2.2, 1.8 and 2.5 dB with the same mirrors and no loss.
The loss moves with the mirror pole only as the ratio of gate to MIM
capacitance moves over the corners.

Scaling both negative couplings to 0.8 (nfet mirror of 10 input and 9
output units of 4/4 um, expander of 13 units and 16 capacitor units to keep
the gain and the cutoff) lowered the peaking to 0.58 dB at tt, 0.41 dB at
ss_cold and 0.68 dB at ff_hot, but the gain spread over bias rose from
about 1.0 dB to 1.4 to 1.6 dB, and 4/8 or 6/6 um units in the nfet mirror
did not bring it back (schematic, ``signoff sim ac gain``). The couplings
were left at unity and the loss at node 2 taken instead.
