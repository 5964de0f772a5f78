=====================================================
faglog: dynamically biased log-domain channel filter
=====================================================

1. Description
==============

faglog is a third-order Butterworth low-pass channel of 6 kHz for
hearing-aid and wearable audio chips on SKY130. It is built as two matched
halves of a log-domain ladder of saturated source-driven translinear cells
in weak-inversion nfet_01v8 with cap_mim_m3_1 capacitors. A current-mode
peak detector sets a common bias I_b that is added to the input of both
halves, and the output stage takes the difference of the halves, so I_b
cancels at the output. The channel stays linear and time-invariant while
its internal currents follow the signal envelope, so the noise floor falls
with the signal and the SNR holds at 40 dB or more over a 46 dB span of
input amplitudes at a quiescent current of about 1.8 uA.

The input and output are currents. The channel takes a differential input
current of up to 4 uA peak, gives the filtered difference at ``out``, and
gives a copy of the bias at ``env`` as a measure of the channel level. A
constant-bias mode (``dyn`` low) holds I_b at the current fed into
``ibias``.

2. Block diagram
================

The signal path runs along the middle row and the bias path around it.

::

              itune --> [tune] --> bias lines pb, nc, vrr, vcas; gate of the reference sink

   inp --> [input A] ==> [core half A] ==+
                                         +==> [output] --> out = y_A - y_B
   inn --> [input B] ==> [core half B] ==+
              |  ^             ^
   copies     |  | I_b         | I_b
   and clamps v  |             |
           [detector] --> [biasmirror] --> env (copy of I_b)
                            ^   ^
                      dyn --+   +-- ibias (used when dyn = 0)

The blocks are listed below.

.. list-table:: Blocks
   :header-rows: 1

   * - Cell
     - Function
   * - faglog_core
     - Both ladder halves: compressor, SD coupling pairs, node diodes,
       expander, coefficient sinks and tuning sources, and 20, 40 and 20
       MIM units of 28.35 um for C1, C2 and C3 of each half. Drawn and
       extracted.
   * - faglog_input
     - One per half. A native source follower (10/2 um) forces the pin current into
       the compressor, with a 10 pF compensation capacitor. It copies the
       compressor current to the detector and clamps the pin when the
       half's demand goes negative.
   * - faglog_detector
     - Full-wave current-mode peak detector with fast attack, slow release
       and a floor clamp on its hold node at a third of a pb unit, and a
       power-on reset that holds its comparators until the tuning cell's
       ready line rises.
   * - faglog_biasmirror
     - Selects the detector or ibias, filters the ripple and copies I_b
       into both pins and to env.
   * - faglog_output
     - Self-cascoded pfet_01v8_lvt mirror that sources y_A into out, where
       y_B is sunk, with 20 nA bleeds in strong inversion at its input and
       output.
   * - faglog_tune
     - Derives every internal bias from itune, and holds lref at vss and
       the input clamps off until the core's node sources conduct, which it
       signals to the detector on rdy.

3. Pins
=======

The pins of the channel are listed below.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Kind
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     -
   * - inp, inn
     - current in
     - 0.5 to 1.25 V, rising above 1.25 V at ss_cold near 4 uA of bias
     - plus and minus half of the differential input A, from the source of
       section 8.2
   * - out
     - current out
     - held at vdd/2 by the next stage
     - y_A - y_B, unity gain in the passband
   * - env
     - current out
     - held at vdd/2 by the next stage
     - copy of I_b
   * - itune
     - current in
     - sunk by the channel
     - 100 nA at 27 C, proportional to absolute temperature
   * - ibias
     - current in
     - sunk by the channel
     - constant bias when dyn = 0
   * - dyn
     - logic in
     - 0 or vdd
     - 1: the detector sets I_b; 0: ibias sets I_b

4. Electrical characteristics
=============================

4.1 Rows of the specification
-----------------------------

The rows below are judged by the sign-off run of ``signoff/faglog.toml``
in ``bash .ci/run`` on a clean clone of revision 66e2484, whose circuits,
benches and model this revision keeps (both configurations end in SIGNOFF
PASS). Every
bench simulates the Magic extraction of the core (capacitance only) with
the other five cells as schematics, at tt (1.8 V, 27 C), ss_cold (1.62 V,
0 C, resistors and capacitors high) and ff_hot (1.98 V, 70 C, low). The
model rows come from the error-and-noise model built on block simulations
of the same netlists. The sign-off tool's own table says "on the schematic"
for every row of this configuration, because the configuration is of kind
models. The netlist column gives the netlist as it is.

.. list-table:: Rows of the specification and own rows
   :header-rows: 1
   :widths: 18 34 10 8 8 8 14

   * - Row
     - Condition
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlist
   * - Channel gain (dB)
     - 200 nA peak at 1 kHz, detector closed
     - -1 to 1
     - -0.03
     - 0.08
     - 0.20
     - extracted core
   * - Cutoff (Hz)
     - -3 dB point furthest from 6 kHz of the floor and constant 100 nA, 300 nA, 1 uA, 2 uA and 4 uA
     - 5100 to 6900
     - 6104
     - 5209
     - 6732
     - extracted core
   * - SNR at 10 nA (dB)
     - 1 kHz tone, noise 100 Hz to 6 kHz by .noise with ibias set to the settled bias (estimate, section 4.2)
     - >= 40
     - 48.7
     - 49.9
     - 47.6
     - extracted core
   * - SNR at 2 uA (dB)
     - as above
     - >= 40
     - 55.0
     - 55.8
     - 54.6
     - extracted core
   * - THD at 2 uA (dB)
     - 1 kHz, detector closed
     - <= -32
     - -62.5
     - -58.4
     - -64.8
     - extracted core
   * - THD at 2 uA, band edge (dB)
     - 5.5 kHz, detector closed (own row)
     - <= -32
     - -63.5
     - -60.8
     - -58.1
     - extracted core
   * - Bias feedthrough (%)
     - 100 nA to 1 uA step, no input, peak of out in % of 1 uA, mean + 3 sigma of 20 samples
     - <= 10
     - 7.5
     - 7.2
     - 7.9
     - extracted core
   * - Feedthrough with no mismatch (%)
     - as above, nominal devices (own row)
     - <= 2
     - 0.40
     - 0.19
     - 0.59
     - extracted core
   * - Gain spread (dB)
     - 1 kHz gain at constant 3 nA to 4 uA, largest less smallest (own row)
     - <= 0.5
     - 0.18
     - 0.12
     - 0.34
     - extracted core
   * - Attack t90 (ms)
     - 1:4 steps 50 to 200 nA and 500 nA to 2 uA, the slower
     - <= 1
     - 0.24
     - 0.36
     - 0.21
     - extracted core
   * - Attack overshoot (%)
     - both 1:4 steps and quiet to 2 uA (own row)
     - <= 20
     - 1.2
     - 5.6
     - 1.4
     - extracted core
   * - Start-up (ms)
     - 10 us, 100 us and 1 ms ramps, bias within 10 % of its floor
     - <= 2
     - 0.72
     - 1.18
     - 0.37
     - extracted core
   * - Peak supply current at power-up (uA)
     - same ramps, whole transient (own row)
     - <= 10
     - 2.94
     - 2.27
     - 4.11
     - extracted core
   * - Quiescent current (uA)
     - no input, itune included
     - <= 4 at tt
     - 1.61
     - 1.44 (1)
     - 1.84 (1)
     - extracted core
   * - Input loop phase margin (deg)
     - 3 nA to 4 uA, 32 biases, crossover and in band
     - >= 45
     - 63.3
     - 64.5
     - 62.3
     - extracted core
   * - Detector loop phase margin (deg)
     - DC inputs of +-50 nA and +-2 uA
     - >= 45
     - 84.8
     - 84.0
     - 85.7
     - extracted core
   * - Reference loop phase margin (deg)
     - 3 nA, 20 nA and 4 uA (own row)
     - >= 45
     - 55.3
     - 55.8
     - 55.6
     - extracted core
   * - Pin headroom (mV)
     - compressor drain to source, 3 nA to 4 uA (own row)
     - >= 200
     - 491
     - 631
     - 291
     - extracted core
   * - Lowest SNR, 10 nA to 2 uA (dB)
     - dynamic bias, 20 amplitudes a decade
     - >= 40
     - 48.7
     - 50.2
     - 47.5
     - model
   * - Model against transistors at 10 nA (dB)
     - absolute difference of SNR
     - <= 1.5
     - 0.05
     - 0.25
     - 0.15
     - model, extracted core
   * - Model against transistors at 2 uA (dB)
     - absolute difference of SNR (own row)
     - <= 1.5
     - 0.10
     - 0.04
     - 0.15
     - model, extracted core
   * - Predicted feedthrough (%)
     - systematic + 3 sigma of the matched groups (own row)
     - <= 10
     - 7.8
     - 8.3
     - 7.4
     - model
   * - THD at 2 uA, stretch (dB)
     - 1 kHz
     - <= -40
     - -62.5
     - -58.4
     - -64.8
     - extracted core
   * - SNR at 5 nA, stretch (dB)
     - snr method
     - >= 40
     - 44.5
     - 45.9
     - 43.1
     - extracted core

(1) The quiescent current is judged at tt alone. The other two corners come
from ``signoff sim signoff/faglog.toml idle --corner ss_cold,ff_hot`` of
the same circuit.

The gain testbench sets ibias from a current source with 1 GOhm from vdd
beside it, whose current adds to the set current, so the lowest point of
the gain spread runs above 3 nA. With exactly 3 nA delivered at ibias the
gain spread fails at ff_hot: 0.51 dB, with the gain at 3 nA 0.14 dB below
unity. It holds at tt and ss_cold, 0.18 and 0.23 dB (``signoff sim`` of the
gain bench on a scratch copy of this revision without that resistor,
extracted core). No requirement of the specification sets this row.

The drawn core's own configuration (``signoff/faglog_core.toml``) runs the
feedthrough testbench once more and passes DRC, LVS and extraction
(core_feedthrough 7.5 %, 7.2 % and 7.9 %, area 591,548 um2). The three
planted faults are each caught in the same sign-off runs: the input cell
without its compensation capacitor by input_loop_pm (-8.4 to -18.1 deg), one
MIM unit of half B slipped to a dummy's contact by LVS, and one unit of the
node-1 coefficient sink of half A drawn at a quarter of its length by
model_feedthrough (36.6 to 39.1 %).

4.2 Other characteristics
-------------------------

The characteristics below carry no row. Each names its run.

.. list-table:: Other characteristics
   :header-rows: 1
   :widths: 22 30 12 12 12 12

   * - Characteristic
     - Condition
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - Peaking (dB)
     - largest of the six ac biases, above the 100 Hz level
     - 1.76
     - 1.27
     - 2.13
     - sign-off run, ac bench
   * - Cutoff at the floor (Hz)
     - dyn = 1, no input
     - 5935
     - 5210
     - 6482
     - sign-off run, ac bench
   * - Offset at rest, nominal (nA)
     - out with no input at a constant 100 nA
     - 0.50
     - 0.29
     - 1.10
     - sign-off run, feedthrough bench
   * - Offset at rest, 20 samples (nA)
     - mean and sigma
     - -0.25, 3.45
     - -0.54, 3.65
     - 0.44, 3.30
     - sign-off run, feedthrough bench
   * - Settled change of out, 20 samples (%)
     - 100 nA to 1 uA step, mean and sigma
     - -0.46, 2.74
     - -0.66, 2.95
     - -0.23, 2.56
     - sign-off run, feedthrough bench
   * - Settled change, model (%)
     - systematic part and sigma_F
     - 0.26, 2.52
     - 0.13, 2.74
     - 0.42, 2.33
     - sign-off run, model bench
   * - Span of SNR >= 40 dB (dB)
     - read down from 2 uA, at least
     - 56.0
     - 57.0
     - 54.0
     - sign-off run, model bench
   * - SNR at 10 nA, bias held for 2 uA (dB)
     - model; transistors in brackets
     - 8.9 (9.0)
     - 9.7
     - 8.4 (8.6)
     - sign-off run, model bench; make snr-sweep
   * - Attack t90, 500 nA to 2 uA (ms)
     - release bench, up step
     - 0.25
     - 0.35
     - 0.21
     - make characterization
   * - Release to within 10 % (ms)
     - 2 uA to 500 nA
     - 53.9
     - 64.9
     - 44.9
     - make characterization
   * - Release time constant (ms)
     - fit of ln env over the fall
     - 42.1
     - 50.4
     - 35.3
     - make characterization
   * - Cutoff at itune 25 nA, 100 nA, 150 nA (Hz)
     - floor bias
     - 1556, 5935, 8755
     - 1367, 5210, 7680
     - 1701, 6482, 9593
     - make characterization
   * - Supply rejection at the floor (nA/V)
     - out pin current per volt of vdd, 100 Hz, 1 kHz, largest to 100 kHz
     - 0.11, 0.31, 55.7
     - 0.18, 0.93, 52.3
     - 0.13, 0.34, 62.9
     - make characterization
   * - Supply rejection at 1 uA (nA/V)
     - as above, constant bias
     - 2.5, 4.3, 596
     - 3.3, 5.1, 533
     - 2.4, 4.2, 658
     - make characterization
   * - Quiescent current (uA)
     - no input, itune included
     - 1.61
     - 1.44
     - 1.84
     - signoff sim of the idle bench
   * - Supply rejection at 100 kHz, pb held to vdd (nA/V)
     - floor and 1 uA, one MIM unit from pb to vdd as a test capacitor
     - 12.4, 140
     - 17.6, 98
     - 11.9, 178
     - make characterization (supply_pb)
   * - Area (mm2)
     - drawn core, 827 x 715 um
     - 0.59
     -
     -
     - sign-off run, lvs

The model's sigma_F lies 7 to 9 % below the sigma of the 20 samples'
settled change at every corner, inside the scatter of a sigma taken from 20
samples (about 16 %). The row's own statistic, the peak magnitude of
the change with its transient, is a different figure: its mean + 3 sigma
is 7.5 %, 7.2 % and 7.9 %. The supply figures are the current into the out
pin alone. The next stage's 2 pF load follows vdd/2 and draws 63 nA/V more
at 10 kHz, which is the next stage's own current. The noise figures of the
snr method hold the channel at dyn = 0 with ibias set to the settled bias
read from env. The testbench's 1 GOhm from vdd to ibias adds its current to
that, so the noise is taken above the settled bias and the SNR estimates
read low. Without that resistor snr_10n reads 49.4 dB at tt and 48.3 dB at
ff_hot, 0.7 dB above the rows (``signoff sim`` of the snr10n bench at tt
and ff_hot on a scratch copy of this revision, extracted core). The model's
noise decks carry the same resistor, so its agreement at 10 nA (0.05 to
0.25 dB) is agreement with the rows' figures, which read low. Against the
figures without the resistor the model reads 0.65 dB low at tt and 0.87 dB
low at ff_hot, inside the specification's 1.5 dB. The supply rejection
above 10 kHz comes mostly through the tuning cell's pb line, which lags vdd
(design review, finding P7): with a test capacitor from pb to vdd the
current at 100 kHz falls to about a third at the floor and a quarter at
1 uA.

5. Typical curves
=================

The curves are drawn by ``doc/plot_curves.py`` (``make curves``) from the
run folders named under each, all on the Magic extraction of the core with
the other five cells as schematics. The model curves come from the model
bench. Each picture names its runs in its footer.

.. figure:: curve_response.png
   :width: 100 %

   Differential response at the floor and at constant biases of 100 nA to
   4 uA, at the three corners (ac bench, ``make curve-runs``, run folder
   build/signoff/curves-ac-model). The lower row shows the passband.

.. figure:: curve_snr.png
   :width: 90 %

   SNR against the tone's peak amplitude at tt and ff_hot: the model with
   dynamic bias and with the bias held at its 2 uA value (model bench,
   ``make curve-runs``, run folder build/signoff/curves-ac-model), and the
   transistor points of the snr
   method (``make snr-sweep``, run folder build/signoff/snr-sweep). Every
   transistor point is drawn, including those below 40 dB.

.. figure:: curve_attack.png
   :width: 90 %

   env after the tone steps from 500 nA to 2 uA at 15 ms and back at 30 ms,
   at the three corners (release bench, ``make characterization``, run
   folder build/signoff/characterization).

.. figure:: curve_spectrum.png
   :width: 90 %

   Spectrum of out for a 2 uA peak tone at 1 kHz with the detector closed,
   ten whole periods from 10 ms, no window, at tt (thd bench,
   ``make curve-runs``, run folder build/signoff/curves-thd).

.. figure:: curve_feedthrough.png
   :width: 90 %

   out after the bias steps from 100 nA to 1 uA, for the 20 mismatch
   samples and the nominal circuit at ff_hot, the worst corner of the row
   (feedthrough bench, ``make curve-runs``, run folders
   build/signoff/curves-feed and curves-feed0).

.. figure:: curve_tuning.png
   :width: 90 %

   Cutoff at the floor bias against itune from 25 nA to 150 nA (tuning
   bench, run folder build/signoff/characterization).

.. figure:: curve_supply.png
   :width: 90 %

   Current into the out pin per volt of vdd at the floor and at a constant
   1 uA bias (supply bench, run folder build/signoff/characterization). The
   next stage's 2 pF load current is left out.

6. Theory of operation
======================

6.1 Dynamic bias
----------------

Each half carries I_b + u and I_b - u, with u = A/2 for a differential
input of peak A. In a log-domain filter the largest signal that a half can
carry is set by its bias, and its output noise by the currents in its
translinear devices. With a constant bias, one I_b sets both, so a bias
large enough for 2 uA leaves a 10 nA tone at about 9 dB SNR (section 6.3).
The detector makes I_b follow the envelope instead::

    I_b = max(I_floor, k A + I_0)

With it, the devices carry little current and make little noise at small
inputs.
I_floor is about 7.2 nA at 27 C (PTAT, a third of the tuning cell's pb
unit), and k is close to 1, which is a
margin of 2 on the half's peak u. That margin is set by the ladder: the
first state peaks at 1.58 times its DC value near the cutoff, and the
integral of its impulse response is 1.85 times its DC value, so a smaller
margin cuts off the trough half for tones near 6 kHz.

6.2 Cancellation
----------------

The bias enters both halves equally and leaves through the output stage's
subtraction. When I_b moves, each half's output moves by its own gain times
the change, and the difference cancels only as far as the two gains agree.
The static bias feedthrough is therefore the difference of the halves'
gains, set by the matching of every coefficient sink, tuning source, pair,
mirror, compressor and expander, and of the output mirror and the bias
copies into the pins. Every such device is sized from its share of the
feedthrough and drawn as interleaved A and B units that share a centroid.
The remaining transient part comes from the two halves' time constants and
the output mirror's delay.

6.3 Error-and-noise model
-------------------------

The model (``model/channel.py``) predicts the SNR against amplitude with
dynamic and with constant bias, and the bias feedthrough from mismatch. It
takes its parameters from block simulations that the model bench
(``model/bench.py``, bench ``model`` of the sign-off configuration) makes at
each corner on the same netlists as every other bench. Each block runs in a
deck of its own with its neighbours as loads, and only its own devices'
noise is counted there.

.. list-table:: Block decks of the model
   :header-rows: 1

   * - Deck
     - Circuit
     - Gives
   * - filter
     - tuning cell, both input cells, the core, the output stage as its
       load, the detector as the copies' load, and the bias mirror feeding
       the pins at a constant ibias
     - noise of the core, input and tuning cells and the pin sources at
       5 nA, 15 nA, 40 nA, 200 nA, 1 uA and 4 uA; the pin-to-out transfer and the
       gain at 1 kHz; out and each half's output at 100 nA and 1 uA; the
       detector copies' ratio
   * - filter offsets
     - the filter deck at 100 nA and at 1 uA, started from its own node
       voltages
     - change of out for a 1 mV threshold offset of each group of matched
       units of the core and of each input cell device
   * - output
     - tuning cell and the output stage, fed with the core's output
       currents
     - noise of the output stage at the six biases; change of out for a
       1 mV offset of each device
   * - bias mirror and detector
     - tuning cell, detector and bias mirror, the pins held at the filter
       deck's pin voltage
     - noise of the pin copies' difference at the six biases; change of
       that difference for a 1 mV offset of each device; env after 10 ms
       of a 1 kHz tone of 0, 5 nA, 10 nA, 20 nA, 50 nA, 200 nA, 1 uA, 2 uA
       and 4 uA carried by the detector copies; with the detector closed
       at its floor, the noise of the detector's own devices common to both
       pins

The bias of a tone is read from the tone runs of the detector deck,
linearly in amplitude between the tones that were run, so the rounded knee
where the law meets the floor is the detector's own. k and I_0 are fitted
to the points at least 1.5 times the floor and are used above the largest
tone only. Each block's output noise density is taken at the six biases
I_j and follows a power of the bias between them::

    S_blk(f, I_b) = S_blk(f, I_j) (I_b / I_j)^n_j(f),
    n_j(f) = ln(S_blk(f, I_j+1) / S_blk(f, I_j)) / ln(I_j+1 / I_j).

The exponent lies between 1, for the shot noise of currents that follow
I_b, and 2, for a fixed tuning current carried to the output with a gain
I_b / I_tun and for flicker noise. The core's noise goes as about
I_b^1.87 from 15 nA to 4 uA, and a quadratic in I_b fitted it only within
30 % in power (note on the block decks of the noise model). The bias
mirror's noise is taken at the pins and reaches out through the pin transfer abs(H(f, I_b)),
and the other blocks are taken at out. The SNR of a tone of peak A is::

    SNR(A) = (G A)^2 / 2 / integral from 100 Hz to 6 kHz of sum_blk |T_blk|^2 S_blk(f, I_b(A)) df,

with G the gain at 1 kHz. With constant bias, I_b is held at the value that
the detector settles to for a 2 uA tone.

The detector's own noise enters both pins alike and reaches out only
through the difference of the halves. The model takes it from a .noise run
of the detector deck with the detector closed at its floor, counting the
detector's devices alone, and passes it through the sum of the two pins'
transfers to out. It also bounds it by that noise times the predicted
feedthrough, the largest static difference of the halves that the model
allows (model bench figures noise_detector_pins_pa, noise_detector_out_pa
and noise_detector_bound_pa). The detector's noise is left out of the SNR,
since even the bound is below 1 pA against more than 20 pA of output noise
at the floor (section 6.4).

The static feedthrough of a bias step from 100 nA to 1 uA is::

    F = (out(1 uA) - out(100 nA)) / 1 uA,

and its spread is::

    sigma_F = sqrt(sum_g (dF/dV_T,g  A_VT / sqrt(W_g L_g))^2),

summed over every group g of matched units, each with its total gate area
and the kit's threshold mismatch coefficient A_VT (3.356 mV um for
nfet_01v8, 5.856 for pfet_01v8, 10.89 for pfet_01v8_lvt). The model gives
abs(F) + 3 sigma_F as its predicted feedthrough. This is the settled change,
whereas the feedthrough row takes the peak magnitude with its transient
over 20 samples, so the two are compared through the sigma of the 20
samples' settled change (section 4).

6.4 Model parameters
--------------------

The parameters below come from the model bench at each corner in the
sign-off run of section 4.1, on the extracted core with the other cells as
schematics. ``make curve-runs`` gives the same figures. The
noise columns give each block's output noise from 100 Hz to 6 kHz at the
bias that the detector deck gives for a 10 nA tone.

.. list-table:: Detector law and noise at the floor
   :header-rows: 1

   * - Corner
     - I_floor (nA)
     - k
     - I_0 (nA)
     - Worst fit error (%)
     - Core (pA)
     - Output (pA)
     - Pin copies (pA)
     - Input (pA)
     - Tuning (pA)
   * - tt
     - 7.21
     - 0.993
     - 1.6
     - 2.7
     - 23.4
     - 9.2
     - 5.1
     - 4.7
     - 2.1
   * - ss_cold
     - 6.29
     - 0.917
     - 0.5
     - 1.9
     - 19.8
     - 8.1
     - 4.1
     - 4.2
     - 1.9
   * - ff_hot
     - 8.64
     - 1.068
     - 3.1
     - 3.4
     - 28.1
     - 10.6
     - 6.3
     - 5.2
     - 2.3

The core and the output stage make almost all of the noise at the floor.
At 2 uA the core gives 2.3 to 2.7 nA rms and every other block less than
0.1 nA. The feedthrough prediction is listed below with the halves' gains
(out of each half over the bias copy into its pin).

.. list-table:: Predicted bias feedthrough
   :header-rows: 1

   * - Corner
     - Gain A, B at 100 nA
     - Gain A, B at 1 uA
     - Systematic F (%)
     - sigma_F (%)
     - abs(F) + 3 sigma_F (%)
   * - tt
     - 0.9989, 0.9985
     - 0.9896, 0.9891
     - 0.26
     - 2.52
     - 7.83
   * - ss_cold
     - 1.0064, 1.0061
     - 1.0020, 1.0017
     - 0.13
     - 2.74
     - 8.35
   * - ff_hot
     - 1.0355, 1.0349
     - 1.0132, 1.0126
     - 0.42
     - 2.33
     - 7.41

The largest groups at tt are the output mirror (pfet_01v8_lvt, two units
of 40/8 um a side since its area was halved, 0.53 % rms of feedthrough
each), the sign-inversion mirrors of the two negative couplings (pfet_01v8
10/10, 0.51 to 0.52 %), the input coupling units (16/4, 0.47 %) and the
node diodes and coupling pairs (16/4, 0.40 %).
The bench writes the whole list, group by group, to model_feedthrough.txt
in its run folder.

7. Layout
=========

The filter core is drawn by a Magic script (``layout/faglog_core.tcl``,
``make layout``) and signed off on its own configuration with the kit's
DRC decks, LVS against its schematic and extraction. It is 827 x 715 um
(0.59 mm2): 13 rows of unit transistors, a field of metal 3 trunks, and an
array of 160 MIM units of 28.35 um in a ring of 60 dummies. Every matched
pair of the two halves is drawn as A B B A units between dummies, and the
two segments of each node capacitor are point images about the array
centre, so that the A and B capacitors of every node share a centroid. A
vss shield runs between every two tracks, trunks and capacitor buses. The
other five cells are not drawn yet and are simulated as schematics with
estimated wire loads. The layout is described in the layout document
(``doc/layout.rst``).

.. image:: faglog_core_layout.png
   :width: 100 %

8. Application
==============

8.1 Tuning current
------------------

The cutoff is set by itune, which the channel sinks from a PTAT source of
100 nA at 27 C. Every coefficient current of the core is a copy of it, and
a PTAT itune keeps the cutoff flat over temperature against the thermal
voltage of the translinear cells. The cutoff follows itune about as
itune^0.96 (section 4), and the channel meets its pin headroom and gain
at every corner for itune from 75 nA to 150 nA. Below about 31 nA at
ff_hot the pin headroom falls under 200 mV, and at 25 nA the passband gain
there is 0.7 dB low (tuning bench, ``make characterization``, extracted
core), so the channel is not specified below 75 nA. Every
testbench delivers itune exactly, from a PTAT current source with 1 pF
beside it.

8.2 Signal source
-----------------

The rows of section 4 hold with inp and inn driven from a source of at
least 1 GOhm, returned to vdd/2, in parallel with at most 1 pF per pin,
which is the source of every testbench. The pins sit at 0.5 to 1.25 V,
rising above 1.25 V at ss_cold near 4 uA of bias, and the source must keep
its current up to that level. At the floor the input loop's crossover comes
down to the channel's band (design note Detector floor and law at small
tones, section 3.4), so more capacitance at the pins lowers the cutoff
there below its limit: with 5 pF per pin the cutoff at the floor is 5041 Hz
at tt and 4337 Hz at ss_cold, and the cutoff row fails at both. A source
resistance returned to vss also lowers the cutoff at the floor: with 1 GOhm
to vss in place of vdd/2 it falls to 5858 Hz at tt and 5129 Hz at ss_cold,
0.6 % above the limit. (``signoff sim`` of the ac bench at tt and ss_cold
on scratch copies of this revision with the testbench's source changed,
extracted core.)

8.3 Next stage
--------------

out and env are current outputs. The next stage must hold both near vdd/2
(the testbenches hold them at vdd/2 with 2 pF) and follow the supply, since
the output stage's pfet mirror works from vdd. out carries y_A - y_B plus
an offset at rest of a few nanoamperes (section 9).

8.4 Power-up
------------

The detector's hold capacitor is referred to vss, so the bias powers up
below the floor and the floor path charges it to the floor. The bias is
within 10 % of its floor within 1.18 ms of the ramp at every corner for
ramps of 10 us, 100 us and 1 ms (startup row).

The core's node sources get their gate line from a sink on nc and come on
0.4 to 1 ms after the sinks. Until a replica of that gate line has settled,
the tuning cell holds lref at vss and switches the input clamps off, so the
ladder's first node cannot sit above the other two when their sources
arrive. A power-on reset holds the detector's peak comparators low during
the supply ramp and until the tuning cell's ready line rdy rises, and lets
them go some tenths of a millisecond later, so the release of lref is not
taken for signal. The supply current peaks at 2.9 uA at tt, 2.3 uA at
ss_cold and 4.1 uA at ff_hot over the three ramps (power_up_peak row),
when lref is released (notes on the supply current at power-up and on the
power-up reset).

9. Known departures
===================

The departures below from the ideal channel are known. None is covered by
a row of the specification.

* Peaking. The response rises up to 1.76 dB at tt, 1.27 dB at ss_cold and
  2.13 dB at ff_hot above its 100 Hz level before the band edge, about the
  same at every bias from the floor to 4 uA (ac bench, figure peaking_db).
  It comes from the lag of the sign-inversion mirrors of the two negative
  couplings, which a loss of a third of the tuning current at node 2 only
  partly offsets, and about 0.3 dB of it from the drawn wiring.
* Offset at rest. With no input, out carries 0.3 to 1.1 nA with nominal
  devices and about 3.5 nA rms over mismatch, from the output mirror and the
  two 20 nA bleed sinks of the output stage (section 4).
* Onset from quiet. At ss_cold, a 500 nA tone starting from quiet
  overshoots its settled bias by 18 % at 0.9 ms and stays more than 10 %
  above it until 4.4 ms (release bench at ss_cold, first 15 ms,
  ``make characterization``). The overshoot row covers the two 1:4 steps
  and the onset from quiet to 2 uA, which read at most 5.6 %.
* Stopband floor. Above about 30 kHz the response stops falling at 55 to
  80 dB below the passband, at every corner (ac bench), and on the
  schematic core at tt as well (a ``signoff sim`` of the ac bench on a copy
  of the configuration without the core's layout key). It has not been
  traced to a device.
* Area. The core is 0.59 mm2 against a target of 0.2 mm2, because its
  transistors are not under the capacitor array.
* Schematic against layout. The core's schematic carries no wiring on the
  ladder's nodes and reads about 3.5 % higher in cutoff than the extracted
  core, which is the netlist that every figure here comes from.

10. What was run and what was not
=================================

Every figure in this datasheet comes from ngspice runs of the extracted
core with the other five cells as schematics, or from the model built on
those runs. The runs are listed below.

.. list-table:: Runs behind the figures
   :header-rows: 1

   * - Run
     - What it gives
   * - ``bash .ci/run`` on a clean clone (signoff run of both
       configurations)
     - every row of section 4 at tt, ss_cold and ff_hot, the feedthrough
       rows with 20 mismatch samples, and the three planted faults
   * - ``make curve-runs`` (``signoff sim`` of the ac, model, thd and
       feedthrough benches)
     - the curves of section 5
   * - ``make characterization``
     - release, tuning range and supply rejection at the three corners
   * - ``make snr-sweep``
     - transistor SNR at 14 points at tt and ff_hot
   * - ``signoff sim`` of the gain, snr10n and ac benches on scratch copies
       of this revision with one testbench source changed
     - the gain spread at exactly 3 nA and the SNR at 10 nA without the
       1 GOhm on ibias (section 4), the cutoff with other signal sources
       (section 8.2)
   * - ``make crossings``
     - every row at the two crossings of the corners (crossings document)
   * - ``signoff sim`` of the idle bench at each corner
     - the quiescent current at ss_cold and ff_hot

The characterization benches, the SNR sweep and the curve runs of this
revision ran side by side on two cores each, beside the crossing runs and
after the clean-clone CI run, and took 10 to 15 minutes of wall time.

The following were not run. No part of the channel other than the core is
drawn, so the input, detector, bias mirror, output and tuning cells carry
estimated wire loads and no extracted parasitics. The model bench, the SNR
sweep and the characterization benches were not run at the crossings, and
the SNR sweep not at ss_cold. No mismatch samples were run on the ac,
attack, THD, SNR or startup benches in the sign-off run, and none on the
model, which predicts the spread instead. Noise is a .noise estimate at a
held bias, since ngspice has no periodic noise analysis.
