# -----------------------------------------------------------------------------
# test_noise.py  Tests of the noise contribution sums
# -----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from meas import MeasError                                        # noqa: E402
from model import noise                                           # noqa: E402

CORE = "onoise.m.xdut.xch.xcore.xea.msky130_fd_pr__nfet_01v8"
OUT = "onoise.m.xdut.xch.xout.xbob.msky130_fd_pr__nfet_01v8"
SPAN = 6000.0 - 100.0


def spectra(order):
    """Flat densities of two devices and a resistor, in the given order of devices."""
    frequency = np.geomspace(50, 10e3, 93)
    flat = np.ones_like(frequency)
    devices = {CORE: {"": 5e-13, ".1overf": 3e-13, ".id": 4e-13},
               OUT:  {"": 13e-13, ".1overf": 12e-13, ".id": 5e-13}}
    vectors = {}
    for name in order:
        for suffix, value in devices[name].items():
            vectors[name + suffix] = value * flat
    vectors["onoise_rinp"] = 1e-13 * flat
    vectors["onoise_rinp_thermal"] = 1e-13 * flat
    vectors["onoise_spectrum"] = math.sqrt(195e-26) * flat
    vectors["inoise_spectrum"] = 7e-13 * flat
    return frequency, vectors


# =============================================================================
# Sums and order
# =============================================================================

@pytest.mark.parametrize("order", [(CORE, OUT), (OUT, CORE)])
def test_rows_sorted_with_known_powers(order):
    rows, total = noise.contributions(*spectra(order))
    assert [row[:3] for row in rows] == [("xout", "xbob", "nfet_01v8"),
                                         ("xcore", "xea", "nfet_01v8"),
                                         ("bench", "rinp", "resistor")]
    assert rows[0][3] == pytest.approx(169e-26 * SPAN, rel=1e-9)
    assert rows[0][4] == pytest.approx(144e-26 * SPAN, rel=1e-9)
    assert rows[1][3] == pytest.approx(25e-26 * SPAN, rel=1e-9)
    assert rows[1][4] == pytest.approx(9e-26 * SPAN, rel=1e-9)
    assert rows[2][4] == 0
    assert total == pytest.approx(195e-26 * SPAN, rel=1e-9)


def test_flicker_integral_over_band():
    frequency, vectors = spectra((CORE, OUT))
    density = np.sqrt(1e-22 / frequency)
    assert noise.integrate(frequency, density, 100, 6000) == pytest.approx(1e-22 * math.log(60), rel=1e-3)


def test_cells_summed_and_sorted():
    rows = [("xcore", "xea", "nfet_01v8", 2.0, 1.0),
            ("xout", "xbob", "nfet_01v8", 3.0, 0.0),
            ("xcore", "xeb", "nfet_01v8", 2.0, 0.5)]
    assert noise.by_cell(rows) == [("xcore", 4.0, 1.5, 2), ("xout", 3.0, 0.0, 1)]
    assert noise.by_cell(rows[::-1]) == [("xcore", 4.0, 1.5, 2), ("xout", 3.0, 0.0, 1)]


def test_wrdata_case_file():
    frequency, vectors = noise.load(CASES / "noise_contributions.txt")
    rows, total = noise.contributions(frequency, vectors)
    assert [row[1] for row in rows] == ["xbob", "xea", "rinp"]
    assert math.sqrt(total) == pytest.approx(math.sqrt(195e-26 * SPAN), rel=1e-6)


# =============================================================================
# Failures
# =============================================================================

def test_missing_device_fails():
    frequency, vectors = spectra((CORE, OUT))
    for name in [name for name in vectors if name.startswith(OUT)]:
        del vectors[name]
    with pytest.raises(MeasError, match="devices add to"):
        noise.contributions(frequency, vectors)


def test_parts_not_adding_up_fail():
    frequency, vectors = spectra((CORE, OUT))
    vectors[CORE + ".id"] = 2 * vectors[CORE + ".id"]
    with pytest.raises(MeasError, match="parts add to"):
        noise.contributions(frequency, vectors)


def test_missing_total_fails():
    frequency, vectors = spectra((CORE, OUT))
    del vectors["onoise_spectrum"]
    with pytest.raises(MeasError, match="onoise_spectrum"):
        noise.contributions(frequency, vectors)


def test_zero_total_fails():
    frequency, vectors = spectra((CORE, OUT))
    vectors = {name: 0 * vector for name, vector in vectors.items()}
    with pytest.raises(MeasError, match="total"):
        noise.contributions(frequency, vectors)


def test_band_outside_sweep_fails():
    frequency, vectors = spectra((CORE, OUT))
    with pytest.raises(MeasError, match="outside"):
        noise.contributions(frequency, vectors, 10, 6000)


@pytest.mark.parametrize("case", ["garbled.txt", "empty.txt", "nan.txt", "absent.txt"])
def test_bad_file_fails(case):
    with pytest.raises(MeasError):
        noise.load(CASES / case)


def test_bench_mismatch_exits(monkeypatch, capsys):
    monkeypatch.setattr(noise, "simulate", lambda corner, bias: spectra((CORE, OUT)))
    assert noise.main(["--corner", "tt", "--bench-noise", str(math.sqrt(195e-26 * SPAN)),
                       "--signal", "1e-9"]) is None
    with pytest.raises(SystemExit) as stop:
        noise.main(["--corner", "tt", "--bench-noise", str(2 * math.sqrt(195e-26 * SPAN))])
    assert stop.value.code not in (0, None)
