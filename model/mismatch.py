# -----------------------------------------------------------------------------
# mismatch.py  Feedthrough contributions of device threshold mismatch
# -----------------------------------------------------------------------------
"""Sensitivity of the static bias feedthrough to each device's threshold.

Every MOS of the channel is offset by 1 mV of threshold (the instance's
delvto), one at a time, and the static feedthrough F = (out(1 uA) - out(100 nA))
/ 1 uA is taken from two operating points at constant bias with no input.
Its change per mV, times the device's threshold sigma A_VT / sqrt(W L mult)
from the kit, is the device's share of sigma(F). The shares add in squares.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# threshold mismatch coefficients of the kit (mV um), continuous/models_global.spice
AVT = {"nfet_01v8":     3.356,
       "nfet_01v8_lvt": 5.456,
       "nfet_03v3_nvt": 6.0,
       "nfet_05v0_nvt": 6.0,
       "pfet_01v8":     5.856,
       "pfet_01v8_lvt": 10.89}

CORNERS = {"tt":      ("tt", "nom", "nom", 1.8, 27),
           "tt_cold": ("tt", "nom", "nom", 1.8, 0),
           "ss_cold": ("ss", "high", "high", 1.62, 0),
           "ff_hot":  ("ff", "low", "low", 1.98, 70)}

STEP_MV = 1.0


# =============================================================================
# Netlist
# =============================================================================

def devices():
    """(path, kind, w, l, mult) of every MOS below faglog_loops."""
    cells = {}
    for netlist in sorted((ROOT / "build/xschem").glob("*.spice")):
        text = netlist.read_text().replace("\n+", " ")
        for match in re.finditer(r"^\.subckt (\S+)(.*?)^\.ends", text, re.M | re.S):
            name, body = match.groups()
            cells[name] = []
            for line in body.splitlines():
                found = re.match(r"^(X\S+)\s.*?sky130_fd_pr__([np]fet_\w+)\s+(.*)$", line, re.I)
                if not found:
                    continue
                instance, kind, params = found.groups()
                values = {key.lower(): value
                          for key, value in re.findall(r"\b(\w+)=([\d.eE+-]+)(?=\s|$)", params)}
                cells[name].append((instance.lower(), kind, float(values["w"]), float(values["l"]),
                                    int(values.get("mult", values.get("m", 1)))))

    top = (ROOT / "spice/faglog.spice").read_text()
    loops = re.search(r"^\.subckt faglog_loops.*?^\.ends", top, re.M | re.S).group(0)
    found = []
    for line in loops.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in cells:
            for instance, kind, w, l, mult in cells[words[-1]]:
                found.append((f"{words[0].lower()}.{instance}", kind, w, l, mult))
    if not found:
        raise SystemExit("mismatch: no devices found; run `make netlist` first")
    return found


def header(corner):
    process, res, cap, vdd, temp = CORNERS[corner]
    rescap = f"res_{ {'nom': 'typical'}.get(res, res) }__cap_{ {'nom': 'typical'}.get(cap, cap) }".replace(" ", "")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for part in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"):
        lines.append(f".include {KIT}/continuous/{part}.spice")
    lines += [f".include {KIT}/corners/{process}.spice",
              f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/{rescap}.spice",
              f".include {KIT}/rescap/{rescap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines)


def deck(corner, found, low, high):
    cells = "\n".join(f".include {path}" for path in sorted((ROOT / "build/xschem").glob("*.spice")))
    bench = (ROOT / "benches/env.inc").read_text()
    lines = [f"* mismatch sensitivities at {corner}", header(corner), cells,
             f".include {ROOT}/spice/faglog.spice", bench,
             "xdut vdd 0 inp inn out env itune ibias dyn faglog",
             "vdd vdd 0 {vdd}", "vdynsrc dynsrc 0 0", "iibias vdd ibias 100n",
             "iinp mid inp 0", "iinn mid inn 0",
             ".control", "set num_threads=1"]

    def points(tag):
        return [f"alter iibias dc = {low}", "op", "let out = i(vsout)", f"echo \"low {tag} $&out\"",
                f"alter iibias dc = {high}", "op", "let out = i(vsout)", f"echo \"high {tag} $&out\""]

    lines += points("nominal")
    for index, (path, kind, *_rest) in enumerate(found):
        model = f"@m.xdut.xch.{path}.msky130_fd_pr__{kind}[delvto]"
        # ops open new plots, so the value to restore is kept in a control variable
        lines += [f"let nominal = {model}", "set restore = $&nominal",
                  f"let offset = nominal + {STEP_MV * 1e-3}", f"alter {model} = $&offset"]
        lines += points(str(index))
        lines += [f"alter {model} = $restore"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# =============================================================================
# Table
# =============================================================================

def run(corner, low, high):
    found = devices()
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "sens.sp"
        path.write_text(deck(corner, found, low, high))
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                                cwd=folder, timeout=1800)
    low_points, high_points = {}, {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("low", "high"):
            (low_points if words[0] == "low" else high_points)[words[1]] = float(words[2])
    points = {tag: (low_points[tag], high_points[tag]) for tag in low_points if tag in high_points}
    if "nominal" not in points or len(points) != len(found) + 1:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise SystemExit(f"mismatch: {len(points)} of {len(found) + 1} operating point pairs read")

    def figure(tag):
        lo, hi = points[tag]
        return 100 * (hi - lo) / high

    nominal = figure("nominal")
    rows = []
    for index, (path, kind, w, l, mult) in enumerate(found):
        sensitivity = (figure(str(index)) - nominal) / STEP_MV
        sigma_mv = AVT[kind] / math.sqrt(w * l * mult)
        rows.append((path, kind, w, l, mult, sigma_mv, sensitivity, abs(sensitivity) * sigma_mv))
    rows.sort(key=lambda row: -row[-1])
    return nominal, rows


def table(corner, nominal, rows, keep):
    total = math.sqrt(sum(row[-1] ** 2 for row in rows))
    lines = [f"corner {corner}, static feedthrough without mismatch {nominal:.3f} %, "
             f"sigma {total:.3f} %, 3 sigma {3 * total:.2f} %", "",
             f"{'device':28s} {'type':14s} {'W':>6s} {'L':>6s} {'m':>3s} {'WLm um2':>8s} "
             f"{'sVT mV':>7s} {'%/mV':>8s} {'sigma %':>8s} {'share':>6s}"]
    for path, kind, w, l, mult, sigma_mv, sensitivity, part in rows[:keep]:
        lines.append(f"{path:28s} {kind:14s} {w:6g} {l:6g} {mult:3d} {w * l * mult:8.0f} "
                     f"{sigma_mv:7.3f} {sensitivity:8.3f} {part:8.3f} {100 * part ** 2 / total ** 2:5.1f}%")
    return "\n".join(lines)


def rst(corner, nominal, rows, keep):
    total = math.sqrt(sum(row[-1] ** 2 for row in rows))
    header = ("Device", "Type", "W x L (um) x m", "sigma VT (mV)", "F per mV (%)", "sigma F (%)", "Share")
    body = [(path, kind, f"{w:g} x {l:g} x {mult}", f"{sigma_mv:.3f}", f"{sensitivity:+.3f}",
             f"{part:.3f}", f"{100 * part ** 2 / total ** 2:.1f} %")
            for path, kind, w, l, mult, sigma_mv, sensitivity, part in rows[:keep]]
    rest = math.sqrt(sum(row[-1] ** 2 for row in rows[keep:]))
    body.append((f"{len(rows) - keep} others", "", "", "", "", f"{rest:.3f}",
                 f"{100 * rest ** 2 / total ** 2:.1f} %"))
    body.append(("all devices", "", "", "", "", f"{total:.3f}", "100 %"))
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines = [f"Corner {corner}: static feedthrough without mismatch {nominal:.3f} %, "
             f"sigma {total:.3f} %, three sigma {3 * total:.2f} %.", "", rule,
             "  ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in body]
    lines.append(rule)
    return "\n".join(line.rstrip() for line in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--low", type=float, default=100e-9)
    parser.add_argument("--high", type=float, default=1e-6)
    parser.add_argument("--keep", type=int, default=40, help="rows printed")
    parser.add_argument("--rst", action="store_true", help="print a reStructuredText table")
    args = parser.parse_args(argv)
    nominal, rows = run(args.corner, args.low, args.high)
    print((rst if args.rst else table)(args.corner, nominal, rows, args.keep))


if __name__ == "__main__":
    main()
