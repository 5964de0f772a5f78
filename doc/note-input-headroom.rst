===============================================
Input pin headroom with an nfet_01v8 follower
===============================================

1. Failure
==========

With an nfet_01v8_lvt source follower from the pin to the log gate line, the
pin sat at 1.21 V at tt with 200 nA in each half and at 1.49 V at ss, 0 C,
1.62 V with 2 uA. That leaves 0.13 V for the bias mirror's pfet output, which
sources I_b into the pin.

2. Cause
========

The follower's source sits about 0.8 V above the substrate, so body effect
raises its threshold to about 0.45 V even for the lvt device.

3. Fix
======

The follower is a native sky130_fd_pr__nfet_03v3_nvt (W/L = 10/0.9). Its
gate-source voltage is within about 0.1 V of zero, so the pin sits near the
log gate line (0.77 V at tt, 0.97 V at ss_cold with 200 nA per half). The
compressor still has more than 0.2 V of drain-source voltage because its
source is the reference node, about 0.35 V below the log gate line. This
held at tt and ss_cold but not at ff and 70 C, and the follower was later
changed to a thick-oxide native device, as described in the design note
Input headroom and loop gain at ff and 70 C.

The pin clamp was first biased from a stack of three diodes. With the lower
pin it conducted at rest and the channel lost 4.6 dB. The clamp gate now
takes vrr, the reference of the reference node, so the clamp turns on only
when the pin falls about 0.2 V below its level at the floor bias.
