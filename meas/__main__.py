# -----------------------------------------------------------------------------
# __main__.py  Command line for the testbench figures
# -----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .benches import (ac, attack, channel, feedthrough, gain, idle, lines, phase_margins,
                      release, snr, startup, supply, thd, tuning)
from .reader import MeasError


# =============================================================================
# Command line
# =============================================================================

def floats(text):
    return [float(item) for item in text.split(",") if item]


def integers(text):
    return [int(item) for item in text.split(",") if item]


def words(text):
    return [item for item in text.split(",") if item]


INPUT_BIASES = words("3n,4n,5n,6.3n,8n,10n,13n,16n,20n,25n,32n,40n,50n,63n,79n,100n,126n,158n,200n,251n,"
                     "316n,398n,501n,631n,794n,1000n,1259n,1585n,1995n,2512n,3162n,4000n")

BENCHES = {
    "channel":     (channel,                [("--iout", str, "iout"), ("--freq", float, 1e3),
                                             ("--amp", float, 200e-9), ("--periods", int, 5)]),
    "ac":          (ac,                     [("--iout", str, "iout"), ("--target", float, 6e3)]),
    "gain":        (gain,                   [("--iout", str, "iout"), ("--freq", float, 1e3),
                                             ("--tags", words, ["3n", "4n", "6n", "8n", "13n", "20n", "50n", "100n", "300n", "1u",
                                                                "2u", "4u"])]),
    "snr":         (snr,                    [("--iout", str, "iout"), ("--noise", str, "onoise_spectrum"),
                                             ("--freq", float, 1e3), ("--amp", float, 10e-9),
                                             ("--periods", int, 5), ("--flo", float, 100.0),
                                             ("--fhi", float, 6000.0)]),
    "thd":         (thd,                    [("--iout", str, "iout"), ("--f1", float, 1e3),
                                             ("--f2", float, 5.5e3), ("--start", float, 10e-3),
                                             ("--periods", int, 10), ("--harmonics", int, 9)]),
    "feedthrough": (feedthrough,            [("--iout", str, "iout"), ("--tstep", float, 1e-3),
                                             ("--inew", float, 1e-6), ("--window", float, 2e-3),
                                             ("--before", float, 0.1e-3), ("--last", float, 0.5e-3)]),
    "attack":      (attack,                 [("--ienv", str, "ienv"), ("--tstep", float, 2e-3),
                                             ("--final", float, 3e-3), ("--steps", integers, [1, 2])]),
    "startup":     (startup,                [("--ienv", str, "ienv"), ("--ivdd", str, "ivdd"),
                                             ("--cases", words, ["fast", "slow"]),
                                             ("--ramp", floats, [10e-6, 1e-3]),
                                             ("--tref", float, 20e-3), ("--tol", float, 0.1),
                                             ("--span", float, 1e-3), ("--drift", float, 0.01)]),
    "idle":        (idle,                   [("--ivdd", str, "ivdd"), ("--last", float, 0.5e-3)]),
    "pm_input":    (phase_margins("pmin", inband=True),
                                            [("--va", str, "va"), ("--vb", str, "vb"), ("--ia", str, "ia"),
                                             ("--tags", words, INPUT_BIASES)]),
    "pm_detector": (phase_margins("pmdet"), [("--va", str, "va"), ("--vb", str, "vb"), ("--ia", str, "ia"),
                                             ("--tags", words, ["p50n", "n50n", "p2u", "n2u"])]),
    "pm_ref":      (phase_margins("pmref"), [("--va", str, "va"), ("--vb", str, "vb"), ("--ia", str, "ia"),
                                             ("--tags", words, ["3n", "20n", "4u"])]),
    "release":     (release,                [("--ienv", str, "ienv"), ("--tup", float, 15e-3),
                                             ("--tdown", float, 30e-3), ("--span", float, 2e-3),
                                             ("--drift", float, 0.01), ("--tol", float, 0.1),
                                             ("--trim", float, 0.2)]),
    "tuning":      (tuning,                 [("--iout", str, "iout"),
                                             ("--tags", words, ["25n", "37.5n", "50n", "75n", "100n",
                                                                "125n", "150n"]),
                                             ("--reference", str, "100n")]),
    "supply":      (supply,                 [("--iout", str, "iout"), ("--ipin", str, "ipin"),
                                             ("--cases", words, ["floor", "1u"]),
                                             ("--freqs", floats, [100.0, 1e3, 1e4, 1e5]),
                                             ("--flo", float, 100.0), ("--fhi", float, 1e5)]),
}


def parser():
    top = argparse.ArgumentParser(prog="python3 -m meas",
                                  description="Print the figures of one faglog testbench run.")
    benches = top.add_subparsers(dest="bench", metavar="BENCH", required=True)
    for name, (function, options) in BENCHES.items():
        bench = benches.add_parser(name)
        bench.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
        for option, kind, default in options:
            bench.add_argument(option, type=kind, default=default, help=f"default {default}")
        bench.set_defaults(function=function)
    return top


def run_folder(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasError("no --dir given and SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasError(f"run folder {folder} does not exist")
    return Path(folder)


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        with np.errstate(divide="ignore", invalid="ignore"):
            printed = lines(args.function(args, run_folder(args.dir)))
    except MeasError as error:
        print(f"meas {args.bench}: {error}", file=sys.stderr)
        return 2
    except (ArithmeticError, ValueError, IndexError) as error:
        print(f"meas {args.bench}: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    print("\n".join(printed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
