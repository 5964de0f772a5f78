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
netlists of the revision before the core was drawn (55e8551), and the
tables below were made that way.

2. Before and after
===================

In the first cut the script gave sigma(F) = 11.8 % at tt, against 10.8 % for
the sigma of the 20-sample feedthrough testbench, and the sign-inversion
mirrors of 4/4 um lvt units with their nfet partners made 75 % of the
variance, the 2/8 um tuning sources 14 % and the output mirror 5 %
(note on the sign-inversion mirrors). The core now has twice the tuning
current and capacitance, one 16/4 um SD unit for every translinear device,
self-cascoded pfet_01v8 mirrors of 10/10 um units and nfet mirrors of
12/12 um units, 24/20 um tuning sources and 12/20 um sinks, and the output
mirror of 40/8 um lvt units of the output stage note. sigma(F) is 2.5 % at
tt and 2.7 % at ss_cold.

The testbench's figure is the largest magnitude of the change over 2 ms,
judged as the mean plus three sigma of 20 samples. The mean of a magnitude
is about 0.8 sigma(F), so the figure lands near 2.6 sigma(F) plus the
transient, and 20 fixed draws move it by a point or more from one revision
to the next: a revision whose sigma(F) differed by 1 % read 6.4 % and 9.7 %
on the same seeds. The 20 samples give 8.4 % at tt, 8.5 % at ss_cold and
8.8 % at ff_hot (schematic, ``signoff sim feedthrough --samples 20``, this
revision) against the specification's 10 %. The static part with no
mismatch is 0.64 %, 0.31 % and 0.89 %.

3. Where it comes from
======================

The sign-inversion mirrors make 40 % of the variance at tt (pfet 26 %, nfet
14 %), the translinear units 37 %, the tuning sources and sinks 13 %, the
output mirror 6 % and the bias copies into the pins 5 %. The mirrors' size
is held by their lag, which the loss at node 2 offsets (note on the
sign-inversion mirrors), so the next step toward 5 % is a larger unit
capacitance and tuning current, which lowers every share at the same cutoff.

4. Contributions at tt
======================

Corner tt: static feedthrough without mismatch 0.213 %, sigma 2.459 %, three sigma 7.38 %.

============  =============  ==============  =============  ============  ===========  ======
Device        Type           W x L (um) x m  sigma VT (mV)  F per mV (%)  sigma F (%)  Share
============  =============  ==============  =============  ============  ===========  ======
xcore.xpa23a  pfet_01v8      10 x 10 x 2     0.414          +1.252        0.519        4.4 %
xcore.xpa23b  pfet_01v8      10 x 10 x 2     0.414          -1.249        0.517        4.4 %
xcore.xpa12a  pfet_01v8      10 x 10 x 2     0.414          +1.217        0.504        4.2 %
xcore.xpa12b  pfet_01v8      10 x 10 x 2     0.414          -1.213        0.502        4.2 %
xcore.xn1ina  nfet_01v8      16 x 4 x 4      0.210          -2.248        0.472        3.7 %
xcore.xn1inb  nfet_01v8      16 x 4 x 4      0.210          +2.242        0.470        3.7 %
xout.xpo      pfet_01v8_lvt  40 x 8 x 4      0.304          +1.351        0.411        2.8 %
xout.xpd      pfet_01v8_lvt  40 x 8 x 4      0.304          -1.330        0.405        2.7 %
xcore.xn21a   nfet_01v8      16 x 4 x 2      0.297          -1.342        0.398        2.6 %
xcore.xd1a    nfet_01v8      16 x 4 x 2      0.297          +1.340        0.398        2.6 %
xcore.xn21b   nfet_01v8      16 x 4 x 2      0.297          +1.338        0.397        2.6 %
xcore.xd1b    nfet_01v8      16 x 4 x 2      0.297          -1.336        0.396        2.6 %
xcore.xd3a    nfet_01v8      16 x 4 x 2      0.297          +1.336        0.396        2.6 %
xcore.xd3b    nfet_01v8      16 x 4 x 2      0.297          -1.332        0.395        2.6 %
xcore.xn32a   nfet_01v8      16 x 4 x 2      0.297          -1.330        0.394        2.6 %
xcore.xn32b   nfet_01v8      16 x 4 x 2      0.297          +1.326        0.393        2.6 %
xbias.xmpa    pfet_01v8_lvt  40 x 15 x 1     0.445          +0.853        0.379        2.4 %
xbias.xmpb    pfet_01v8_lvt  40 x 15 x 1     0.445          -0.850        0.378        2.4 %
xcore.xpb23a  pfet_01v8      10 x 10 x 4     0.293          -1.244        0.364        2.2 %
xcore.xpb23b  pfet_01v8      10 x 10 x 4     0.293          +1.241        0.363        2.2 %
xcore.xpb12a  pfet_01v8      10 x 10 x 4     0.293          -1.208        0.354        2.1 %
xcore.xpb12b  pfet_01v8      10 x 10 x 4     0.293          +1.205        0.353        2.1 %
xcore.xp1a    pfet_01v8      24 x 20 x 2     0.189          +1.753        0.331        1.8 %
xcore.xp3a    pfet_01v8      24 x 20 x 2     0.189          +1.753        0.331        1.8 %
175 others                                                                1.397        32.3 %
all devices                                                               2.459        100 %
============  =============  ==============  =============  ============  ===========  ======

5. Contributions at ss_cold
===========================

Corner ss_cold: static feedthrough without mismatch 0.086 %, sigma 2.670 %, three sigma 8.01 %.

============  =============  ==============  =============  ============  ===========  ======
Device        Type           W x L (um) x m  sigma VT (mV)  F per mV (%)  sigma F (%)  Share
============  =============  ==============  =============  ============  ===========  ======
xcore.xpa23a  pfet_01v8      10 x 10 x 2     0.414          +1.328        0.550        4.2 %
xcore.xpa23b  pfet_01v8      10 x 10 x 2     0.414          -1.327        0.549        4.2 %
xcore.xpa12a  pfet_01v8      10 x 10 x 2     0.414          +1.285        0.532        4.0 %
xcore.xpa12b  pfet_01v8      10 x 10 x 2     0.414          -1.283        0.531        4.0 %
xcore.xn1ina  nfet_01v8      16 x 4 x 4      0.210          -2.458        0.516        3.7 %
xcore.xn1inb  nfet_01v8      16 x 4 x 4      0.210          +2.455        0.515        3.7 %
xout.xpo      pfet_01v8_lvt  40 x 8 x 4      0.304          +1.461        0.445        2.8 %
xcore.xn21a   nfet_01v8      16 x 4 x 2      0.297          -1.483        0.440        2.7 %
xcore.xd1a    nfet_01v8      16 x 4 x 2      0.297          +1.482        0.440        2.7 %
xcore.xn21b   nfet_01v8      16 x 4 x 2      0.297          +1.481        0.439        2.7 %
xcore.xd1b    nfet_01v8      16 x 4 x 2      0.297          -1.480        0.439        2.7 %
xout.xpd      pfet_01v8_lvt  40 x 8 x 4      0.304          -1.438        0.438        2.7 %
xcore.xd3a    nfet_01v8      16 x 4 x 2      0.297          +1.474        0.437        2.7 %
xcore.xd3b    nfet_01v8      16 x 4 x 2      0.297          -1.472        0.437        2.7 %
xcore.xn32a   nfet_01v8      16 x 4 x 2      0.297          -1.467        0.435        2.7 %
xcore.xn32b   nfet_01v8      16 x 4 x 2      0.297          +1.465        0.434        2.6 %
xbias.xmpa    pfet_01v8_lvt  40 x 15 x 1     0.445          +0.974        0.433        2.6 %
xbias.xmpb    pfet_01v8_lvt  40 x 15 x 1     0.445          -0.972        0.432        2.6 %
xcore.xpb23a  pfet_01v8      10 x 10 x 4     0.293          -1.323        0.387        2.1 %
xcore.xpb23b  pfet_01v8      10 x 10 x 4     0.293          +1.322        0.387        2.1 %
xcore.xpb12a  pfet_01v8      10 x 10 x 4     0.293          -1.280        0.375        2.0 %
xcore.xpb12b  pfet_01v8      10 x 10 x 4     0.293          +1.278        0.374        2.0 %
xcore.xp1a    pfet_01v8      24 x 20 x 2     0.189          +1.901        0.359        1.8 %
xcore.xp3a    pfet_01v8      24 x 20 x 2     0.189          +1.899        0.359        1.8 %
175 others                                                                1.515        32.2 %
all devices                                                               2.670        100 %
============  =============  ==============  =============  ============  ===========  ======
