================================
Feedthrough contributions
================================

1. Design
=========

The bias cancels at the output only as far as the two halves have the same
gain. With no input and a bias step from 100 nA to 1 uA, out changes by the
difference of the halves' gains times the step, plus a transient. The
static part is taken apart device by device here, and the devices of either
half's gain path are sized from it.

Every MOS of the channel is offset by 1 mV of threshold (its delvto), one at
a time, and the static feedthrough F = (out(1 uA) - out(100 nA)) / 1 uA is
taken from two operating points at constant bias. The change of F per mV
times the device's threshold sigma, A_VT / sqrt(W L m) with the kit's
coefficients (3.356 mV um for nfet_01v8, 5.856 for pfet_01v8, 10.89 for
pfet_01v8_lvt), is its share of sigma(F). The shares add in squares. The
tables are printed by ``model/mismatch.py --rst --keep 24``
(``make contributions CORNER=tt`` prints the plain form) on the schematic
netlists of this revision, and the tables below were made that way.

2. Before and after
===================

In the first cut the script gave sigma(F) = 11.8 % at tt, against 10.8 % for
the sigma of the 20-sample feedthrough testbench, and the sign-inversion
mirrors of 4/4 um lvt units with their nfet partners made 75 % of the
variance, the 2/8 um tuning sources 14 % and the output mirror 5 %
(note on the sign-inversion mirrors). The core now has twice the tuning
current and capacitance, one 16/4 um SD unit for every translinear device,
pfet_01v8 mirrors of 8/8 um units, 24/20 um tuning sources and 12/20 um
sinks, and the output mirror of 40/8 um lvt units of the output stage note.
sigma(F) is 3.0 % at tt and 3.1 % at ss_cold.

The testbench's figure is the largest magnitude of the change over 2 ms,
judged as the mean plus three sigma of 20 samples. The mean of a magnitude
is about 0.8 sigma(F), so the figure lands near 2.6 sigma(F) plus the
transient. The 20 samples give 6.4 % at tt, 6.0 % at ss_cold and 6.7 % at
ff_hot (schematic, ``signoff sim feedthrough --samples 20``, this revision)
against the specification's 10 %. The static part with no mismatch is
0.60 %, 0.28 % and 0.89 %.

3. Where it comes from
======================

The sign-inversion mirrors still make about two thirds of the variance. Their
size is held by their lag, which already peaks the response by about 1 dB
(note on the sign-inversion mirrors), so the next steps toward 5 % are more
current in those mirrors or a coupling that needs no gain of 2. The input
couplings, the output mirror and the bias copies into the pins follow at
1 to 3 % each.

4. Contributions at tt
======================

Corner tt: static feedthrough without mismatch 0.207 %, sigma 2.998 %, three sigma 9.00 %.

============  =============  ==============  =============  ============  ===========  ======
Device        Type           W x L (um) x m  sigma VT (mV)  F per mV (%)  sigma F (%)  Share
============  =============  ==============  =============  ============  ===========  ======
xcore.xpa23a  pfet_01v8      8 x 8 x 2       0.518          +1.465        0.758        6.4 %
xcore.xpa23b  pfet_01v8      8 x 8 x 2       0.518          -1.461        0.756        6.4 %
xcore.xpa12a  pfet_01v8      8 x 8 x 2       0.518          +1.413        0.731        5.9 %
xcore.xpa12b  pfet_01v8      8 x 8 x 2       0.518          -1.409        0.729        5.9 %
xcore.xnd23a  nfet_01v8      8 x 8 x 2       0.297          +2.016        0.598        4.0 %
xcore.xnd23b  nfet_01v8      8 x 8 x 2       0.297          -2.010        0.596        4.0 %
xcore.xnc23a  nfet_01v8      8 x 8 x 2       0.297          -1.961        0.582        3.8 %
xcore.xnc23b  nfet_01v8      8 x 8 x 2       0.297          +1.956        0.580        3.7 %
xcore.xnd12a  nfet_01v8      8 x 8 x 2       0.297          +1.953        0.579        3.7 %
xcore.xnd12b  nfet_01v8      8 x 8 x 2       0.297          -1.947        0.578        3.7 %
xcore.xnc12a  nfet_01v8      8 x 8 x 2       0.297          -1.903        0.565        3.5 %
xcore.xnc12b  nfet_01v8      8 x 8 x 2       0.297          +1.898        0.563        3.5 %
xcore.xpb23a  pfet_01v8      8 x 8 x 4       0.366          -1.447        0.530        3.1 %
xcore.xpb23b  pfet_01v8      8 x 8 x 4       0.366          +1.443        0.528        3.1 %
xcore.xpb12a  pfet_01v8      8 x 8 x 4       0.366          -1.397        0.511        2.9 %
xcore.xpb12b  pfet_01v8      8 x 8 x 4       0.366          +1.393        0.510        2.9 %
xcore.xn1ina  nfet_01v8      16 x 4 x 4      0.210          -2.132        0.447        2.2 %
xcore.xn1inb  nfet_01v8      16 x 4 x 4      0.210          +2.126        0.446        2.2 %
xout.xpo      pfet_01v8_lvt  40 x 8 x 4      0.304          +1.315        0.400        1.8 %
xout.xpd      pfet_01v8_lvt  40 x 8 x 4      0.304          -1.296        0.394        1.7 %
xbias.xmpa    pfet_01v8_lvt  40 x 15 x 1     0.445          +0.796        0.354        1.4 %
xbias.xmpb    pfet_01v8_lvt  40 x 15 x 1     0.445          -0.794        0.353        1.4 %
xcore.xn21a   nfet_01v8      16 x 4 x 2      0.297          -1.113        0.330        1.2 %
xcore.xn21b   nfet_01v8      16 x 4 x 2      0.297          +1.109        0.329        1.2 %
135 others                                                                1.350        20.3 %
all devices                                                               2.998        100 %
============  =============  ==============  =============  ============  ===========  ======

5. Contributions at ss_cold
===========================

Corner ss_cold: static feedthrough without mismatch 0.080 %, sigma 3.132 %, three sigma 9.40 %.

============  =============  ==============  =============  ============  ===========  ======
Device        Type           W x L (um) x m  sigma VT (mV)  F per mV (%)  sigma F (%)  Share
============  =============  ==============  =============  ============  ===========  ======
xcore.xpa23a  pfet_01v8      8 x 8 x 2       0.518          +1.513        0.783        6.2 %
xcore.xpa23b  pfet_01v8      8 x 8 x 2       0.518          -1.511        0.782        6.2 %
xcore.xpa12a  pfet_01v8      8 x 8 x 2       0.518          +1.458        0.755        5.8 %
xcore.xpa12b  pfet_01v8      8 x 8 x 2       0.518          -1.456        0.754        5.8 %
xcore.xnd23a  nfet_01v8      8 x 8 x 2       0.297          +2.112        0.626        4.0 %
xcore.xnd23b  nfet_01v8      8 x 8 x 2       0.297          -2.109        0.626        4.0 %
xcore.xnc23a  nfet_01v8      8 x 8 x 2       0.297          -2.050        0.608        3.8 %
xcore.xnc23b  nfet_01v8      8 x 8 x 2       0.297          +2.047        0.607        3.8 %
xcore.xnd12a  nfet_01v8      8 x 8 x 2       0.297          +2.037        0.604        3.7 %
xcore.xnd12b  nfet_01v8      8 x 8 x 2       0.297          -2.035        0.604        3.7 %
xcore.xnc12a  nfet_01v8      8 x 8 x 2       0.297          -1.982        0.588        3.5 %
xcore.xnc12b  nfet_01v8      8 x 8 x 2       0.297          +1.979        0.587        3.5 %
xcore.xpb23a  pfet_01v8      8 x 8 x 4       0.366          -1.496        0.548        3.1 %
xcore.xpb23b  pfet_01v8      8 x 8 x 4       0.366          +1.494        0.547        3.0 %
xcore.xpb12a  pfet_01v8      8 x 8 x 4       0.366          -1.444        0.529        2.8 %
xcore.xpb12b  pfet_01v8      8 x 8 x 4       0.366          +1.442        0.528        2.8 %
xcore.xn1ina  nfet_01v8      16 x 4 x 4      0.210          -2.245        0.471        2.3 %
xcore.xn1inb  nfet_01v8      16 x 4 x 4      0.210          +2.242        0.470        2.3 %
xout.xpo      pfet_01v8_lvt  40 x 8 x 4      0.304          +1.374        0.418        1.8 %
xout.xpd      pfet_01v8_lvt  40 x 8 x 4      0.304          -1.353        0.412        1.7 %
xbias.xmpa    pfet_01v8_lvt  40 x 15 x 1     0.445          +0.876        0.389        1.5 %
xbias.xmpb    pfet_01v8_lvt  40 x 15 x 1     0.445          -0.875        0.389        1.5 %
xcore.xn21a   nfet_01v8      16 x 4 x 2      0.297          -1.177        0.349        1.2 %
xcore.xn21b   nfet_01v8      16 x 4 x 2      0.297          +1.175        0.349        1.2 %
135 others                                                                1.420        20.6 %
all devices                                                               3.132        100 %
============  =============  ==============  =============  ============  ===========  ======
