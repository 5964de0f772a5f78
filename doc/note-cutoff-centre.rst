==============================
Cutoff centred on its window
==============================

1. Failure
==========

With the itune source delivering exactly the pin table's PTAT current
(100 nA times T / 300.15 K, 91.0 nA at 0 C), the cutoff read 5076 Hz at
ss_cold and a constant 4 uA, and 5088 Hz at the floor, against 5100 to
6900 Hz (``signoff sim signoff/faglog.toml ac --corner ss_cold``, extracted
core, the other cells as schematics).

The testbenches had hidden this. ``benches/env.inc`` placed the source's
1 GOhm from vdd to itune, which added (vdd - V(itune)) / 1 GOhm to the
tuning current: 1.09 nA at ss_cold, where itune sits at 0.53 V (scratch
operating point of the ac testbench at the floor). Every bench
therefore tuned the channel 1.2 % above the PTAT value, and the cutoff
follows itune. The itune source now carries only its 1 pF, so every bench
tunes the channel with the pin table's current.

2. Cause
========

The cutoff was centred low. Its spread over the corners, the crossings
and the biases (a ratio of 1.31 in the runs of section 4) fits inside the
window's 1.35, but its geometric centre sat about 2 % below the window's
(5932 Hz), so the slow corner with high capacitance fell out first.

3. Fix
======

The nc line of faglog_tune copies 13/12 of the pn current into the core's
tuning diode (TCP against TPC). Four pfet units in series on pn (TCPF1 to
TCPF4), with their drain on TCP's drain p1, add about a quarter of a unit
to that copy, a step of about 2 % in nc, finer than one capacitor unit of
the core (5 %). The core, its layout and its matching are unchanged. The
fault patches touch the core's layout and the input cell only, and each
still applies to this revision.

4. Attempts
===========

Each cell gives the range of the -3 dB point over the floor and constant
100 nA, 300 nA, 1 uA, 2 uA and 4 uA (``signoff sim`` of the ac testbench,
extracted core, itune exact). The crossings ran on a copy of the
configuration with their corners added, as ``make crossings`` does.

.. list-table:: Cutoff against the trim of nc (Hz)
   :header-rows: 1

   * - Corner
     - No trim
     - A third of a unit (three in series)
     - A quarter of a unit (four in series, kept)
   * - tt
     - not run
     - 5974 to 6146
     - 5931 to 6104
   * - ss_cold
     - 5076 to 5250
     - 5244 to 5425
     - 5209 to 5389
   * - ff_hot
     - not run
     - 6524 to 6778
     - 6482 to 6732
   * - ss, 1.62 V, 0 C, passives low (ss_cold_caplow)
     - not run
     - not run
     - 6248 to 6503
   * - ff, 1.62 V, 70 C, passives high (ff_hot_lowsupply)
     - not run
     - not run
     - 5275 to 5542
   * - ss, 1.62 V, 70 C, passives high
     - not run
     - not run
     - 5222 to 5447
   * - ff, 1.98 V, 0 C, passives low
     - not run
     - not run
     - 6576 to 6800

A third of a unit raised the cutoff at ss_cold by 3.3 % and put the
centre of the three corners 0.5 % above the window's. Scaled to the
crossing of ff, 1.98 V, 0 C with low passives (the highest case with a
quarter unit), it would have left that crossing about 0.8 % under
6900 Hz. A quarter of a unit raised the cutoff at ss_cold by 2.6 %. Over
the three corners and the four crossings the cutoff then spans 5209 to
6800 Hz, 2.1 % inside the lower limit and 1.5 % inside the upper, and its
geometric centre lies 0.3 % above the window's.

Every row at the three corners comes from the sign-off run of this
revision, and the datasheet lists them.
