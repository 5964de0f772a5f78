===================================
Output stage noise at small signals
===================================

1. Design
=========

The output stage mirrors y_A into out, where y_B is sunk, through a
self-cascoded pfet_01v8_lvt mirror. Two equal bleed currents are sunk at the
mirror input pg and at out, so that the mirror pole stays well above the
band at the detector floor. Each bleed sink carries 20 nA at 27 C (PTAT)
and is an nfet_01v8 of W/L = 0.5/200 um in strong inversion. The mirror has
two units of 40/8 um under two units of 50/0.5 um on each side (640 um2 for
the lower device).

The devices of the output stage are listed below. Currents are at 27 C.

.. list-table:: Devices of faglog_output
   :header-rows: 1

   * - Device
     - Type
     - W/L (um) x units
     - Current at the floor
     - Role
   * - PD, PO
     - pfet_01v8_lvt
     - 40/8 x 2
     - y_A + 20 nA
     - Mirror, matched pair, 3.4 % at 3 sigma at 1 uA and 0 C
   * - QD, QO
     - pfet_01v8_lvt
     - 50/0.5 x 2
     - y_A + 20 nA
     - Self-cascodes that hold the drains of PD and PO at one voltage
   * - CA, CB
     - nfet_01v8
     - 20/1 x 4
     - y_A, y_B
     - Expander cascodes on vcas
   * - BRT, BRB
     - nfet_01v8
     - 2/8 x 1
     - 20 nA
     - One unit of the vcas stack of the tuning cell
   * - RPD, RPO
     - pfet_01v8
     - 2/8 x 1
     - 20 nA
     - Turn the copy around into the sink diode
   * - RN0 to RN9
     - nfet_01v8
     - 0.5/20, ten in series
     - 20 nA
     - Sink diode
   * - BI0 to BI9
     - nfet_01v8
     - 0.5/20, ten in series
     - 20 nA
     - Bleed sink at pg
   * - BO0 to BO9
     - nfet_01v8
     - 0.5/20, ten in series
     - 20 nA
     - Bleed sink at out

The kit's nfet_01v8 models end at L = 20 um, so each 200 um sink is drawn
as ten units in series. The sink diode's gate noise and the noise of the
reference chain reach both sinks equally and cancel at out as far as the
mirror follows, so only the sinks' own drain noise counts. The stage needs
no port beyond vcas.

Each figure of this note names the ``signoff sim`` run folder under
``build/signoff`` that made it. Those benches simulate the extracted core
with the other cells as schematics. Device contributions come from
``model/noise.py`` on the schematic netlists, and the mirror pole from a
scratch .ac deck of the tuning cell and the output stage alone, with 20 nA
constant sinks at outa and outb, an ac current on outa, out held at vdd/2
and the -3 dB point of the out current read at 200 points a decade. That
deck gives 50.2, 48.8 and 50.3 kHz for the former stage at tt, ss_cold and
ff_hot, against 58, 55 and 63 kHz in the note on the output mirror with
unequal drain voltages, whose deck was not kept.

2. Where the noise was
======================

At the floor bias of 25.70 nA at ff_hot, ``model/noise.py`` gave the output
stage 29.74 pA rms of the channel's 57.28 pA rms. The four bleed devices
made 24.9 pA of it (17.2 pA flicker), because the 2/8 um stacks ran in weak
inversion at about 91 nA. The mirror made 16.3 pA, because it carried the
bleed current on top of the bias. A weak-inversion device makes shot noise
that grows with its current and does not fall with area, so the mirror's
part cannot fall below the noise of y_A itself (8.1 pA at ff_hot with no
bleed). With no bleed at all the mirror pole falls to 12 to 14 kHz at 20 nA.

3. Attempts
===========

The attempts are compared below at ff_hot, with the pole at 20 nA at tt,
ss_cold and ff_hot.

.. list-table:: Attempts at ff_hot
   :header-rows: 1

   * - Attempt
     - Output stage noise (pA rms)
     - Pole (kHz)
     - snr5n (dB)
     - snr10n (dB)
     - Feedthrough (%)
   * - Before
     - 29.74
     - 50.2, 48.8, 50.3
     - 35.90
     - 41.9
     - 0.88
   * - 1. Sinks in strong inversion at 80 nA
     - 19.28
     - 60.0, 55.3, 62.2
     - 36.61
     - 42.63
     - not run
   * - 2. Sinks in strong inversion at 20 nA
     - 11.90
     - 25.2, 24.8, 24.9
     - 36.93
     - 42.95
     - 1.05
   * - 3. As 2, mirror of half the area (kept)
     - 11.81
     - 47.9, 46.7, 47.2
     - 36.98
     - 43.00
     - 0.59
   * - 4. Mirror of pfet_01v8
     - not run
     - 27 (ss_cold, no bleed)
     - not run
     - not run
     - not run

The snr and feedthrough figures come from the runs ``base_snr5n_ff``,
``a1_snr5n_ff``, ``a1_snr10n_ff``, ``a2_snr5n_ff``, ``a2_snr10n_ff``,
``a2_feed_ff``, ``a3_snr5n_ff``, ``a3_snr10n_ff`` and ``a3_feed_ff``, the
feedthrough with no mismatch. The snr10n figure before the change is the
channel's recorded one.

3.1 Sinks in strong inversion at 80 nA
--------------------------------------

Design. The two weak-inversion stacks were replaced by 0.5/200 um sinks in
strong inversion, four in parallel at each node, with the sink diode fed
from one unit of the vcas stack through a pfet turnaround.

Figure. The sinks fell from 24.9 to 10.5 pA and their flicker from 17.2 to
2.7 pA, but the output stage still made 19.28 pA, and snr5n read 36.61 dB.

Cause. The mirror still carried 91 nA of bleed on top of the bias and made
16.1 pA of shot noise.

Fix. Less bleed current through the mirror.

3.2 Sinks in strong inversion at 20 nA
--------------------------------------

Design. One 0.5/200 um sink at each node, 20 nA at 27 C.

Figure. The output stage fell to 11.90 pA (mirror 10.6 pA, sinks 5.2 pA, the
reference chain 1.3 pA), but the mirror pole fell to 25 kHz. The cutoff row
did not move (ss_cold 5110.1 Hz at 4 uA, run ``a2_ac_ss``), and at the floor
the cutoff fell by 28 Hz at ss_cold and by 32 Hz at ff_hot, with 0.06 dB
less peaking (``a2_ac_ss``, ``a2_ac_ff``). The feedthrough with no mismatch
rose from 0.88 % to 1.05 % at ff_hot (``a2_feed_ff``), because the bias step
now met a mirror pole of 65 kHz at 100 nA instead of 94 kHz, and out dipped
10 nA below its rest against 9 nA before. The 20-sample row read 8.36 %
(``a2_feed20_ff``).

Cause. The pole is the mirror's transconductance over the capacitance of
2,560 um2 of lvt gate. With 20 nA of bleed instead of 80 nA, the mirror
carries 42 nA instead of 102 nA at the floor at tt, and its
transconductance falls with it.

Fix. Half the gate area, at the price of the mirror's matching.

3.3 Half the mirror area (kept)
-------------------------------

Design. As in 3.2, with two units of 40/8 um and 50/0.5 um on each side of
the mirror instead of four.

Figure. The output stage makes 11.81 pA at ff_hot (mirror 10.6 pA, sinks
5.2 pA, the reference chain 0.7 pA, the cascodes 0.2 pA) and the pole is
47 kHz at 20 nA and 120 kHz at 100 nA, against 50 and 94 kHz before. The
feedthrough with no mismatch fell to 0.59 % (``a3_feed_ff``), and the
20-sample row reads 8.45 % at ff_hot (``a3_feed20_ff``) against 8.3 %
before.

The mirror's pair sigma grows to 0.61 mV, which is 3.4 % at 3 sigma at
1 uA and 0 C against 2.4 %. In the feedthrough the output mirror made 6 %
of the variance (section 3 of the feedthrough contributions), so its share
doubles and sigma(F) grows by about 3 %, as the 20-sample figure shows.

The output balance row of the drawn output stage (out with both inputs at
1 uA, at most 4 % as the mean plus 3 sigma of the magnitude) has no bench
yet. A scratch operating point of the tuning cell and the output stage
alone, with 1 uA constant sinks and the kit's mismatch over 20 fixed seeds,
gives 2.89, 3.05 and 2.77 % at tt, ss_cold and ff_hot, against 2.78, 2.63
and 3.27 % before (schematic).

3.4 Mirror of pfet_01v8
-----------------------

Design. pfet_01v8 has an A_VT of 5.856 mV um against 10.89 for
pfet_01v8_lvt, so a mirror of 20/10 um x 2 matches the former 1,280 um2
with 400 um2 and could keep the pole with no bleed.

Failure. At ss_cold the gate node pg sat at 0.68 V at 20 nA and at 0.39 V
at 3 uA (scratch operating point), against 1.17 V and 0.93 V with lvt. The
cascode CA then left no drain voltage and pulled the expander drain outa
from 0.53 V down to 0.39 V at 3 uA. The pole was 27 kHz with no bleed.

Cause. pfet_01v8 needs about 0.45 V more gate drive than pfet_01v8_lvt
at ss_cold, and vcas cannot move without the core.

Fix. None. The mirror stays pfet_01v8_lvt.

4. Result
=========

The figures of the kept design are listed below with those before the
change. The noise rows of the model are on the schematic core and the
rest on the extracted core.

.. list-table:: Output stage figures
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - Now
     - Run
   * - snr5n (dB)
     - tt, ss_cold, ff_hot
     - 37.2, 38.4, 35.9
     - 38.41, 39.76, 36.98
     - a3_snr5n_tt, a3_snr5n_ss_cold, a3_snr5n_ff
   * - snr10n (dB)
     - tt, ss_cold, ff_hot
     - 43.2, 44.4, 41.9
     - 44.43, 45.78, 43.00
     - a3_snr10n_tt, a3_snr10n_ss_cold, a3_snr10n_ff
   * - Output stage noise, model (pA rms)
     - tt, ss_cold, ff_hot
     - 26.46, 23.99, 29.74
     - 10.07, 8.82, 11.81
     - model/noise.py
   * - Cutoff fc_hz (Hz)
     - ss_cold
     - 5110.1
     - 5110.0
     - base_ac_ss, a3_ac_ss_cold
   * - Cutoff at the floor (Hz)
     - ss_cold, ff_hot
     - 5330.4, 6581.5
     - 5326.6, 6577.6
     - base_ac_ss, base_ac_ff, a3_ac_ss_cold, a3_ac_ff_hot
   * - Peaking peaking_db (dB)
     - ss_cold, ff_hot
     - 1.2479, 2.0279
     - 1.2481, 2.0281
     - same runs
   * - Feedthrough, no mismatch (%)
     - ff_hot
     - 0.88
     - 0.59
     - base_feed_ff, a3_feed_ff
   * - Feedthrough, 20 samples, mean + 3 sigma (%)
     - ff_hot
     - 8.3
     - 8.45
     - a3_feed20_ff
   * - Feedthrough, no mismatch (%)
     - tt, ss_cold
     - not run
     - 0.39, 0.19
     - a3_feed_tt, a3_feed_ss_cold
   * - out at rest, offset_rest_na (nA)
     - ff_hot
     - 6.49
     - 1.10
     - base_feed_ff, a3_feed_ff
   * - Gain spread, gain_spread_db (dB)
     - ff_hot
     - 0.389
     - 0.389
     - base_gain_ff, a3_gain_ff_hot
   * - THD at 2 uA, thd_db (dB)
     - ss_cold
     - -58.12
     - -58.24
     - base_thd_ss, a3_thd_ss
   * - Idle current (uA)
     - tt
     - 1.79
     - 1.70
     - base_idle_tt, a3_idle_tt

At the floor with a 5 nA tone, out rests at 0.22 nA at tt, 0.12 nA at
ss_cold and 0.73 nA at ff_hot (mean of the snr5n transients over the last
2 ms), against about 4 nA at tt before. The long sinks hardly change their
current with the 0.36 to 0.84 V between the drain voltages of pg and out.

The error-and-noise model bench at tt (run ``a3_model_tt``) gives the
output stage 10.28 pA at 10 nA, and its rows hold: model_agreement 0.12 dB,
model_agreement_2u 0.14 dB and model_feedthrough 7.77 %.

At ss_cold with a 3 uA bias the smaller mirror needs 45 mV more gate drive,
so pg sits at 0.93 V against 0.97 V, and the cascode CA keeps 0.40 V
of drain voltage above outa (scratch operating point). The THD at 2 uA is
unchanged.

5. What is left
===============

snr_5n is still missed at every corner. The noise at ff_hot is now 51.7 pA
rms (run ``a3_snr5n_ff``), of which the core makes about 47.7 pA on the
schematic. For 40 dB with the 3.65 nA rms signal the total must fall to
36.5 pA, so the core must come down to about 33 pA at ff_hot. What is left
in the output stage is the shot noise of the mirror, 10.6 pA at ff_hot, of
which about 8 pA is the floor of y_A itself and the rest the 23 nA of
bleed.
A smaller bleed needs a smaller mirror for the same pole, and the mirror's
matching is held by the feedthrough row and by the output balance row of
the drawn output stage, so half the area is where this design stops.
