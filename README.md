# faglog

faglog is a dynamically biased log-domain low-pass channel for hearing-aid and wearable audio chips on SKY130. It is a third-order Butterworth filter of 6 kHz built as two matched halves of saturated source-driven (SD) translinear cells in weak-inversion nfet_01v8 with cap_mim_m3_1. A current-mode peak detector sets a common bias I_b that is added to the input of both halves, and the output stage subtracts the halves, so I_b cancels and the channel stays linear while its internal currents follow the signal envelope.

## 1. Block diagram

The signal path runs along the middle row and the bias path around it.

```
              itune ──► [tune] ──► bias lines pb, nc, vrr, vcas; gate of the reference sink

   inp ──► [input A] ══► [core half A] ══╗
                                          ╠══► [output] ──► out = y_A − y_B
   inn ──► [input B] ══► [core half B] ══╝
              │  ▲             ▲
   copies     │  │ I_b         │ I_b
   and clamps ▼  │             │
           [detector] ──► [biasmirror] ──► env (copy of I_b)
                            ▲   ▲
                      dyn ──┘   └── ibias (used when dyn = 0)
```

Each ladder state is the source node of a diode-connected unit with its capacitor to ground, and the couplings are unit pairs that share that diode's gate. The design notes in `doc/` give the cell, the sign inversion of the two negative couplings and the reasons for the device choices.

## 2. Pins

The pins of the channel are listed below.

| Pin | Kind | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | |
| inp, inn | current in | 0.5 to 1.25 V | ±A/2 from the source |
| out | current out | held at vdd/2 by the next stage | y_A − y_B |
| env | current out | held at vdd/2 by the next stage | copy of I_b |
| itune | current in | sunk by the channel | 100 nA at 27 °C, proportional to absolute temperature |
| ibias | current in | sunk by the channel | constant bias when dyn = 0 |
| dyn | logic in | 0 or vdd | 1: the detector sets I_b; 0: ibias sets I_b |

## 3. Results

The figures below come from the schematic netlists (xschem leaf cells, hand-written top level with estimated wire loads), each from one `signoff sim signoff/faglog.toml BENCH --corner CORNER` run of this revision. The feedthrough figures come from the `signoff run` of CI on the revision before the input cell was changed and have not been rerun since. None comes from an extracted layout or from a model. Rows marked open are listed with their reason in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| channel gain, 200 nA at 1 kHz (dB) | −1 to 1 | 0.31 | 0.31 | 0.35 | met |
| cutoff (Hz) | 5100 to 6900 | 6426 | 5059 | 7903 | open |
| SNR at 10 nA (dB, .noise estimate) | ≥ 40 | 40.9 | 41.9 | 37.5 | open |
| SNR at 2 µA (dB, .noise estimate) | ≥ 40 | 50.8 | 51.2 | 50.8 | met |
| THD at 2 µA, 1 kHz (dB) | ≤ −32 | −67.3 | −63.8 | −70.1 | met |
| THD at 2 µA, 5.5 kHz (dB) | ≤ −32 | −58.0 | −58.7 | −57.4 | met |
| feedthrough, mean + 3σ of 20 (%) | ≤ 10 | 45.0 | 42.7 | 48.9 | open |
| feedthrough with no mismatch (%) | ≤ 2 | 0.62 | 0.28 | 1.03 | met |
| gain spread over constant biases of 20 nA to 4 µA (dB) | ≤ 0.5 | 1.74 | 1.76 | 1.36 | open |
| attack t90 (ms) | ≤ 1 | 0.24 | 0.37 | 0.21 | met |
| attack overshoot (%) | ≤ 20 | 1.3 | 6.6 | 1.6 | met |
| start-up settling (ms) | ≤ 2 | 0.46 | 0.74 | 0.28 | met |
| quiescent current (µA) | ≤ 4 at tt | 1.32 | not rerun | not rerun | met |
| input loop phase margin (deg) | ≥ 45 | 62.0 | 63.3 | 61.0 | met |
| detector loop phase margin (deg) | ≥ 45 | 85.4 | 84.2 | 87.1 | met |
| reference loop phase margin (deg) | ≥ 45 | 65.4 | 64.0 | 66.9 | met |
| pin headroom (mV) | ≥ 200 | 466 | 619 | 252 | met |
| SNR at 5 nA (dB, stretch) | ≥ 40 | 35.4 | 36.4 | 31.9 | stretch, missed |

The span of the SNR over 10 nA to 2 µA and the agreement of the model with the transistors wait for the error-and-noise model. The core layout and two of the three planned faults (a coefficient sink at a quarter of its length, and a slip in one MIM unit of half B) are not made yet. The third, an input cell without its compensation capacitor, is planted by `signoff` and caught by the input loop row (crossover margins of −37.8 and −26.1 deg at tt and ss_cold, and no figure at ff_hot, where one bias has no readable margin).

## 4. Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, xschem and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off.

Run the channel at typical and print its figures:

    make sim BENCH=channel CORNER=tt

Run the tests, build the netlists and run the whole sign-off on a fresh machine:

    bash .ci/run

Print the output noise of every device at the settled 10 nA bias, sorted and grouped by cell:

    make noise CORNER=tt

The test command alone is `make test`. The whole of `.ci/run` took 1 min 37 s on 8 cores (8.3 CPU-minutes), most of it the sign-off run. Any bench runs at any corner with `make sim BENCH=... CORNER=...`.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf schematics and symbols, one block each |
| spice | top level `faglog` in hand-written SPICE |
| benches | ngspice testbenches, one per bench of `signoff/faglog.toml` |
| meas | measurement code used as post scripts of the benches |
| tests | tests of the measurement code and their inputs in `tests/cases` |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | plan review and design notes |
