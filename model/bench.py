# -----------------------------------------------------------------------------
# bench.py  Block simulations and figures of the error-and-noise model
# -----------------------------------------------------------------------------
"""Block simulations and figures of the error-and-noise model.

Run by signoff as a command bench, once a corner, in $SIGNOFF_DIR. Every
deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the core is its
extraction once drawn. Prints "name = number" lines and exits non-zero when
a simulation or a figure fails.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import MeasError, read                                  # noqa: E402
from meas.benches import lines, snr as transistor_snr             # noqa: E402
from meas.signals import magnitude_at, time_mean                  # noqa: E402
from model import channel                                         # noqa: E402
from model.mismatch import AVT                                    # noqa: E402
from model.noise import load, parent                              # noqa: E402

# ------------------------------------------------------------ operating points
NOISE_BIASES = (5e-9, 15e-9, 40e-9, 200e-9, 1e-6, 4e-6)
STEP         = (100e-9, 1e-6)
DETECTOR     = (0.0, 5e-9, 10e-9, 20e-9, 50e-9, 200e-9, 1e-6, 2e-6, 4e-6)
REFERENCES   = (10e-9, 2e-6)
PRINTED      = (5e-9, 10e-9, 2e-6)
QUIET        = 15e-9
SWEEP        = np.unique(np.concatenate((np.geomspace(1e-9, 4e-6, 73), REFERENCES)))
TONE         = 1e3
OFFSET_V     = 1e-3
SETTLE       = (10e-3, 12e-3)
NOISE_SWEEP  = "dec 40 50 10k"
TIMEOUT      = 900
WORKERS      = 3

# blocks counted in each deck; the others are there as loads
FILTER_BLOCKS = {"xcore": "core", "xina": "input", "xinb": "input", "xtune": "tune",
                 "rinp": "source", "rinn": "source"}
OUTPUT_BLOCKS = {"xout": "output"}
MIRROR_BLOCKS = {"xbias": "biasmirror", "ribias": "source"}

SPICEINIT = """\
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# =============================================================================
# Netlist
# =============================================================================

def subcircuits(netlist):
    """Body lines of every subcircuit, continuation lines joined."""
    text = Path(netlist).read_text().replace("\n+", " ")
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I):
        found[match.group(1).lower()] = match.group(2).splitlines()
    return found


def mosfets(lines):
    """(instance, kind, drain, gate, source, bulk, w, l, mult) of each MOS line."""
    devices = []
    for line in lines:
        words = line.split()
        found = re.search(r"\bsky130_fd_pr__([np]fet_\w+)", line)
        if not words or not words[0].lower().startswith("x") or not found:
            continue
        values = {key.lower(): value for key, value in re.findall(r"\b(\w+)=([\d.eE+-]+[kKmMuUnN]?)(?=\s|$)", line)}
        try:
            w, l = number(values["w"]), number(values["l"])
            mult = number(values.get("mult", values.get("m", "1")))
        except KeyError as missing:
            raise MeasError(f"device {words[0]} has no {missing}") from None
        devices.append((words[0].lower(), found.group(1), *[net.lower() for net in words[1:5]], w, l, mult))
    return devices


def number(text):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9}.get(text[-1].lower())
    return float(text[:-1]) * scale if scale else float(text)


def groups(cells, instance, cell, merge):
    """Matched groups of a cell as (name, kind, total area um2, device paths).

    With merge, units that share all four nets and the same size are one
    group, as the drawn core's units are. Otherwise each instance is a group,
    since copies made with m share one mismatch draw. Devices whose drain is
    their source (dummies, ties) carry no current and are left out.
    """
    if cell not in cells:
        raise MeasError(f"no subcircuit {cell} in the netlist")
    found = {}
    for name, kind, drain, gate, source, bulk, w, l, mult in mosfets(cells[cell]):
        if drain == source:
            continue
        key = (kind, drain, gate, source, bulk, w, l) if merge else (name,)
        label = f"{instance}.{drain}/{gate}/{source} {w:g}/{l:g}" if merge else f"{instance}.{name}"
        entry = found.setdefault(key, [label, kind, 0.0, []])
        entry[2] += w * l * mult
        entry[3].append(f"m.{instance}.{name}.msky130_fd_pr__{kind}")
    if not found:
        raise MeasError(f"no MOS devices in {cell}")
    return [tuple(entry) for entry in found.values()]


# =============================================================================
# Decks
# =============================================================================

SUPPLY = """\
xtune   vdd 0 itune pb nc vrr vcas lref vrs vcl rdy         faglog_tune
vdd     vdd    0      {vdd}
emid    mid    0      vdd 0 0.5
bitune  vdd    itune  i = 100n*(temper+273.15)/300.15
citune  vdd    itune  1p
cw_itune itune 0      80f
cw_pb   pb     0      80f
cw_vcas vcas   0      20f
"""

SENSE = """\
vsout   out    mid    0
cout    out    0      2p
cw_out  out    0      50f
hsense  sense  0      vsout  1
"""

FILTER = """\
* filter at a constant bias: the bias mirror feeds the pins, the output stage
* loads the core and the detector loads the copies
xcore   vdd 0 inp inn la lb outa outb lref vrs nc vrr       faglog_core
xina    vdd 0 inp la lref cpai cla vcl itune                faglog_input
xinb    vdd 0 inn lb lref cpbi clb vcl itune                faglog_input
xdet    vdd 0 cpa cpb cla clb det hold hold itune pb rdy    faglog_detector
xbias   vdd 0 det ibias dyn bpa bpb env itune pb            faglog_biasmirror
xout    vdd 0 oa ob out vcas                                faglog_output
vbpa    bpa    inp    0
vbpb    bpb    inn    0
vcpa    cpai   cpa    0
vcpb    cpbi   cpb    0
vsa     oa     outa   0
vsb     ob     outb   0
{supply}
vdynsrc dynsrc 0      0
rdyn    dynsrc dyn    1k
iibias  vdd    ibias  dc 20n
ribias  vdd    ibias  1g
cibias  vdd    ibias  1p
vsenv   env    mid    0
cenv    env    0      2p
cw_env  env    0      50f
cw_det  det    0      30f
cw_hold hold   0      10f
iinp    mid    inp    dc 0 ac 1
iinn    mid    inn    dc 0 ac 0
rinp    mid    inp    1g
cinp    mid    inp    1p
rinn    mid    inn    1g
cinn    mid    inn    1p
cw_inp  inp    0      60f
cw_inn  inn    0      60f
cw_cpa  cpa    0      40f
cw_cpb  cpb    0      40f
cw_cla  cla    0      40f
cw_clb  clb    0      40f
{sense}
"""

OUTPUT = """\
* output stage fed with the core's output currents
xout    vdd 0 oa ob out vcas                                faglog_output
{supply}
isa     oa     0      dc 20n ac 1
isb     ob     0      dc 20n
rsa     oa     0      1g
csa     oa     0      1p
rsb     ob     0      1g
csb     ob     0      1p
{sense}
"""

MIRROR = """\
* bias mirror and detector; the input stages hold the pins
xdet    vdd 0 cpa cpb cla clb det hold hold itune pb rdy    faglog_detector
xbias   vdd 0 det ibias dyn pina pinb env itune pb          faglog_biasmirror
{supply}
vdynsrc dynsrc 0      0
rdyn    dynsrc dyn    1k
iibias  vdd    ibias  dc 20n ac 1
ribias  vdd    ibias  1g
cibias  vdd    ibias  1p
vpina   pina   pin    0
vpinb   pinb   pin    0
vpin    pin    0      1
.param ratio=0.25 bias=0 amp=0
bcpa    cpa    0      i = ratio*(bias + 0.5*amp*sin(2*pi*{tone:g}*time))
bcpb    cpb    0      i = ratio*(bias - 0.5*amp*sin(2*pi*{tone:g}*time))
rcpa    cpa    0      1g
rcpb    cpb    0      1g
icla    cla    0      0
iclb    clb    0      0
rcla    cla    0      1g
rclb    clb    0      1g
cw_cpa  cpa    0      40f
cw_cpb  cpb    0      40f
cw_cla  cla    0      40f
cw_clb  clb    0      40f
cw_det  det    0      30f
cw_hold hold   0      10f
vsenv   env    mid    0
cenv    env    0      2p
cw_env  env    0      50f
* the difference of the two copies reaches out through the halves, and
* their common part only through the halves' mismatch
hsa     sa     0      vpina  1
hsense  sense  sa     vpinb  -1
hca     ca     0      vpina  1
hcommon common ca     vpinb  1
"""


def deck(title, body, control, nodesets=()):
    lines = [f"* {title}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             body, *nodesets, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tag(bias):
    return f"{1e9 * bias:.0f}n"


def amplitude_name(amplitude):
    return f"{1e6 * amplitude:g}u" if amplitude >= 1e-6 else tag(amplitude)


def sensitivities(devices, read_out):
    """Control lines that offset each group's threshold in turn and print out."""
    lines = ["op", *read_out("nominal")]
    for index, (_label, _kind, _area, paths) in enumerate(devices):
        for unit, path in enumerate(paths):
            lines += [f"let nominal = @{path}[delvto]", f"set keep{unit} = $&nominal",
                      f"let shifted = nominal + {OFFSET_V:g}", f"alter @{path}[delvto] = $&shifted"]
        lines += ["op", *read_out(str(index))]
        lines += [f"alter @{path}[delvto] = $keep{unit}" for unit, path in enumerate(paths)]
        lines.append("destroy all")
    return lines


def echo(name, vectors):
    return [f"let {variable} = {vector}" for variable, vector in vectors] + \
           [f"echo \"{name} " + " ".join(f"$&{variable}" for variable, _ in vectors) + "\""]


# =============================================================================
# Runs
# =============================================================================

def simulate(folder, text):
    """Run one deck in its own folder and return its printed lines."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasError(f"{folder.name}: ngspice ran past {TIMEOUT} s") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    failed = re.search(r"^(Error|.*\berror\b.*|.*singular matrix.*|.*Timestep too small.*)$",
                       result.stdout + result.stderr, re.M | re.I)
    if result.returncode != 0 or failed:
        raise MeasError(f"{folder.name}: ngspice failed (exit {result.returncode}): "
                        f"{failed.group(0) if failed else 'see run.log'}")
    return result.stdout.splitlines()


def printed(lines, name, count):
    """Values of every line "name key v1 v2 ..." by key."""
    found = {}
    for line in lines:
        words = line.split()
        if len(words) == count + 2 and words[0] == name:
            try:
                found[words[1]] = [float(word) for word in words[2:]]
            except ValueError:
                raise MeasError(f"unparsed line: {line}") from None
    return found


def node_voltages(path):
    """.nodeset lines from a `print all` file, internal device nodes left out."""
    lines = []
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition(" = ")
        name = name.strip()
        if not value or "#" in name or name.startswith("m."):
            continue
        lines.append(f".nodeset v({name})={float(value):.9g}")
    if not lines:
        raise MeasError(f"{path}: no node voltages")
    return lines


# ------------------------------------------------------------ filter
def run_filter(work):
    """Operating points at every bias, then the transfers and noise of each
    noise bias in a deck of its own that starts from that bias's nodes."""
    points = sorted(set(NOISE_BIASES) | set(STEP))
    control = []
    for bias in points:
        # nodes first, before echo adds vectors that are not nodes
        control += [f"alter iibias dc = {bias:g}", "op", f"print all > nodes_{tag(bias)}.txt",
                    *echo(f"op {tag(bias)}", [("o", "i(vsout)"), ("ya", "i(vsa)"), ("yb", "i(vsb)"),
                                               ("ca", "i(vcpa)"), ("cb", "i(vcpb)"),
                                               ("va", "v(inp)"), ("vb", "v(inn)"),
                                               ("ia", "i(vbpa)"), ("ib", "i(vbpb)")])]
    circuit = FILTER.format(supply=SUPPLY, sense=SENSE)
    lines = simulate(work, deck("filter at constant biases", circuit, control))
    ops = printed(lines, "op", 9)
    missing = [tag(bias) for bias in points if tag(bias) not in ops]
    if missing:
        raise MeasError(f"filter: no operating point at {', '.join(missing)}")

    # The nodesets only start each analysis's own operating point near the
    # one found above; every ac and noise run still solves it to the usual
    # tolerances. Each deck runs in a folder of its own and writes its
    # results beside the operating points.
    for bias in NOISE_BIASES:
        name = tag(bias)
        control = [f"alter iibias dc = {bias:g}",
                   "alter iinp acmag = 1", "alter iinn acmag = 0",
                   f"ac {NOISE_SWEEP}", "let h = i(vsout)", f"wrdata ../pin_a_{name}.txt h",
                   "alter iinp acmag = 0", "alter iinn acmag = 1",
                   f"ac {NOISE_SWEEP}", "let h = i(vsout)", f"wrdata ../pin_b_{name}.txt h",
                   "alter iinp acmag = 1", "alter iinn acmag = 0",
                   "destroy all", f"noise v(sense) iinp {NOISE_SWEEP} 1",
                   "setplot noise1", f"wrdata ../noise_{name}.txt all", "destroy all"]
        simulate(work / f"at_{name}", deck(f"filter transfers and noise at {name}", circuit, control,
                                           node_voltages(work / f"nodes_{name}.txt")))
    return ops


def run_filter_offsets(work, bias, devices):
    nodesets = node_voltages(work.parent / "filter" / f"nodes_{tag(bias)}.txt")
    control = [f"alter iibias dc = {bias:g}",
               *sensitivities(devices, lambda name: echo(f"out {name}", [("o", "i(vsout)")]))]
    circuit = FILTER.format(supply=SUPPLY, sense=SENSE)
    lines = simulate(work, deck(f"filter threshold offsets at {tag(bias)}", circuit, control, nodesets))
    return printed(lines, "out", 1)


# ------------------------------------------------------------ output stage
def run_output(work, ops, devices):
    control = []
    for bias in STEP:
        ya, yb = ops[tag(bias)][1:3]
        control += [f"alter isa dc = {ya:.9g}", f"alter isb dc = {yb:.9g}",
                    *sensitivities(devices, lambda name, b=bias: echo(f"out {tag(b)}.{name}",
                                                                      [("o", "i(vsout)")]))]
    for bias in NOISE_BIASES:
        ya, yb = ops[tag(bias)][1:3]
        control += [f"alter isa dc = {ya:.9g}", f"alter isb dc = {yb:.9g}",
                    "destroy all", f"noise v(sense) isa {NOISE_SWEEP} 1",
                    "setplot noise1", f"wrdata noise_{tag(bias)}.txt all", "destroy all"]
    lines = simulate(work, deck("output stage", OUTPUT.format(supply=SUPPLY, sense=SENSE), control))
    return printed(lines, "out", 1)


# ------------------------------------------------------------ bias mirror and detector
def run_mirror(work, ops, devices, ratio):
    control = []
    for bias in STEP:
        control += [f"alter iibias dc = {bias:g}", f"alter vpin dc = {ops[tag(bias)][5]:.9g}",
                    *sensitivities(devices, lambda name, b=bias: echo(
                        f"pins {tag(b)}.{name}", [("d", "i(vpina) - i(vpinb)")]))]
    for bias in NOISE_BIASES:
        control += [f"alter iibias dc = {bias:g}", f"alter vpin dc = {ops[tag(bias)][5]:.9g}",
                    "destroy all", f"noise v(sense) iibias {NOISE_SWEEP} 1",
                    "setplot noise1", f"wrdata noise_{tag(bias)}.txt all", "destroy all"]

    # detector closed, copies of a tone at each amplitude; the copies carry the
    # settled bias as common mode, which the detector takes out. reset drops
    # every alter, so the sources are set again after it.
    control.append("save i(vsenv)")
    for index, amplitude in enumerate(DETECTOR):
        common = max(amplitude, QUIET)
        control += [f"alterparam ratio = {ratio(common):.9g}", f"alterparam bias = {common:g}",
                    f"alterparam amp = {amplitude:g}", "reset",
                    f"alter vdynsrc dc = {os.environ['SIGNOFF_VDD']}", "alter iibias dc = 0",
                    f"alter vpin dc = {ops[tag(QUIET)][5]:.9g}",
                    f"tran 2u {SETTLE[1]:g} 0 5u", "let ienv = i(vsenv)",
                    f"wrdata env_{index}.txt ienv", "destroy all"]

    # detector closed at its floor with no tone, for the noise that it puts
    # on both pins alike
    control += [f"alterparam ratio = {ratio(QUIET):.9g}", f"alterparam bias = {QUIET:g}",
                "alterparam amp = 0", "reset", f"alter vdynsrc dc = {os.environ['SIGNOFF_VDD']}",
                "alter iibias dc = 0", f"alter vpin dc = {ops[tag(QUIET)][5]:.9g}", "op",
                *echo("closed floor", [("e", "i(vsenv)")]),
                "destroy all", f"noise v(common) iibias {NOISE_SWEEP} 1",
                "setplot noise1", "wrdata noise_closed.txt all", "destroy all"]
    lines = simulate(work, deck("bias mirror and detector", MIRROR.format(supply=SUPPLY, tone=TONE), control))
    closed = printed(lines, "closed", 1)
    if "floor" not in closed:
        raise MeasError("mirror: no operating point with the detector closed")
    return printed(lines, "pins", 1), closed["floor"][0]


# ------------------------------------------------------------ transistor reference
def run_reference(work, amplitude):
    text = (ROOT / "benches/snr.inc").read_text().replace("$ROOT", str(ROOT))
    body = f".param amp={amplitude:g}\n{text}"
    lines = [f"* transistor SNR at {tag(amplitude)}", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}", body, ".end"]
    simulate(work, "\n".join(lines) + "\n")
    options = argparse.Namespace(iout="iout", noise="onoise_spectrum", freq=TONE, amp=amplitude,
                                 periods=5, flo=channel.BAND[0], fhi=channel.BAND[1])
    return transistor_snr(options, work)["snr_db"]


# =============================================================================
# Model parameters from the runs
# =============================================================================

def block_densities(folder, blocks, runs=None):
    """Frequency and, per counted block, power density rows over the noise biases (or named runs)."""
    frequency = None
    rows = {}
    for run in runs or [tag(bias) for bias in NOISE_BIASES]:
        f, vectors = load(folder / f"noise_{run}.txt")
        if frequency is not None and (len(f) != len(frequency) or not np.allclose(f, frequency)):
            raise MeasError(f"{folder.name}: noise runs have different frequencies")
        frequency = f
        names = {name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"}
        sums = {block: np.zeros_like(f) for block in set(blocks.values())}
        counted = 0
        for name in names:
            if parent(name, names) is not None:
                continue
            owner = re.sub(r"^onoise[._](m\.)?", "", name).split(".")[0].split("_")[0]
            if owner in blocks:
                sums[blocks[owner]] += np.abs(vectors[name]) ** 2
                counted += 1
        if counted == 0:
            raise MeasError(f"{folder.name}: no noise of {', '.join(sorted(set(blocks.values())))}")
        for block, psd in sums.items():
            rows.setdefault(block, []).append(psd)
    return frequency, {block: np.array(psd) for block, psd in rows.items()}


def pin_transfer(folder, frequency):
    """|H| from one pin to out (the halves' mean), |H| of a current into both pins, and the gain at the tone."""
    magnitudes, commons, gains = [], [], []
    for bias in NOISE_BIASES:
        f, (a,) = read(folder / f"pin_a_{tag(bias)}.txt", ["h"], kind="complex")
        _, (b,) = read(folder / f"pin_b_{tag(bias)}.txt", ["h"], kind="complex")
        # .ac and .noise place their points a little differently
        if f[0] > frequency[0] * (1 + 1e-3) or f[-1] < frequency[-1] * (1 - 1e-3):
            raise MeasError("the transfer does not span the noise run's frequencies")
        differential = (a - b) / 2
        magnitudes.append(np.interp(np.log(frequency), np.log(f), np.abs(differential)))
        commons.append(np.interp(np.log(frequency), np.log(f), np.abs(a + b)))
        gains.append(magnitude_at(f, differential, TONE))
    return np.array(magnitudes), np.array(commons), np.array(gains)


def detector_points(folder):
    biases = []
    for index, _amplitude in enumerate(DETECTOR):
        t, (ienv,) = read(folder / f"env_{index}.txt", ["ienv"])
        biases.append(time_mean(t, ienv, *SETTLE))
    return np.array(biases)


def offsets(found, devices, prefix=""):
    """Changes of a printed figure per group against the nominal run."""
    key = f"{prefix}nominal"
    if key not in found:
        raise MeasError(f"no nominal point {key}")
    nominal = found[key][0]
    changes = []
    for index in range(len(devices)):
        if f"{prefix}{index}" not in found:
            raise MeasError(f"no point for group {devices[index][0]}")
        changes.append(found[f"{prefix}{index}"][0] - nominal)
    return np.array(changes)


# =============================================================================
# Figures
# =============================================================================

def figures(folder):
    cells = subcircuits(os.environ["SIGNOFF_NETLIST"])
    core = groups(cells, "xcore", "faglog_core", merge=True)
    inputs = groups(cells, "xina", "faglog_input", False) + groups(cells, "xinb", "faglog_input", False)
    output = groups(cells, "xout", "faglog_output", False)
    mirror = groups(cells, "xbias", "faglog_biasmirror", False)
    filter_groups = core + inputs

    with ThreadPoolExecutor(WORKERS) as pool:
        references = {amplitude: pool.submit(run_reference, folder / f"snr_{tag(amplitude)}", amplitude)
                      for amplitude in REFERENCES}
        ops = run_filter(folder / "filter")
        # copy current over the pin's bias current; the copies sink current
        # from the detector, so i(vcpa) is negative
        ratios = {bias: -ops[tag(bias)][3] / ops[tag(bias)][7] for bias in NOISE_BIASES}
        if min(ratios.values()) <= 0:
            raise MeasError(f"copy ratio {min(ratios.values()):g} is not positive")

        def ratio(bias):
            return float(channel.transfer(list(ratios), list(ratios.values()), bias))

        low = pool.submit(run_filter_offsets, folder / "offsets_low", STEP[0], filter_groups)
        high = pool.submit(run_filter_offsets, folder / "offsets_high", STEP[1], filter_groups)
        stage = pool.submit(run_output, folder / "output", ops, output)
        pins, closed_floor = run_mirror(folder / "mirror", ops, mirror, ratio)
        low, high, stage = low.result(), high.result(), stage.result()
        measured = {amplitude: future.result() for amplitude, future in references.items()}

    result = {}

    # detector law
    env = detector_points(folder / "mirror")
    floor = env[0]
    slope, offset, error = channel.fit_detector(DETECTOR[1:], env[1:], floor)
    result.update(detector_floor_na=1e9 * floor, detector_slope=slope, detector_offset_na=1e9 * offset,
                  detector_fit_error_pct=100 * error)

    # block noise laws and transfers
    frequency, filter_rows = block_densities(folder / "filter", FILTER_BLOCKS)
    _, output_rows = block_densities(folder / "output", OUTPUT_BLOCKS)
    _, mirror_rows = block_densities(folder / "mirror", MIRROR_BLOCKS)
    transfer_rows, common_rows, gains = pin_transfer(folder / "filter", frequency)

    def reach(bias):
        return channel.transfer(NOISE_BIASES, transfer_rows, bias)

    blocks = {}
    for rows, carried in ((filter_rows, None), (output_rows, None), (mirror_rows, reach)):
        for block, psd in rows.items():
            blocks[block if carried is None else f"{block}_pins"] = (NOISE_BIASES, psd, carried)

    def gain(bias):
        return float(channel.transfer(NOISE_BIASES, gains, bias))

    def snr(amplitude, bias):
        power, shares = channel.output_noise(frequency, blocks, bias)
        return channel.snr_db(amplitude, gain(bias), power), power, shares

    # SNR against amplitude
    def settled(amplitude):
        return channel.measured_bias(amplitude, DETECTOR, env, slope, offset)

    dynamic = settled(SWEEP)
    constant = float(settled(2e-6))
    snr_dynamic = np.array([snr(a, b)[0] for a, b in zip(SWEEP, dynamic)])
    snr_constant = np.array([snr(a, constant)[0] for a in SWEEP])
    np.savetxt(folder / "model_snr.txt", np.column_stack((SWEEP, dynamic, snr_dynamic, snr_constant)),
               header="amplitude_a bias_a snr_dynamic_db snr_constant_db", fmt="%.6e")

    judged = (SWEEP >= 10e-9 * (1 - 1e-9)) & (SWEEP <= 2e-6 * (1 + 1e-9))
    result["snr_min_db"] = snr_dynamic[judged].min()
    span = channel.span_db(SWEEP, snr_dynamic, max(REFERENCES))
    if span is not None:
        result["span_db"] = span

    for amplitude in PRINTED:
        name = amplitude_name(amplitude)
        bias = float(settled(amplitude))
        model, power, shares = snr(amplitude, bias)
        result[f"ib_model_{name}_na"] = 1e9 * bias
        result[f"snr_model_{name}_db"] = model
        if amplitude in measured:
            result[f"snr_tran_{name}_db"] = measured[amplitude]
        result[f"snr_const_{name}_db"] = snr(amplitude, constant)[0]
        for block, share in sorted(shares.items()):
            result[f"noise_{block}_{name}_pa"] = 1e12 * math.sqrt(share)
    result["const_bias_na"] = 1e9 * constant
    result["snr_error_db"] = abs(result["snr_model_10n_db"] - result["snr_tran_10n_db"])
    result["snr_error_2u_db"] = abs(result["snr_model_2u_db"] - result["snr_tran_2u_db"])

    # bias feedthrough
    first, second = tag(STEP[0]), tag(STEP[1])
    # each half's output over the bias mirror's copy into its pin
    for bias in STEP:
        _out, ya, yb, _ca, _cb, _va, _vb, ia, ib = ops[tag(bias)]
        result[f"gain_a_{tag(bias)}"] = ya / ia
        result[f"gain_b_{tag(bias)}"] = yb / ib
    step = STEP[1]
    out_low, out_high = ops[first][0], ops[second][0]
    systematic = channel.systematic_feedthrough(out_low, out_high, step)

    sensitivity = list(channel.sensitivity(offsets(low, filter_groups), offsets(high, filter_groups),
                                           step, OFFSET_V))
    sensitivity += list(channel.sensitivity(offsets(stage, output, f"{first}."),
                                            offsets(stage, output, f"{second}."), step, OFFSET_V))
    sensitivity += list(channel.sensitivity(gain(STEP[0]) * offsets(pins, mirror, f"{first}."),
                                            gain(STEP[1]) * offsets(pins, mirror, f"{second}."),
                                            step, OFFSET_V))
    every = filter_groups + output + mirror
    sigmas = [channel.threshold_sigma(avt(kind), area) for _label, kind, area, _paths in every]
    sigma = channel.feedthrough_sigma(sensitivity, sigmas)
    result["feedthrough_sys_pct"] = systematic
    result["feedthrough_sigma_pct"] = sigma
    result["feedthrough_pct"] = abs(systematic) + 3 * sigma

    # detector noise, common to both pins, at the floor: what the halves'
    # nominal difference passes, and a bound from the predicted feedthrough
    if abs(closed_floor / floor - 1) > 0.1:
        raise MeasError(f"detector closed at rest holds env at {closed_floor:g} A, off its floor {floor:g} A")
    _, closed_rows = block_densities(folder / "mirror", {"xdet": "detector"}, ["closed"])
    per_pin = closed_rows["detector"][0] / 4
    common = channel.transfer(NOISE_BIASES, common_rows, floor)
    result["noise_detector_pins_pa"] = 1e12 * math.sqrt(channel.integrate(frequency, per_pin))
    result["noise_detector_out_pa"] = 1e12 * math.sqrt(channel.integrate(frequency, per_pin * common ** 2))
    result["noise_detector_bound_pa"] = result["noise_detector_pins_pa"] * result["feedthrough_pct"] / 100

    contributions = sorted(zip(every, sensitivity, sigmas), key=lambda item: -abs(item[1] * item[2]))
    with open(folder / "model_feedthrough.txt", "w") as table:
        table.write("# group kind area_um2 sensitivity_pct_per_mv sigma_mv sigma_pct\n")
        for (label, kind, area, _paths), sens, sig in contributions:
            table.write(f"{label} {kind} {area:.1f} {1e-3 * sens:.5f} {1e3 * sig:.4f} {abs(sens * sig):.5f}\n")
    return result


def avt(kind):
    if kind not in AVT:
        raise MeasError(f"no threshold mismatch coefficient for {kind}")
    return AVT[kind]


def main():
    try:
        for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if not os.environ.get(variable):
                raise MeasError(f"{variable} is not set")
        printed = lines(figures(Path(os.environ["SIGNOFF_DIR"])))
    except MeasError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    print("\n".join(printed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
