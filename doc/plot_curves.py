# -----------------------------------------------------------------------------
# plot_curves.py  Typical curves of the channel for the datasheet
# -----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import EngFormatter, FormatStrFormatter, NullFormatter  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasError, read  # noqa: E402
from meas.signals import cutoff, fundamental, noise_rms, thd_db, time_mean, window  # noqa: E402

CORNERS        = ("tt", "ss_cold", "ff_hot")
COLOURS        = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
OTHER_CELLS    = ("faglog_input", "faglog_detector", "faglog_biasmirror", "faglog_output", "faglog_tune")
DPI            = 100
FOOTER_SIZE    = 7

AC_BIASES      = (("floor", "floor"), ("100n", "100 nA"), ("300n", "300 nA"),
                  ("1u", "1 µA"), ("2u", "2 µA"), ("4u", "4 µA"))

SNR_LIMIT_DB   = 40.0
SNR_SPAN_A     = (10e-9, 2e-6)
SNR_DYNAMIC    = (("2n", 2e-9), ("5n", 5e-9), ("10n", 10e-9), ("20n", 20e-9), ("50n", 50e-9),
                  ("100n", 100e-9), ("200n", 200e-9), ("500n", 500e-9), ("1u", 1e-6),
                  ("2u", 2e-6), ("3u", 3e-6), ("4u", 4e-6))
SNR_CONSTANT   = (("10n_constant", 10e-9), ("2u_constant", 2e-6))
MODEL_COLUMNS  = ["amplitude_a", "bias_a", "snr_dynamic_db", "snr_constant_db"]
SNR_FREQ       = 1e3
SNR_PERIODS    = 5
SNR_BAND       = (100.0, 6000.0)

RELEASE_PARAMS = ("alow", "ahigh", "tup", "tdown")
SPICE_SCALES   = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                  "p": 1e-12, "f": 1e-15}

THD_FREQ       = 1e3
THD_START      = 10e-3
THD_PERIODS    = 10
THD_COUNT      = 9
THD_SHOWN      = 20e3

FEED_STEP      = 1e-3
FEED_BEFORE    = 0.1e-3
FEED_NEW       = 1e-6
FEED_SHOWN     = (0.8e-3, 3e-3)

TUNE_TAGS      = ("25n", "37.5n", "50n", "75n", "100n", "125n", "150n")
TUNE_REFERENCE = "100n"

SUPPLY_CASES   = (("floor", "floor"), ("1u", "constant 1 µA"))


# =============================================================================
# Run folders
# =============================================================================

def netlist(run):
    """Which netlist of each cell a run simulated, read from its netlists folder."""
    folder = run / "netlists"
    core = folder / "faglog_core.spice"
    try:
        first = core.read_text().splitlines()[0]
    except (OSError, IndexError):
        raise MeasError(f"{core}: cannot read the netlist of the core") from None
    missing = [cell for cell in OTHER_CELLS if not (folder / f"{cell}.schematic.spice").is_file()]
    if missing:
        raise MeasError(f"{folder}: no schematic netlist of {', '.join(missing)}")
    kind = "Magic extraction" if "extracted by Magic" in first else "schematic"
    return f"{kind} of faglog_core, schematics of the other five cells"


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise MeasError(f"{text} is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALES.get(match.group(2), 1.0)


def deck_params(deck, names):
    """Values of .param entries of the deck that a run simulated."""
    values = {}
    for line in need(deck).read_text().splitlines():
        if line.lower().startswith(".param "):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                if name in names:
                    values[name] = spice_number(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasError(f"{deck}: no .param {', '.join(missing)}")
    return values


def need(path):
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    return path


def sample_folders(run, bench, corner, count):
    """Folders of the mismatch samples 1..count of a bench at one corner."""
    base = run / "spec" / bench
    folders = [base / f"{corner}_sample_{number}" for number in range(1, count + 1)]
    missing = [folder for folder in folders if not folder.is_dir()]
    if missing:
        raise MeasError(f"{missing[0]}: no such sample folder ({len(missing)} of {count} missing)")
    extra = base / f"{corner}_sample_{count + 1}"
    if extra.is_dir():
        raise MeasError(f"{extra}: more samples than the {count} expected")
    return folders


class Source:
    """One run folder that a figure reads, with what it read there."""

    def __init__(self, run, what, model=False):
        self.run = run
        self.what = what
        self.netlist = netlist(run)
        self.model = model

    def caption(self):
        origin = "model built on the" if self.model else "transistor level,"
        return f"run {self.run}, {self.what}\n    {origin} {self.netlist}"


# =============================================================================
# Loading
# =============================================================================

def load_response(args):
    run = Path(args.ac)
    data = {}
    for corner in CORNERS:
        for tag, _ in AC_BIASES:
            path = run / "spec" / "ac" / corner / f"ac_{tag}.txt"
            data[corner, tag] = read(path, ["iout"], kind="complex")
    return [Source(run, "bench ac at " + ", ".join(CORNERS))], data


def transistor_snr(folder):
    t, (iout,) = read(folder / "snr_tran.txt", ["iout"])
    f, (density,) = read(folder / "snr_noise.txt", ["onoise_spectrum"], kind="any")
    signal = fundamental(t, iout, SNR_FREQ, SNR_PERIODS) / np.sqrt(2)
    return 20 * np.log10(signal / noise_rms(f, density, *SNR_BAND))


def load_snr(args):
    model_run, sweep_run = Path(args.model), Path(args.snr_sweep)
    model = {}
    for corner in args.snr_corners:
        path = need(model_run / "spec" / "model" / corner / "model_snr.txt")
        header = path.read_text().splitlines()[0].lstrip("# ").split()
        if header != MODEL_COLUMNS:
            raise MeasError(f"{path}: header {' '.join(header)}, {' '.join(MODEL_COLUMNS)} expected")
        table = np.loadtxt(path, ndmin=2)
        if table.shape[1] != len(MODEL_COLUMNS) or len(table) < 10:
            raise MeasError(f"{path}: {table.shape[0]} rows of {table.shape[1]}, at least 10 of 4 expected")
        model[corner] = table

    points = {}
    for corner in args.snr_corners:
        for kind, cases in (("dynamic", SNR_DYNAMIC), ("constant", SNR_CONSTANT)):
            amplitudes, snrs = [], []
            for tag, amplitude in cases:
                amplitudes.append(amplitude)
                snrs.append(transistor_snr(sweep_run / "spec" / f"sweep_{tag}" / corner))
            points[corner, kind] = (np.array(amplitudes), np.array(snrs))

    corners = ", ".join(args.snr_corners)
    sources = [Source(model_run, f"bench model at {corners}", model=True),
               Source(sweep_run, f"benches sweep_* at {corners}")]
    return sources, (model, points)


def load_attack(args):
    run = Path(args.characterization)
    data, steps = {}, {}
    for corner in CORNERS:
        folder = run / "spec" / "release" / corner
        data[corner] = read(folder / "release.txt", ["ienv"])
        steps[corner] = deck_params(folder / "run.sp", RELEASE_PARAMS)
    if any(values != steps["tt"] for values in steps.values()):
        raise MeasError(f"{run}: the release decks of the corners differ in {', '.join(RELEASE_PARAMS)}")
    return [Source(run, "bench release at " + ", ".join(CORNERS))], (data, steps["tt"])


def load_spectrum(args):
    folder = Path(args.thd) / "spec" / "thd" / "tt"
    t, (iout,) = read(folder / "thd_1k.txt", ["iout"])
    peak = deck_params(folder / "run.sp", ("amp",))["amp"]
    stop = THD_START + THD_PERIODS / THD_FREQ
    window(t, iout, THD_START, stop)  # span check
    samples = np.count_nonzero((t >= THD_START) & (t < stop))
    uniform = THD_START + (stop - THD_START) * np.arange(samples) / samples
    amplitude = 2 / samples * np.abs(np.fft.rfft(np.interp(uniform, t, iout)))
    frequency = np.arange(len(amplitude)) * THD_FREQ / THD_PERIODS
    thd = thd_db(t, iout, THD_FREQ, THD_START, THD_PERIODS, THD_COUNT)
    return [Source(Path(args.thd), "bench thd at tt, record thd_1k")], (frequency, amplitude, thd, peak)


def feed_change(path):
    t, (iout,) = read(path, ["iout"])
    before = time_mean(t, iout, FEED_STEP - FEED_BEFORE, FEED_STEP)
    shown, change = window(t, iout - before, *FEED_SHOWN)
    return shown, 100 * change / FEED_NEW


def load_feedthrough(args):
    run, nominal_run = Path(args.feedthrough), Path(args.feedthrough_nominal)
    samples = [feed_change(need(folder / "feed.txt"))
               for folder in sample_folders(run, "feedthrough", "ff_hot", args.samples)]
    nominal = feed_change(nominal_run / "spec" / "feedthrough" / "ff_hot" / "feed.txt")
    sources = [Source(run, f"bench feedthrough at ff_hot, {len(samples)} mismatch samples"),
               Source(nominal_run, "bench feedthrough at ff_hot, no mismatch")]
    return sources, (samples, nominal)


def load_tuning(args):
    run = Path(args.characterization)
    data = {}
    for corner in args.tuning_corners:
        currents, cutoffs = [], []
        for tag in TUNE_TAGS:
            f, (iout,) = read(run / "spec" / "tuning" / corner / f"tuning_{tag}.txt", ["iout"],
                              kind="complex")
            currents.append(1e-9 * float(tag[:-1]))
            cutoffs.append(cutoff(f, iout))
        data[corner] = (np.array(currents), np.array(cutoffs))
    return [Source(run, "bench tuning at " + ", ".join(args.tuning_corners))], data


def load_supply(args):
    run = Path(args.characterization)
    data = {corner: {tag: read(run / "spec" / "supply" / corner / f"supply_{tag}.txt", ["ipin"],
                               kind="complex")
                     for tag, _ in SUPPLY_CASES}
            for corner in args.supply_corners}
    return [Source(run, "bench supply at " + ", ".join(args.supply_corners))], data


# =============================================================================
# Drawing
# =============================================================================

def decibels(h):
    return 20 * np.log10(np.abs(h))


def amperes(value):
    return EngFormatter(unit="A", sep=" ")(value).replace("u", "µ")


def draw_response(data):
    figure, axes = plt.subplots(2, 3, figsize=(10, 6), sharey="row")
    for column, corner in enumerate(CORNERS):
        whole, band = axes[0, column], axes[1, column]
        for tag, label in AC_BIASES:
            f, (iout,) = data[corner, tag]
            width = 2.0 if tag == "floor" else 1.0
            whole.semilogx(f, decibels(iout), lw=width, label=label)
            band.semilogx(f, decibels(iout), lw=width, label=label)
        whole.set_title(corner)
        whole.set_xlim(100, 100e3)
        whole.set_ylim(-80, 10)
        band.set_ylim(-4, 3)
        band.set_xlim(100, 10e3)
        whole.set_xlabel("frequency (Hz)")
        band.set_xlabel("frequency (Hz)")
        for axis in (whole, band):
            axis.axhline(-3, color="0.5", lw=0.6, ls=":")
            axis.grid(True, which="both", lw=0.3)
    axes[0, 0].set_ylabel("|i(out)| (dB re 1 A/A)")
    axes[1, 0].set_ylabel("|i(out)|, pass band (dB)")
    axes[0, 2].legend(title="bias", fontsize=8, title_fontsize=8, loc="lower left")
    figure.suptitle("Differential response, absolute (ac 1 A differential in)")
    return figure


def draw_snr(data):
    model, points = data
    figure, axis = plt.subplots(figsize=(7, 4.8))
    axis.axvspan(*SNR_SPAN_A, color="0.92", label="10 nA to 2 µA")
    axis.axhline(SNR_LIMIT_DB, color="k", lw=0.8, ls="--", label="40 dB")
    for corner, table in model.items():
        colour = COLOURS[corner]
        axis.semilogx(table[:, 0], table[:, 2], color=colour, lw=1.5,
                      label=f"model, dynamic bias, {corner}")
        axis.semilogx(table[:, 0], table[:, 3], color=colour, lw=1.0, ls="--",
                      label=f"model, bias held for 2 µA, {corner}")
        amplitudes, snrs = points[corner, "dynamic"]
        axis.plot(amplitudes, snrs, "o", color=colour, ms=5, mfc="none", mew=1.2,
                  label=f"transistors, dynamic bias, {corner}")
        amplitudes, snrs = points[corner, "constant"]
        axis.plot(amplitudes, snrs, "s", color=colour, ms=5, mfc="none", mew=1.2,
                  label=f"transistors, bias held for 2 µA, {corner}")
    axis.set_xlim(1e-9, 5e-6)
    axis.set_ylim(-15, 70)
    axis.xaxis.set_major_formatter(EngFormatter(unit="A"))
    axis.set_xlabel("input amplitude, peak (A)")
    axis.set_ylabel("SNR, 100 Hz to 6 kHz (dB)")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=6.5, loc="lower right", ncol=2)
    axis.set_title("SNR against input amplitude, 1 kHz tone")
    return figure


def draw_attack(data):
    records, step = data
    low, high, up, down = (step[name] for name in RELEASE_PARAMS)
    figure, (attack, release) = plt.subplots(1, 2, figsize=(10, 4), sharey=True)
    for corner, (t, (ienv,)) in records.items():
        attack.plot(1e3 * t, 1e6 * ienv, color=COLOURS[corner], label=corner)
        release.plot(1e3 * t, 1e6 * ienv, color=COLOURS[corner], label=corner)
    times = np.array([0, up, up, down, down, t[-1]])
    peaks = np.array([low, low, high, high, low, low])
    for axis in (attack, release):
        axis.plot(1e3 * times, 1e6 * peaks, color="0.5", lw=0.8, ls="--", label="tone peak")
        axis.set_xlabel("time (ms)")
        axis.grid(True, lw=0.3)
    attack.set_xlim(1e3 * up - 0.5, 1e3 * up + 2)
    release.set_xlim(0, 1e3 * t[-1])
    attack.set_ylim(0, 1.15e6 * high)
    attack.set_ylabel("env (µA)")
    attack.set_title(f"attack, {amperes(low)} to {amperes(high)} at {1e3 * up:g} ms")
    release.set_title(f"whole record, back to {amperes(low)} at {1e3 * down:g} ms")
    release.legend(fontsize=8)
    figure.suptitle("Bias (env) after 1:4 steps of a 1 kHz tone")
    return figure


def draw_spectrum(data):
    frequency, amplitude, thd, peak = data
    shown = (frequency > 0) & (frequency <= THD_SHOWN)
    relative = decibels(amplitude / amplitude[THD_PERIODS])
    harmonics = THD_PERIODS * np.arange(1, THD_COUNT + 1)
    figure, axis = plt.subplots(figsize=(7, 4))
    axis.plot(frequency[shown] / 1e3, relative[shown], color="tab:blue", lw=0.8, label="all bins")
    axis.plot(frequency[harmonics] / 1e3, relative[harmonics], "o", color="tab:red", ms=5,
              label=f"harmonics 1 to {THD_COUNT}, THD {thd:.1f} dB")
    axis.set_xlim(0, THD_SHOWN / 1e3)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("out (dB re fundamental)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Spectrum of out, {amperes(peak)} peak at {THD_FREQ / 1e3:g} kHz, tt\n"
                   f"{THD_PERIODS} periods from {1e3 * THD_START:g} ms, resampled uniformly, no window",
                   fontsize=10)
    return figure


def draw_feedthrough(data):
    samples, nominal = data
    figure, axis = plt.subplots(figsize=(7, 4))
    for number, (t, change) in enumerate(samples):
        axis.plot(1e3 * t, change, color="tab:red", lw=0.6, alpha=0.6,
                  label=f"{len(samples)} mismatch samples" if number == 0 else None)
    t, change = nominal
    axis.plot(1e3 * t, change, color="k", lw=2.0, label="no mismatch")
    axis.axvline(1e3 * FEED_STEP, color="0.5", lw=0.6, ls=":")
    axis.set_xlim(1e3 * FEED_SHOWN[0], 1e3 * FEED_SHOWN[1])
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("out less its level before the step\n(% of 1 µA)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Feedthrough of a constant-bias step 100 nA to 1 µA at 1 ms, ff_hot", fontsize=10)
    return figure


def draw_tuning(data):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, (currents, cutoffs) in data.items():
        colour = COLOURS[corner]
        axis.plot(1e9 * currents, cutoffs / 1e3, "o-", color=colour, ms=4, label=corner)
        reference = cutoffs[TUNE_TAGS.index(TUNE_REFERENCE)] / currents[TUNE_TAGS.index(TUNE_REFERENCE)]
        axis.plot(1e9 * currents, reference * currents / 1e3, color=colour, lw=0.7, ls=":")
    axis.plot([], [], color="0.4", lw=0.7, ls=":", label="proportional through 100 nA")
    axis.set_xlabel("itune at 27 °C (nA)")
    axis.set_ylabel("cutoff, -3 dB at the floor bias (kHz)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Cutoff against itune")
    return figure


def draw_supply(data):
    figure, axis = plt.subplots(figsize=(6.5, 4))
    for corner, cases in data.items():
        for (tag, label), style in zip(SUPPLY_CASES, ("-", "--")):
            f, (ipin,) = cases[tag]
            axis.loglog(f, 1e9 * np.abs(ipin), ls=style, color=COLOURS[corner], label=f"{label}, {corner}")
    axis.set_ylim(0.1, 1000)
    axis.set_yticks([0.1, 1, 10, 100, 1000])
    axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_xlim(100, 100e3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("out pin current per volt of vdd (nA/V)")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Supply to out pin, no input")
    return figure


# =============================================================================
# Command line
# =============================================================================

CURVES = {
    "response":    ("curve_response.png",    load_response,    draw_response),
    "snr":         ("curve_snr.png",         load_snr,         draw_snr),
    "attack":      ("curve_attack.png",      load_attack,      draw_attack),
    "spectrum":    ("curve_spectrum.png",    load_spectrum,    draw_spectrum),
    "feedthrough": ("curve_feedthrough.png", load_feedthrough, draw_feedthrough),
    "tuning":      ("curve_tuning.png",      load_tuning,      draw_tuning),
    "supply":      ("curve_supply.png",      load_supply,      draw_supply),
}


def names(text):
    return [item for item in text.split(",") if item]


def parser():
    top = argparse.ArgumentParser(prog="python3 doc/plot_curves.py",
                                  description="Draw the typical curves of the channel from sign-off runs.",
                                  formatter_class=argparse.ArgumentDefaultsHelpFormatter)
    top.add_argument("--ac", default="build/signoff/curves-ac-model", help="run of bench ac")
    top.add_argument("--model", default="build/signoff/curves-ac-model", help="run of bench model")
    top.add_argument("--snr-sweep", default="build/signoff/snr-sweep", help="run of the sweep benches")
    top.add_argument("--characterization", default="build/signoff/characterization",
                     help="run of benches release, tuning and supply")
    top.add_argument("--thd", default="build/signoff/curves-thd", help="run of bench thd")
    top.add_argument("--feedthrough", default="build/signoff/curves-feed",
                     help="run of bench feedthrough with mismatch samples")
    top.add_argument("--feedthrough-nominal", default="build/signoff/curves-feed0",
                     help="run of bench feedthrough without mismatch")
    top.add_argument("--samples", type=int, default=20, help="mismatch samples of the feedthrough run")
    top.add_argument("--snr-corners", type=names, default="tt,ff_hot", help="corners of the SNR curve")
    top.add_argument("--tuning-corners", type=names, default=",".join(CORNERS), help="corners of the tuning curve")
    top.add_argument("--supply-corners", type=names, default=",".join(CORNERS), help="corners of the supply curve")
    top.add_argument("--curves", type=names, default=",".join(CURVES), help="curves to draw")
    top.add_argument("--out", default="doc", help="folder of the PNGs")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    unknown = [name for name in args.curves if name not in CURVES]
    for option in ("snr_corners", "tuning_corners", "supply_corners"):
        unknown += [corner for corner in getattr(args, option) if corner not in CORNERS]
    if unknown:
        print(f"plot_curves: unknown curve or corner {', '.join(unknown)}", file=sys.stderr)
        return 2

    # every input first
    loaded, failures = {}, []
    for name in args.curves:
        png, load, _ = CURVES[name]
        try:
            with np.errstate(divide="ignore", invalid="ignore"):
                loaded[name] = load(args)
        except (MeasError, ValueError) as error:
            failures.append(f"plot_curves: {png}: {error}")
    if failures:
        print("\n".join(failures), file=sys.stderr)
        print("plot_curves: nothing drawn", file=sys.stderr)
        return 1

    # figures
    out = Path(args.out)
    for name in args.curves:
        png, _, draw = CURVES[name]
        sources, data = loaded[name]
        figure = draw(data)
        footer = "\n".join(source.caption() for source in sources)
        lines = footer.count("\n") + 1
        inches = figure.get_size_inches()[1]
        figure.tight_layout(rect=(0, (0.12 * lines + 0.06) / inches, 1, 1))
        figure.text(0.01, 0.01, footer, fontsize=FOOTER_SIZE, color="0.3", va="bottom")
        figure.savefig(out / png, dpi=DPI, metadata={"Software": None})
        plt.close(figure)
        print(out / png)
        for source in sources:
            print("    " + source.caption().replace("\n", "\n    "))
    return 0


if __name__ == "__main__":
    sys.exit(main())
