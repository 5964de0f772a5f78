=====================================
Detector floor and law at small tones
=====================================

1. Design
=========

The floor comparator of the peak detector compares one pb unit (MPF, 20 nA
at 27 C, PTAT with itune) against a copy of the detector current taken on
the hold gate (MHF). While the copy is the smaller, cmpf rises and the diode
MFF charges the hold capacitor. The floor is the pb unit times the ratio of
the output copy MHO (four 8/8 units) to MHF. MHF now has twelve units, so
the floor is a third of a pb unit. The ratio is set by unit counts because a
narrower pfet does not scale in weak inversion (section 3.1).

The input follower XSF (nfet_05v0_nvt) is 10/2 in place of 10/0.9. At
0.9 um the native device loses threshold to roll-off, and the longer
channel raises its gate-source voltage at the 60 nA follower bias. The pin
rises by the same amount. The operating points are listed below (scratch
operating points of the pm_input testbench deck, extracted core, the 10/0.9
column with only the follower changed back).

.. list-table:: Follower and pin operating points
   :header-rows: 1

   * - Corner and constant bias
     - Follower V_GS, 10/0.9 (mV)
     - Follower V_GS, 10/2 (mV)
     - Pin to lref, 10/2 (mV)
     - vdd to pin, 10/2 (mV)
   * - ff_hot, 3 nA
     - -40
     - 72
     - 292
     - 1410
   * - ff_hot, 20 nA
     - -29
     - 86
     - 366
     - 1327
   * - ss_cold, 20 nA
     - 184
     - 261
     - 696
     - 524
   * - ss_cold, 4 uA
     - 216
     - 294
     - 908
     - 310

With the short follower the headroom at ff_hot and 3 nA would be 188 mV. At
ss_cold and 4 uA the pfet copy of the bias mirror keeps 310 mV against its
saturation voltage of about 190 mV. The higher pin also turns the pin clamp
further off. The clamp gate is vrr, so with the short follower the clamp
leaked more as the bias fell and took part of the signal current (section
3.2).

The floors and the bias that a 5 nA tone settles to are listed below
(extracted core with the other cells as schematics, ``signoff sim`` of the
startup and snr5n testbenches, run folders a2-startup-* and a2-snr5n-*
under build/signoff).

.. list-table:: Floor and settled bias of a 5 nA tone
   :header-rows: 1

   * - Corner
     - Floor before (nA)
     - Floor now (nA)
     - Bias of a 5 nA tone (nA)
   * - tt
     - 21.65
     - 7.30
     - 7.30
   * - ss_cold
     - 18.91
     - 6.36
     - 6.36
   * - ff_hot
     - 25.70
     - 8.76
     - 8.76

The lowest floor is 6.36 nA at ss_cold, so the input loop and gain
testbenches now sweep the constant bias from 3 nA.

2. Origin of I_0
================

The law I_b = max(I_floor, k A + I_0) was traced on the detector and bias
mirror alone. The copies were driven as (I_b +- A/2 sin wt)/4, with I_b the
env current itself, so that the common mode follows the settled bias as it
does in the channel. The clamp inputs carried no current. For the first
table the floor unit was replaced by a 1 nA source, so that the law could
be read below the floor. The bias was averaged from 10 to 12 ms, as in the
snr testbenches (scratch runs with the floor and follower of the previous
revision).

.. list-table:: Detector alone at tt, floor removed
   :header-rows: 1

   * - A (nA)
     - I_b, DC copies (nA)
     - I_b, 1 kHz tone (nA)
   * - 5
     - 5.31
     - 4.87
   * - 10
     - 10.59
     - 12.26
   * - 20
     - 20.98
     - 25.01

With DC copies the offset is below 1 nA, and k is 1.05. With a tone that
starts from a low bias the detector overshoots on its first peaks, to
39.9 nA for the 20 nA tone at 0.45 ms, and then falls at the release rate.
In a run to 80 ms the same tone read 27.1 nA at 10 to 12 ms and 20.3 nA
from 20 ms on. The two readings at 10 to 12 ms differ with the time step
(2 us and 5 us), because the overshoot depends on how fast the comparator
outputs swing back. The I_0 of the model fit is therefore mostly attack
overshoot that has not been released within the 12 ms window, together
with the fall of k at the top of the range (974 nA for a 1 uA tone). It is
not an offset of the comparators.

At ff_hot, with the floor present, the detector alone reads 1.4, 2.6 and
3.7 nA above A for tones of 20, 50 and 200 nA, the same at 12 ms and at
60 ms, because these tones start from the floor and barely overshoot. A
line through 50 nA to 4 uA gives k = 0.99 there, against 1.067 in the
model, whose copies carry the copy ratio measured in the filter deck.

The overshoot of the first attack grows as the floor falls. In the attack
testbench at ss_cold the 50 nA tone, which starts from the floor, reads
70.1 nA at 1.9 ms with the present floor against 66.0 nA with the floor at
half a pb unit (runs a2-attack-ss and a1-attack-ss). A 5 nA tone stays
below the floor at every corner, so its bias is the floor, and the
comparators were left as they are. The fit of the model on this revision is
listed below (``signoff sim`` of the model bench from a copy of the
configuration that runs it with one worker in place of three, run folders
a2-model-CORNER).

.. list-table:: Detector law fitted by the model
   :header-rows: 1

   * - Corner
     - k before
     - k now
     - I_0 before (nA)
     - I_0 now (nA)
   * - tt
     - 0.993
     - 0.985
     - 4.0
     - 3.70
   * - ss_cold
     - 0.918
     - 0.912
     - 2.0
     - 1.79
   * - ff_hot
     - 1.067
     - 1.058
     - 6.5
     - 6.06

k fell by about 1 % at every corner, which fits the higher pin: the
compressor now has more drain voltage than its copy CP, so the copy ratio is
a little smaller. I_0 fell by less than 0.5 nA. The model's bias for a
10 nA tone is k A + I_0 (13.5, 10.9 and 16.6 nA), above the 10.7, 9.5 and
11.9 nA that the transistor channel settles to in 12 ms, so the model reads
the SNR at 10 nA 0.7, 0.3 and 1.1 dB low at tt, ss_cold and ff_hot.

3. Attempts
===========

3.1 Floor from a narrow pfet
----------------------------

The first idea was to leave MHF at four units and cut MPF from 2/8 to
0.42/20, a twelfth of the unit's W/L. In a scratch run of the detector alone
at tt the floor fell only from 21.4 nA to 10.6 nA, because the narrow pfet
has a lower threshold in weak inversion. A floor built from a device of
another width would also track the pb unit poorly over the corners, so the
floor is set by unit counts on the nfet side.

3.2 Floor at half a pb unit
---------------------------

MHF went to eight units, first with the 10/0.9 follower and then with the
10/2 follower. The figures are listed below (extracted core, ``signoff
sim``, run folders under build/signoff).

.. list-table:: Floor at half a pb unit
   :header-rows: 1

   * - Figure
     - Corner
     - Follower 10/0.9
     - Follower 10/2
     - Run folders
   * - snr5n settled bias (nA)
     - ff_hot
     - 13.01
     - 13.01
     - a1x-snr5n-ff, a1-snr5n-ff
   * - snr5n signal (nA rms)
     - ff_hot
     - 3.564
     - 3.687
     - as above
   * - snr5n noise (pA rms)
     - ff_hot
     - 42.9
     - 42.5
     - as above
   * - snr5n SNR (dB)
     - ff_hot
     - 38.39
     - 38.76
     - as above
   * - floor (nA)
     - ss_cold
     -
     - 9.51
     - a1-startup-ss
   * - headroom_mv from 4 nA (mV)
     - ff_hot
     -
     - 300.7
     - a1-pmin-ff
   * - pm_min_deg (deg)
     - ff_hot, ss_cold
     -
     - 62.3, 64.5
     - a1-pmin-ff, a1-pmin-ss
   * - gain_spread_db from 4 nA (dB)
     - ff_hot
     -
     - 0.333
     - a1-gain-ff
   * - fc_hz, worst and at the floor (Hz)
     - ss_cold
     -
     - 5133, 5294
     - a1-ac-ss

Before the change the same testbenches read 35.90 dB at a bias of
25.70 nA at ff_hot (signal 3.649 nA, noise 58.5 pA, run base-snr5n-ff), a
headroom of 214.9 mV from 8 nA (base-pmin-ff) and a gain spread of 0.389 dB
from 8 nA, with the gain at 8 nA 0.39 dB below the gain at 20 nA
(base-gain-ff).

With the short follower the lower floor lost 3.4 % of the signal at ff_hot,
because the pin fell about 40 mV per factor e of bias and the clamp leakage
grew with it. The 10/2 follower removed that loss. At ff_hot the gain at
4 nA is now 0.28 dB against 0.34 dB at 20 nA.

3.3 Floor at a third of a pb unit
---------------------------------

MHF went to twelve units, with the 10/2 follower. The bias of the 5 nA tone
at ff_hot fell from 13.01 nA to 8.76 nA and the SNR rose from 38.76 dB to
39.73 dB (noise 37.9 pA, run a2-snr5n-ff). The noise fell less than the
core's share. From the two runs, about 33 pA comes from the output stage and
the rest of the channel and does not follow the bias. The cutoff at the
floor at ss_cold fell from 5294 Hz to 5158 Hz, still above the 5133 Hz at
4 uA that sets the row (run a2-ac-ss_cold). This is the design of this
revision. Its figures are in section 4.

3.4 Floor at a quarter of a pb unit
-----------------------------------

MHF went to sixteen units. The floor at ss_cold fell to 4.78 nA and the
start-up settled in 1.39 ms (run a3-startup-ss). At ff_hot the 5 nA tone
settled at 6.62 nA and read 40.18 dB (run a3-snr5n-ff), but the cutoff at
the floor at ss_cold fell to 4989 Hz, below the 5100 Hz of the cutoff row
(run a3-ac-ss). At the floor the input loop's crossover comes down to the
channel's band, because the compressor's transconductance falls with the
bias while the log line keeps its 4 pF and the compensation capacitor its
10 pF, and the response loses its top. A smaller compensation capacitor
would raise the crossover at the floor but lower the phase margin near
40 nA (section 4 of the design note Input headroom and loop gain at ff and
70 C). The floor stays at a third of a pb unit.

4. Results
==========

The figures of this revision are listed below (extracted core with the
other cells as schematics, ``signoff sim`` of each testbench, run folders
under build/signoff named a2- followed by the testbench and corner). The
previous figures are those of the datasheet and of the design note Input
headroom and loop gain at ff and 70 C.

.. list-table:: Rows with the lower floor
   :header-rows: 1

   * - Row (testbench)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Before (tt, ss_cold, ff_hot)
   * - snr_5n (snr5n), dB
     - >= 40, stretch
     - 40.76
     - 41.82
     - 39.73
     - 37.2, 38.4, 35.9
   * - snr_10n (snr10n), dB
     - >= 40
     - 45.91
     - 46.99
     - 45.02
     - 43.2, 44.4, 41.9
   * - Settled bias of the 10 nA tone, nA
     -
     - 10.67
     - 9.49
     - 11.93
     - 21.65, 18.91, 25.70
   * - headroom (pm_input), mV
     - >= 200
     - 491.4
     - 631.5
     - 291.8
     - 466, 620, 252 from 20 nA
   * - input_loop_pm (pm_input), deg
     - >= 45
     - 63.3
     - 64.5
     - 62.3
     - 62.4, 63.8, 61.4
   * - gain_spread (gain), dB
     - <= 0.5
     - 0.164
     - 0.103
     - 0.333
     - 0.19, 0.06, 0.26 from 20 nA
   * - attack (attack), t90 ms
     - <= 1
     - 0.245
     - 0.362
     - 0.209
     - 0.24, 0.36, 0.21
   * - overshoot (attack), %
     - <= 20
     - 1.20
     - 5.65
     - 1.37
     - 1.4, 6.3, 1.6
   * - startup (startup), ms
     - <= 2
     - 0.71
     - 1.17
     - 0.36
     - 0.46, 0.75, 0.28
   * - cutoff (ac), Hz
     - 5100 to 6900
     - 5850
     - 5133
     - 6647
     - 5823, 5110, 6582
   * - thd_2u (thd), dB
     - <= -32
     -
     - -57.87
     -
     - -58.1
   * - detector_loop_pm (pm_detector), deg
     - >= 45
     - 84.8
     - 83.9
     - 85.6
     - 84.0, 83.2, 85.0
   * - ref_loop_pm (pm_ref), deg
     - >= 45
     - 55.1
     - 55.6
     - 55.5
     - 55.1, 55.6, 55.5
   * - snr_2u (snr2u), dB
     - >= 40
     -
     - 55.73
     - 54.54
     - 55.7, 54.5
   * - channel (channel), dB
     - -1 to 1
     -
     -
     - 0.196
     - 0.18
   * - feedthrough (feedthrough), 3 sigma of 20 samples, %
     - <= 10
     -
     -
     - 8.37
     - 8.3
   * - feedthrough_nominal (feedthrough), %
     - <= 2
     -
     -
     - 0.886
     - 0.88
   * - idle_current (idle), uA
     - <= 4
     - 1.68
     -
     -
     - 1.79
   * - model_agreement (model), dB
     - <= 1.5
     - 0.71
     - 0.25
     - 1.12
     -
   * - span (model), lowest SNR 10 nA to 2 uA, dB
     - >= 40
     - 45.2
     - 46.7
     - 43.9
     - 43.1, 44.3, 41.8

The lowest floor is now below the 20 nA at which the reference-node loop
was judged, so its testbench also runs at 3 nA, where the margin is 72.4,
69.2 and 76.6 deg at tt, ss_cold and ff_hot. The lowest margin stays at
20 nA.

Over 20 mismatch samples at ss_cold the cutoff moved with a sigma of
130 Hz at every bias (run a2-ac-ss-mc). In three samples the floor, not
4 uA, gave the lowest cutoff, by at most 26 Hz, so the lower floor adds
little to the spread that the filter already has.

The snr_5n row is met at tt and ss_cold and missed by 0.27 dB at ff_hot,
where 37.9 pA of output noise stands against the 35.4 pA that the row
allows. Most of it no longer comes from the core.
