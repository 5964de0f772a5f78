=====================================================
Saturated SD cells with nfets, and the sign inversion
=====================================================

1. Design
=========

Each state node k of the ladder is the source node of a diode-connected unit
fed by the tuning current, with its capacitor to ground. A unit whose gate
is shared with the diode of node k and whose source is on node j injects
I_tun exp((V_k - V_j)/U) into node j. With the state taken as
Z = exp(V/U), that term is I_tun Z_k / Z_j, which is exactly the linear
coupling that node j needs. A constant sink at a node gives its damping.
The compressor and expander sit on a shared reference node, so their ratio
with the node diodes sets the scale of Z and cancels between input and
output.

2. Limitation met
=================

An nfet source can only inject into its own node, so a coupling of negative
sign (a current drawn from node j in proportion to Z_k / Z_j) cannot be made
by one pair. A Butterworth ladder needs two of them (node 1 from node 2 and
node 2 from node 3), because a matrix with complex poles cannot have only
positive off-diagonal terms.

3. Fix
======

The negative couplings use a unit pair whose drain current is turned round
by a pfet mirror of gain 2 and an nfet mirror back into the node: +1 from
the pair's source and -2 from the mirror leave -1. A mirror error changes
only the coefficient, so the cell stays linear, but it reaches the gain of
the half twice over, which sets the mirrors' size (note on the
sign-inversion mirrors).

4. Tuning current
=================

The pair slope was set from simulated cells rather than 1/U_t. Each node
takes two units of tuning current, about 40 nA at 27 C, from pfet sources
on a core line pt. The line is the diode PT, fed by two sink units of the
nc line through a cascode from vrr that holds the sink's drain near the
level of the nodes, so the node sources and sinks stay equal at every
corner. Sources, sinks and their diodes are self-cascoded alike. Node 2,
the lossless node, also loses a third of a sink unit to offset the lag of
the sign-inversion mirrors (note on the sign-inversion mirrors). Each unit
capacitor is 20 MIM units of 28.35 x 28.35 um, 33 pF, and the count and
unit size centre the extracted core's cutoff between ss_cold and ff_hot
(note on the cutoff over the corners).
