# faglog

faglog is a dynamically biased log-domain low-pass channel for hearing-aid and wearable audio chips on SKY130. It is a third-order Butterworth filter of 6 kHz built as two matched halves of saturated source-driven (SD) translinear cells in weak-inversion nfet_01v8 with cap_mim_m3_1. A current-mode peak detector sets a common bias I_b that is added to the input of both halves, and the output stage subtracts the halves, so I_b cancels and the channel stays linear while its internal currents follow the signal envelope.

## 1. Block diagram

The signal path runs along the middle row and the bias path around it.

```
              itune ──► [tune] ──► bias lines pb, nc, vrr, vcas, vcl; gate of the reference sink; ready line rdy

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
| inp, inn | current in | 0.5 to 1.25 V, rising above 1.25 V at ss_cold near 4 µA of bias | ±A/2 from the source |
| out | current out | held at vdd/2 by the next stage | y_A − y_B |
| env | current out | held at vdd/2 by the next stage | copy of I_b |
| itune | current in | sunk by the channel | 100 nA at 27 °C, proportional to absolute temperature |
| ibias | current in | sunk by the channel | constant bias when dyn = 0 |
| dyn | logic in | 0 or vdd | 1: the detector sets I_b; 0: ibias sets I_b |

The rows hold with inp and inn driven from a source of at least 1 GΩ, returned to vdd/2, in parallel with at most 1 pF per pin, as in every testbench. More capacitance at the pins lowers the cutoff at the floor below its limit (datasheet, section 8.2).

## 3. Results

The filter core is drawn (`layout/faglog_core.tcl`, described in `doc/layout.rst`), and every bench of `signoff/faglog.toml` simulates its extracted netlist (Magic, capacitance only) with the other five cells as schematics and the hand-written top level. The figures below come from the `signoff run` of `bash .ci/run` on a clean clone of revision 66e2484, whose circuits, benches and model this revision keeps, with 20 mismatch samples for the feedthrough row, except the quiescent current at ss_cold and ff_hot. The model rows come from the error-and-noise model (`model/`), whose parameters are block simulations of the same netlists at the same corner, and the rest from transistors. The datasheet, `doc/datasheet.rst`, gives every figure with its condition and run. No row of the channel is open. `signoff/pending` lists only the input cell and the output stage, whose own locked configurations come with their layouts.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | State |
|---|---|---|---|---|---|---|
| channel gain, 200 nA at 1 kHz (dB) | −1 to 1 | −0.03 | 0.08 | 0.20 | extracted core | met |
| cutoff, furthest of floor and 100 nA to 4 µA (Hz) | 5100 to 6900 | 6104 | 5209 | 6732 | extracted core | met |
| SNR at 10 nA (dB, .noise estimate) | ≥ 40 | 48.7 | 49.9 | 47.6 | extracted core | met |
| SNR at 2 µA (dB, .noise estimate) | ≥ 40 | 55.0 | 55.8 | 54.6 | extracted core | met |
| THD at 2 µA, 1 kHz (dB) | ≤ −32 | −62.5 | −58.4 | −64.8 | extracted core | met |
| THD at 2 µA, 5.5 kHz (dB) | ≤ −32 | −63.5 | −60.8 | −58.1 | extracted core | met |
| feedthrough, mean + 3σ of 20 (%) | ≤ 10 | 7.5 | 7.2 | 7.9 | extracted core | met |
| feedthrough with no mismatch (%) | ≤ 2 | 0.40 | 0.19 | 0.59 | extracted core | met |
| gain spread over constant biases of 3 nA to 4 µA (dB) (2) | ≤ 0.5 | 0.18 | 0.12 | 0.34 | extracted core | met |
| attack t90 (ms) | ≤ 1 | 0.24 | 0.36 | 0.21 | extracted core | met |
| attack overshoot (%) | ≤ 20 | 1.2 | 5.6 | 1.4 | extracted core | met |
| start-up settling, held to the quiet floor (ms) | ≤ 2 | 0.72 | 1.18 | 0.37 | extracted core | met |
| peak supply current at power-up, three ramps (µA) | ≤ 10 | 2.94 | 2.27 | 4.11 | extracted core | met |
| quiescent current (µA) | ≤ 4 at tt | 1.61 | 1.44 (1) | 1.84 (1) | extracted core | met |
| input loop phase margin, 3 nA to 4 µA (deg) | ≥ 45 | 63.3 | 64.5 | 62.3 | extracted core | met |
| detector loop phase margin (deg) | ≥ 45 | 84.8 | 84.0 | 85.7 | extracted core | met |
| reference loop phase margin, 3 nA, 20 nA and 4 µA (deg) | ≥ 45 | 55.3 | 55.8 | 55.6 | extracted core | met |
| pin headroom, 3 nA to 4 µA (mV) | ≥ 200 | 491 | 631 | 291 | extracted core | met |
| THD at 2 µA, 1 kHz (dB, stretch) | ≤ −40 | −62.5 | −58.4 | −64.8 | extracted core | stretch, met |
| SNR at 5 nA (dB, stretch) | ≥ 40 | 44.5 | 45.9 | 43.1 | extracted core | stretch, met |
| lowest SNR over 10 nA to 2 µA, dynamic bias (dB) | ≥ 40 | 48.7 | 50.2 | 47.5 | model | met |
| model against transistor SNR at 10 nA (dB) | ≤ 1.5 | 0.05 | 0.25 | 0.15 | model, extracted core | met |
| model against transistor SNR at 2 µA (dB) | ≤ 1.5 | 0.10 | 0.04 | 0.15 | model, extracted core | met |
| predicted feedthrough, systematic + 3σ (%) | ≤ 10 | 7.8 | 8.3 | 7.4 | model | met |

(1) The quiescent current is judged at tt alone. The other two corners come from `signoff sim signoff/faglog.toml idle --corner ss_cold,ff_hot` of the same circuit.

(2) The gain testbench sets ibias from a current source with 1 GΩ from vdd beside it, whose current adds to the set current, so the lowest point runs above 3 nA. With exactly 3 nA delivered at ibias the row fails at ff_hot, 0.51 dB, and holds at tt and ss_cold, 0.18 and 0.23 dB (`signoff sim` of the gain bench on a scratch copy of this revision without that resistor, extracted core). No requirement of the specification sets this row.

The drawn core's own configuration (`signoff/faglog_core.toml`) runs the feedthrough testbench on the extracted core alone with the other cells as schematics. Its row, core_feedthrough, reads 7.5 % at tt, 7.2 % at ss_cold and 7.9 % at ff_hot (mean + 3σ of 20) against at most 10 % in the `signoff run` of that configuration in the same CI run, which also passes drc, lvs and pex and ends in SIGNOFF PASS. The planted layout slip of one MIM unit of half B is caught by lvs, and the input cell without its compensation capacitor is caught by the input loop row (−13.9, −8.4 and −18.1 deg). The planted coefficient-sink fault (one unit of the node-1 sink of half A drawn at a quarter of its length) is caught by the model's predicted feedthrough, which reads 36.6 % to 39.1 % over the corners with it, while the model and transistor SNR at 10 nA both fall by about 1 dB and still agree within 0.35 dB (fault runs of the same CI run).

With itune at exactly the pin table's current, the cutoff is 2.1 % above its lower limit at ss_cold and 4 µA and 2.4 % below its upper limit at ff_hot and 100 nA, which centres it on its window (note on the cutoff centred on its window). The model's span of SNR at or above 40 dB, read down from 2 µA, is at least 56.0 dB at tt, 57.0 dB at ss_cold and 54.0 dB at ff_hot, and the model puts a 5 nA tone at 44.4, 45.8 and 42.9 dB beside the transistor figures of the stretch row.

The schematic of the core reads about 3.5 % higher in cutoff than the extracted core, because it holds no wiring on the ladder's nodes, and its distortion is up to 2.5 dB lower. The rows below were run on the schematic at revision 1ff4cb8, before the output stage, the detector's floor and the power-up sequence were changed, and were not run again on this revision. They were run with `signoff sim` on a copy of the configuration without the core's layout key (top level of that revision, which has no wire estimate on the core's nets).

| Row | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|
| cutoff, furthest of floor, 100 nA, 2 µA (Hz) | 6230 | 5344 | 6851 | schematic |
| THD at 2 µA, 1 kHz (dB) | −64.6 | −60.5 | −66.5 | schematic |
| THD at 2 µA, 5.5 kHz (dB) | −63.0 | −61.6 | −58.7 | schematic |
| SNR at 10 nA (dB, .noise estimate) | 43.3 | 44.5 | 42.1 | schematic |

Every row also holds at the two crossings of the corners (the benches of `make crossings` run on this revision, figures in `doc/crossings.rst`). Three departures from the ideal are known and not covered by a row. The response of the extracted core peaks up to 1.76 dB at tt, 1.27 dB at ss_cold and 2.13 dB at ff_hot above its level at 100 Hz, about the same at every bias from the floor to 4 µA (ac testbench, figure peaking_db, same runs), from the lag of the sign-inversion mirrors that a loss at node 2 only partly offsets, and about 0.3 dB of it from the drawn wiring. With no input, out carries 0.50, 0.29 and 1.10 nA at rest at a constant 100 nA with no mismatch, and −0.2 ± 3.5, −0.5 ± 3.7 and 0.4 ± 3.3 nA (mean and σ of the 20 samples) at tt, ss_cold and ff_hot (feedthrough bench, figure offset_rest_na, same runs), from the mismatch of the output mirror and the two 20 nA bleed sinks. The drawn core is 0.59 mm², three times the plan's target of 0.2 mm², because its transistors are not under the capacitor array (`doc/layout.rst`).

The design notes in `doc/` give the cell structure, the layout, the sizing from the feedthrough contributions and the noise contributions at 10 nA, and each design failure met with its cause and fix.

## 4. Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, xschem, Magic and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off.

Run the channel at typical and print its figures:

    make sim BENCH=channel CORNER=tt

Run the tests, build the netlists and run the whole sign-off on a fresh machine:

    bash .ci/run

Print the output noise of every device at the settled 10 nA bias, sorted and grouped by cell, and the share of every device's threshold mismatch in the static feedthrough:

    make noise CORNER=tt
    make contributions CORNER=tt

Run every bench once at the two crossings of the corners (outside CI, on a copy of the configuration in `build/crossings`):

    make crossings

Run the characterization benches of the datasheet (release, tuning range, supply rejection to 100 kHz with and without a test capacitor from pb to vdd), the transistor SNR sweep from 2 nA to 4 µA at tt and ff_hot (about 13 minutes on two cores), make the runs of the ac, model, thd and feedthrough benches that the curves read (about 15 minutes on two cores), and redraw the datasheet's curves from all of them (`python3 doc/plot_curves.py --help` names the folders):

    make characterization
    make snr-sweep
    make curve-runs
    make curves

Draw the core into `build/layout/faglog_core.gds`, and redraw the picture of it in `doc/` (KLayout's Python module, `PYTHON_EXE`):

    make layout
    make layout-png

The test command alone is `make test`. The whole of `.ci/run` on a clean clone of 66e2484 with an empty HOME, run alone on the machine, took 27 min 39 s on 8 cores and 180 user CPU-minutes, within the 200 that CI may use, so on a machine of 2 cores it needs at least 90 minutes. The benches of the channel took 17 min of the wall time, its two planted faults 8 min and the drawn core's configuration 4 min. Any bench runs at any corner with `make sim BENCH=... CORNER=...`.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf schematics and symbols, one block each |
| layout | Magic script of the drawn core and the script of its picture |
| spice | top level `faglog` in hand-written SPICE |
| benches | ngspice testbenches, one per bench of `signoff/faglog.toml` |
| meas | measurement code used as post scripts of the benches |
| model | the error-and-noise model and its command bench, and scripts that take the channel apart by device |
| tests | tests of the measurement code and scripts, their inputs in `tests/cases`, planted faults in `tests/faults` |
| signoff | sign-off configurations of the channel and of the drawn core, the locked limits and the pending list |
| doc | plan review, the layout of the core and design notes |
