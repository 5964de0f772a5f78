# -----------------------------------------------------------------------------
# test_model.py  Tests of the error-and-noise model's equations
# -----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from meas import MeasError                                        # noqa: E402
from model import bench, channel                                  # noqa: E402

Q = 1.602176634e-19
FREQUENCY = np.geomspace(50, 10e3, 93)
SPAN = channel.BAND[1] - channel.BAND[0]


def shot_block(exponent, biases=(15e-9, 200e-9, 4e-6), current=22e-9):
    """Flat densities 2 q I_k (I_b / I_k)^(exponent - 1) at each bias, as one block."""
    rows = [np.full_like(FREQUENCY, 2 * Q * current * (bias / current) ** exponent) for bias in biases]
    return biases, np.array(rows), None


# =============================================================================
# Noise and SNR
# =============================================================================

def test_shot_noise_through_flat_transfer():
    bias = 21.65e-9
    power, shares = channel.output_noise(FREQUENCY, {"core": shot_block(1)}, bias)
    assert power == pytest.approx(2 * Q * bias * SPAN, rel=1e-9)
    assert shares == {"core": pytest.approx(power, rel=1e-12)}
    expected = 10 * math.log10((10e-9) ** 2 / 2 / (2 * Q * bias * SPAN))
    assert channel.snr_db(10e-9, 1.0, power) == pytest.approx(expected, abs=1e-9)


def test_transfer_scales_a_block():
    bias = 1e-6
    half = lambda _bias: np.full_like(FREQUENCY, 0.5)                       # noqa: E731
    biases, rows, _ = shot_block(1)
    carried, _ = channel.output_noise(FREQUENCY, {"pins": (biases, rows, half)}, bias)
    direct, _ = channel.output_noise(FREQUENCY, {"pins": (biases, rows, None)}, bias)
    assert carried == pytest.approx(direct / 4, rel=1e-9)


@pytest.mark.parametrize("exponent, change", [(1, -10 * math.log10(2)), (2, -20 * math.log10(2))])
def test_double_current_moves_snr(exponent, change):
    blocks = {"core": shot_block(exponent)}
    first = channel.snr_db(1e-6, 1.0, channel.output_noise(FREQUENCY, blocks, 100e-9)[0])
    second = channel.snr_db(1e-6, 1.0, channel.output_noise(FREQUENCY, blocks, 200e-9)[0])
    assert second - first == pytest.approx(change, abs=1e-6)


def test_density_follows_local_exponent_and_extends_ends():
    biases = (10e-9, 100e-9, 1e-6)
    rows = np.array([[1.0], [10.0], [1000.0]])
    assert channel.density(biases, rows, 10 ** -7.5)[0] == pytest.approx(10 ** 0.5, rel=1e-9)
    assert channel.density(biases, rows, 10 ** -6.5)[0] == pytest.approx(100.0, rel=1e-9)
    assert channel.density(biases, rows, 10 ** -5.5)[0] == pytest.approx(1e4, rel=1e-9)
    assert channel.density(biases, rows, 5e-9)[0] == pytest.approx(0.5, rel=1e-9)


def test_density_rejects_bad_rows():
    with pytest.raises(MeasError):
        channel.density((1e-9, 2e-9), np.array([[1.0], [-1.0]]), 1.5e-9)
    with pytest.raises(MeasError):
        channel.density((2e-9, 1e-9), np.array([[1.0], [1.0]]), 1.5e-9)
    with pytest.raises(MeasError):
        channel.density((1e-9, 2e-9), np.array([[1.0], [np.nan]]), 1.5e-9)
    with pytest.raises(MeasError):
        channel.density((1e-9, 2e-9, 3e-9), np.array([[1.0], [1.0]]), 1.5e-9)


def test_zero_noise_fails():
    biases, rows, _ = shot_block(1)
    with pytest.raises(MeasError):
        channel.output_noise(FREQUENCY, {"core": (biases, 0 * rows, None)}, 1e-6)


def test_transfer_interpolates_in_log_bias():
    rows = np.array([[1.0, 2.0], [3.0, 6.0]])
    assert channel.transfer((10e-9, 1e-6), rows, 100e-9) == pytest.approx([2.0, 4.0])
    assert channel.transfer((1e-6, 10e-9), rows[::-1], 100e-9) == pytest.approx([2.0, 4.0])
    assert channel.transfer((10e-9, 1e-6), rows, 1e-3) == pytest.approx([3.0, 6.0])
    assert channel.transfer((10e-9, 1e-6), [1.0, 3.0], 100e-9) == pytest.approx(2.0)
    assert channel.transfer((1e-6, 10e-9), [3.0, 1.0], 1e-12) == pytest.approx(1.0)


# =============================================================================
# Detector law and span
# =============================================================================

def test_detector_law_recovered():
    amplitudes = np.array([50e-9, 200e-9, 1e-6, 2e-6, 4e-6])
    biases = 0.98 * amplitudes + 5e-9
    slope, offset, error = channel.fit_detector(amplitudes, biases, 21e-9)
    assert slope == pytest.approx(0.98, rel=1e-6)
    assert offset == pytest.approx(5e-9, rel=1e-4)
    assert error < 1e-9
    assert channel.bias(10e-9, 21e-9, slope, offset) == pytest.approx(21e-9)
    assert channel.bias(1e-6, 21e-9, slope, offset) == pytest.approx(0.985e-6, rel=1e-6)


def test_measured_bias_follows_the_tone_runs():
    amplitudes = [0, 10e-9, 50e-9, 1e-6]
    biases = [20e-9, 22e-9, 54e-9, 1.004e-6]
    assert channel.measured_bias(50e-9, amplitudes, biases, 1.0, 4e-9) == pytest.approx(54e-9)
    assert channel.measured_bias(5e-9, amplitudes, biases, 1.0, 4e-9) == pytest.approx(21e-9)
    assert channel.measured_bias(30e-9, amplitudes, biases, 1.0, 4e-9) == pytest.approx(38e-9)
    # above the last tone the law holds, not the last point
    assert channel.measured_bias(2e-6, amplitudes, biases, 1.0, 4e-9) == pytest.approx(2.004e-6)
    assert channel.measured_bias(4e-6, amplitudes, biases, 0.5, 4e-9) == pytest.approx(2.004e-6)


@pytest.mark.parametrize("amplitudes, biases", [([10e-9, 50e-9], [22e-9, 54e-9]),
                                                ([0, 50e-9, 10e-9], [20e-9, 54e-9, 22e-9]),
                                                ([0, 10e-9], [20e-9, float("nan")]),
                                                ([0, 10e-9], [20e-9, -22e-9]),
                                                ([0, 10e-9, 50e-9], [20e-9, 22e-9])])
def test_measured_bias_needs_ordered_points(amplitudes, biases):
    with pytest.raises(MeasError):
        channel.measured_bias(20e-9, amplitudes, biases, 1.0, 4e-9)


def test_detector_law_ignores_floor_points():
    amplitudes = np.array([5e-9, 10e-9, 200e-9, 1e-6, 4e-6])
    biases = np.array([21e-9, 21e-9, 400e-9, 2e-6, 8e-6])
    slope, offset, _ = channel.fit_detector(amplitudes, biases, 21e-9)
    assert slope == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("biases", [[21e-9, 22e-9, 23e-9, 24e-9], [0, 1e-6, 2e-6, 4e-6]])
def test_detector_law_without_points_fails(biases):
    with pytest.raises(MeasError):
        channel.fit_detector([10e-9, 1e-6, 2e-6, 4e-6], biases, 21e-9)


def test_span_read_down_from_top():
    amplitudes = np.unique(np.append(np.geomspace(1e-9, 4e-6, 37), 2e-6))
    snr = 40 + 10 * np.log10(amplitudes / 8e-9)
    span = channel.span_db(amplitudes, snr, 2e-6)
    lowest = amplitudes[amplitudes >= 8e-9 * (1 - 1e-9)][0]
    assert span == pytest.approx(20 * math.log10(2e-6 / lowest), abs=1e-6)
    order = np.random.default_rng(3).permutation(len(amplitudes))
    assert channel.span_db(amplitudes[order], snr[order], 2e-6) == pytest.approx(span)


def test_span_stops_at_a_dip():
    amplitudes = np.array([1e-9, 10e-9, 100e-9, 1e-6, 2e-6])
    assert channel.span_db(amplitudes, [45, 45, 39, 45, 45], 2e-6) == pytest.approx(20 * math.log10(2))
    assert channel.span_db(amplitudes, [45, 45, 45, 45, 39], 2e-6) is None


# =============================================================================
# Feedthrough
# =============================================================================

@pytest.mark.parametrize("gain_a, gain_b, expected", [(1.0, 0.5, 45.0), (0.5, 1.0, -45.0)])
def test_half_gain_difference(gain_a, gain_b, expected):
    low, high = 100e-9, 1e-6
    out = lambda bias: (gain_a - gain_b) * bias                              # noqa: E731
    assert channel.systematic_feedthrough(out(low), out(high), high) == pytest.approx(expected)


def test_sensitivity_and_sigma():
    # 1 mV moves out by 2 nA at 1 uA and 0.2 nA at 100 nA: (2n - 0.2n) / 1u = 0.18 % per mV
    sensitivity = channel.sensitivity([0.2e-9, -0.1e-9], [2e-9, -1e-9], 1e-6, 1e-3)
    assert sensitivity == pytest.approx([180.0, -90.0])
    sigmas = [channel.threshold_sigma(3.356, 16 * 4 * 4), channel.threshold_sigma(5.856, 100)]
    assert sigmas[0] == pytest.approx(3.356e-3 / 16)
    expected = math.sqrt((180 * sigmas[0]) ** 2 + (90 * sigmas[1]) ** 2)
    assert channel.feedthrough_sigma(sensitivity, sigmas) == pytest.approx(expected)
    assert channel.feedthrough_sigma(sensitivity[::-1], sigmas[::-1]) == pytest.approx(expected)


def test_feedthrough_inputs_fail():
    with pytest.raises(MeasError):
        channel.feedthrough_sigma([1.0, np.nan], [1e-3, 1e-3])
    with pytest.raises(MeasError):
        channel.feedthrough_sigma([1.0], [1e-3, 1e-3])
    with pytest.raises(MeasError):
        channel.threshold_sigma(3.356, 0)
    with pytest.raises(MeasError):
        channel.systematic_feedthrough(0, 1e-9, 0)


# =============================================================================
# Block results
# =============================================================================

def write_noise(path, vectors):
    names = list(vectors)
    with open(path, "w") as out:
        out.write(" ".join(["frequency", "frequency", *names]) + "\n")
        for row, f in enumerate(FREQUENCY):
            out.write(" ".join(f"{value:.10e}" for value in [f, f, *(vectors[n][row] for n in names)]) + "\n")


def noise_files(folder, scale=1.0):
    flat = np.ones_like(FREQUENCY)
    for index, bias in enumerate(bench.NOISE_BIASES):
        level = scale * (index + 1) * 1e-13
        write_noise(folder / f"noise_{bench.tag(bias)}.txt",
                    {"inoise_spectrum": flat,
                     "onoise_spectrum": 5 * level * flat,
                     "onoise.m.xcore.x3.msky130_fd_pr__nfet_01v8": 3 * level * flat,
                     "onoise.m.xcore.x3.msky130_fd_pr__nfet_01v8.id": 3 * level * flat,
                     "onoise.m.xout.xpd.msky130_fd_pr__pfet_01v8_lvt": 4 * level * flat,
                     "onoise_rinp": level * flat,
                     "onoise_rinp_thermal": level * flat})


def test_block_densities_count_each_device_once(tmp_path):
    noise_files(tmp_path)
    frequency, rows = bench.block_densities(tmp_path, {"xcore": "core", "rinp": "source"})
    assert set(rows) == {"core", "source"}
    for index, row in enumerate(rows["core"]):
        assert row == pytest.approx((3 * (index + 1) * 1e-13) ** 2)
    assert rows["source"][0] == pytest.approx(1e-26)


def test_block_densities_missing_or_garbled(tmp_path):
    with pytest.raises(MeasError):
        bench.block_densities(tmp_path, {"xcore": "core"})
    noise_files(tmp_path)
    with pytest.raises(MeasError):
        bench.block_densities(tmp_path, {"xbias": "biasmirror"})
    target = tmp_path / f"noise_{bench.tag(bench.NOISE_BIASES[1])}.txt"
    target.write_text(target.read_text().replace("e-", "x-", 5))
    with pytest.raises(MeasError):
        bench.block_densities(tmp_path, {"xcore": "core"})


def test_groups_merge_units_and_skip_dummies():
    cells = bench.subcircuits(CASES / "model_core.spice")
    found = bench.groups(cells, "xcore", "faglog_core", merge=True)
    assert [(kind, area, len(paths)) for _label, kind, area, paths in found] == \
        [("nfet_01v8", 2 * 12 * 20, 2), ("nfet_01v8", 12 * 5, 1), ("pfet_01v8", 10 * 10, 1)]
    assert found[0][3][0] == "m.xcore.x1.msky130_fd_pr__nfet_01v8"
    single = bench.groups(cells, "xout", "faglog_output", merge=False)
    assert [(label, area) for label, _kind, area, _paths in single] == [("xout.xpd", 40 * 8 * 4)]


def test_groups_missing_cell_fails():
    cells = bench.subcircuits(CASES / "model_core.spice")
    with pytest.raises(MeasError):
        bench.groups(cells, "xbias", "faglog_biasmirror", merge=False)


def test_printed_lines_parse_or_fail():
    assert bench.printed(["op 100n 1.5e-9 2", "other 3"], "op", 2) == {"100n": [1.5e-9, 2.0]}
    with pytest.raises(MeasError):
        bench.printed(["op 100n 1.5e-9 nan-ish"], "op", 2)


def test_command_without_signoff_fails(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert "=" not in result.stdout
