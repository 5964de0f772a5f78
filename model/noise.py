# -----------------------------------------------------------------------------
# noise.py  Output noise contributions of every device at 10 nA
# -----------------------------------------------------------------------------
"""Output noise of every device of the channel at the settled 10 nA bias.

The channel is held at a constant bias (dyn = 0, ibias at the value that the
snr10n testbench settles to) and .noise of the sensed out current is run with
the bench's own sweep. Each noise generator's output density is integrated
over the bench's band with the bench's own rule, so the device powers add up
to the bench's integrated noise.
"""

import argparse
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import MeasError, read                                  # noqa: E402
from meas.signals import window                                   # noqa: E402
from model.mismatch import CORNERS, header                        # noqa: E402

# settled bias, integrated noise and signal of the snr10n bench in the sign-off run of
# this revision (extracted core); the devices of the schematic core here add up to
# within TOLERANCE of that noise
SETTLED = {"tt":      (10.668e-9, 2.6343e-11, 7.1452e-9),
           "ss_cold": (9.4963e-9, 2.2894e-11, 7.1859e-9),
           "ff_hot":  (11.932e-9, 3.0667e-11, 7.3704e-9)}

SWEEP     = "dec 40 50 10k"
BAND      = (100.0, 6000.0)
TOLERANCE = 0.03
FLICKER   = "1overf"
TOTAL     = "onoise_spectrum"
SKIPPED   = {"frequency", "inoise_spectrum"}


# =============================================================================
# Deck
# =============================================================================

def deck(corner, bias):
    cells = "\n".join(f".include {path}" for path in sorted((ROOT / "build/xschem").glob("*.spice")))
    bench = (ROOT / "benches/env.inc").read_text()
    lines = [f"* noise contributions at {corner}", header(corner), cells,
             f".include {ROOT}/spice/faglog.spice", bench,
             "xdut    vdd 0 inp inn out env itune ibias dyn faglog",
             "vdd     vdd    0      {vdd}",
             "vdynsrc dynsrc 0      0",
             f"iibias  vdd    ibias  {bias:.6g}",
             "iinp    mid    inp    dc 0 ac 1",
             "iinn    mid    inn    0",
             "hsense  sense  0      vsout  1",
             ".control",
             "set num_threads=1",
             "set numdgt=10",
             "set wr_singlescale",
             "set wr_vecnames",
             # the summary count of 1 keeps one density vector for each generator
             f"noise v(sense) iinp {SWEEP} 1",
             "setplot noise1",
             "wrdata spectra.txt all",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner, bias):
    """Frequency and a dict of output noise densities (A/rtHz) by vector name."""
    if not list((ROOT / "build/xschem").glob("*.spice")):
        raise SystemExit("noise: no cell netlists; run `make netlist` first")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "noise.sp"
        path.write_text(deck(corner, bias))
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                                cwd=folder, timeout=600)
        try:
            frequency, vectors = load(Path(folder) / "spectra.txt")
        except MeasError as error:
            sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
            raise SystemExit(f"noise: the noise run failed (exit {result.returncode}): {error}")
    if result.returncode != 0:
        sys.stderr.write(result.stderr[-3000:])
        raise SystemExit(f"noise: ngspice exit {result.returncode}")
    return frequency, vectors


def load(path):
    """Frequency and every vector of a wrdata file, by name."""
    try:
        first = Path(path).read_text().split("\n", 1)[0]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasError(f"{path}: cannot read ({error})") from None
    names = first.split()[1:]
    if not names:
        raise MeasError(f"{path}: no vectors in the header")
    frequency, vectors = read(path, names)
    return frequency, dict(zip(names, vectors))


# =============================================================================
# Contributions
# =============================================================================

def integrate(frequency, density, low, high):
    """Integrated power of a density over [low, high], as the snr figure does."""
    band, power = window(frequency, np.abs(density) ** 2, low, high)
    return float(np.trapezoid(power, band))


def parent(name, names):
    """The device vector that name is a part of, or None for a device's own."""
    for separator in (".", "_"):
        head = name.rpartition(separator)[0]
        if head in names:
            return head
    return None


def label(vector):
    """(cell, device, model) of a device vector such as onoise.m.xdut.xch.xcore.xeb.msky130_fd_pr__nfet_01v8."""
    name = re.sub(r"^onoise[._]", "", vector)
    found = re.match(r"^m\.xdut\.xch\.(\w+)\.(\w+)\.msky130_fd_pr__(\w+)$", name)
    if found:
        return found.groups()
    found = re.match(r"^(\w)\.?xdut\.xch\.(\w+)\.(\w+)$", name)
    if found:
        return found.group(2), found.group(3), found.group(1)
    if "xdut" in name:
        raise MeasError(f"noise vector {vector} is not a device of a cell")
    return "bench", name, {"r": "resistor"}.get(name[0], name[0])


def contributions(frequency, vectors, low=BAND[0], high=BAND[1]):
    """Rows (cell, device, model, power, flicker power) sorted by power, and the total power.

    Powers are in A^2 over [low, high]. The total is the integral of the
    onoise_spectrum vector, checked against the sum of the devices.
    """
    if TOTAL not in vectors:
        raise MeasError(f"no vector {TOTAL}")
    total = integrate(frequency, vectors[TOTAL], low, high)
    if not total > 0:
        raise MeasError(f"integrated total noise is {total:g} A^2")

    names = set(vectors) - SKIPPED - {TOTAL}
    devices = {name: [] for name in names if parent(name, names) is None}
    for name in names - set(devices):
        devices[parent(name, names)].append(name)
    if not devices:
        raise MeasError("no device noise vectors")

    rows = []
    for name, parts in devices.items():
        power = integrate(frequency, vectors[name], low, high)
        flicker = sum(integrate(frequency, vectors[part], low, high)
                      for part in parts if part.endswith(FLICKER))
        if parts:
            sum_of_parts = sum(integrate(frequency, vectors[part], low, high) for part in parts)
            if abs(sum_of_parts - power) > TOLERANCE * power + 1e-6 * total:
                raise MeasError(f"{name}: parts add to {sum_of_parts:.4g} A^2, device reads {power:.4g} A^2")
        rows.append((*label(name), power, flicker))
    rows.sort(key=lambda row: (-row[3], row[0], row[1]))

    summed = sum(row[3] for row in rows)
    if abs(summed - total) > TOLERANCE * total:
        raise MeasError(f"devices add to {math.sqrt(summed):.4g} A rms, total reads {math.sqrt(total):.4g} A rms")
    return rows, total


def by_cell(rows):
    """(cell, power, flicker power, count) for each cell, sorted by power."""
    cells = {}
    for cell, _device, _model, power, flicker in rows:
        entry = cells.setdefault(cell, [0.0, 0.0, 0])
        entry[0] += power
        entry[1] += flicker
        entry[2] += 1
    return sorted(((cell, *entry) for cell, entry in cells.items()), key=lambda row: (-row[1], row[0]))


# =============================================================================
# Table
# =============================================================================

def rst_table(titles, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(titles, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(title.ljust(width) for title, width in zip(titles, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(item).rjust(width) if index else str(item).ljust(width)
                               for index, (item, width) in enumerate(zip(row, widths))).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def pico(power):
    return f"{1e12 * math.sqrt(power):.2f}"


def report(corner, bias, rows, total, bench, signal, keep):
    summed = sum(row[3] for row in rows)
    flicker = sum(row[4] for row in rows)
    lines = [f"corner {corner}, constant bias {1e9 * bias:.2f} nA, band {BAND[0]:g} Hz to {BAND[1]:g} Hz",
             f"output noise {pico(summed)} pA rms from the devices, {pico(total)} pA rms from the spectrum, "
             f"{1e12 * bench:.2f} pA rms from the bench",
             f"flicker {100 * flicker / summed:.1f} % of the power, signal {1e9 * signal:.3f} nA rms, "
             f"SNR estimate {20 * math.log10(signal / math.sqrt(summed)):.1f} dB", ""]

    cells = [(cell, count, pico(power), f"{100 * power / summed:.1f}", f"{100 * part / power:.0f}")
             for cell, power, part, count in by_cell(rows)]
    lines += [rst_table(("Cell", "Devices", "pA rms", "Share %", "Flicker %"), cells), ""]

    devices = [(cell, device, model, pico(power), f"{100 * power / summed:.1f}",
                pico(part), pico(max(power - part, 0.0)))
               for cell, device, model, power, part in rows[:keep]]
    lines.append(rst_table(("Cell", "Device", "Model", "pA rms", "Share %", "Flicker pA", "White pA"),
                           devices))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--bias", type=float, help="constant bias in A (default: the settled snr10n bias)")
    parser.add_argument("--bench-noise", type=float, help="snr10n integrated noise in A rms to check against")
    parser.add_argument("--signal", type=float, help="snr10n signal in A rms for the SNR estimate")
    parser.add_argument("--keep", type=int, default=30, help="device rows printed")
    args = parser.parse_args(argv)

    defaults = SETTLED.get(args.corner)
    if defaults is None and None in (args.bias, args.bench_noise, args.signal):
        parser.error(f"no settled values stored for {args.corner}; give --bias, --bench-noise and --signal")
    bias, bench, signal = (given if given is not None else stored
                           for given, stored in zip((args.bias, args.bench_noise, args.signal),
                                                    defaults or (None,) * 3))

    frequency, vectors = simulate(args.corner, bias)
    try:
        rows, total = contributions(frequency, vectors)
    except MeasError as error:
        raise SystemExit(f"noise: {error}")

    # A stored bench figure that no longer matches means the circuit moved since it was read.
    summed = sum(row[3] for row in rows)
    if abs(math.sqrt(summed) / bench - 1) > TOLERANCE:
        print(report(args.corner, bias, rows, total, bench, signal, args.keep))
        raise SystemExit(f"noise: devices add to {math.sqrt(summed):.4g} A rms, the bench read {bench:.4g} A rms")
    print(report(args.corner, bias, rows, total, bench, signal, args.keep))


if __name__ == "__main__":
    main()
