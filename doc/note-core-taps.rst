============================
Body taps in the drawn core
============================

1. Failure
==========

The first layout of the core had a body tap strip only under each row of
unit transistors. Magic's full rule deck reported 225 errors of the
latch-up rules LU.2 and LU.3 (an n or p diffusion more than 15 um from a
tap of the other type). The kit's KLayout deck did not flag them.

2. Cause
========

The rows hold units 10 to 48 um tall. In the 16, 20, 24 and 48 um rows the
top of every unit was further than 15 um from the strip under it.

3. Fix
======

Each gap between two units, and each row end, now holds a tap stripe as
tall as the row (psd in the nfet rows, nsd in the pfet rows, mvpsd in the
thick-oxide row), joined to the strip under the row. The gap grew from
0.6 um to 1.1 um (1.3 um in the thick-oxide row). A and B units keep the
same neighbours, because every unit now has a stripe on both sides. Magic's
full rules then report no error, and ``signoff run signoff/faglog_core.toml``
passes drc.
