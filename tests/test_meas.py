# -----------------------------------------------------------------------------
# test_meas.py  Tests of the testbench measurements
# -----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from meas import MeasError, read                                  # noqa: E402
from meas import signals                                          # noqa: E402
from meas.__main__ import main                                    # noqa: E402

LINE = re.compile(r"^(\w+) = (\S+)$")


# =============================================================================
# Helpers
# =============================================================================

def write(path, scale_name, scale, **vectors):
    """Write vectors as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names, columns = [scale_name], [scale]
    for name, vector in vectors.items():
        if np.iscomplexobj(vector):
            names += [name, name]
            columns += [vector.real, vector.imag]
        else:
            names.append(name)
            columns.append(vector)
    with open(path, "w") as out:
        out.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in zip(*columns):
            out.write(" " + " ".join(f"{value: .8e}" for value in row) + " \n")


def uneven(stop, step, rng, marks=()):
    """Time grid from 0 to stop with jittered steps and the given instants."""
    steps = step * rng.uniform(0.3, 1.7, int(2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    marks = np.array([stop, *marks])
    far = np.min(np.abs(t[:, None] - marks[None, :]), axis=1) > 0.1 * step
    return np.union1d(t[(t < stop) & far], marks)


def measure(capsys, bench, folder, *options):
    """Run the command line in process and return its status and figures."""
    status = main([bench, "--dir", str(folder), *options])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = LINE.match(line).groups()
        figures[name] = float(value)
    if status:
        assert err.strip()
    return status, figures


def probe_files(folder, stem, f, gain):
    """Double injection runs of a unilateral loop with return ratio gain.

    The loop is the admittance two-port i = Y v seen from the probe, with
    node a driving and node b driven: Y11 = G, Y22 = Yb, Y21 = 0 and
    Y12 = T (Y11 + Y22).
    """
    y11 = np.full(len(f), 1e-6 + 0j)
    y22 = 2e-6 + 2j * np.pi * f * 1e-12
    y12 = gain * (y11 + y22)
    y21 = np.zeros(len(f))

    # vprobe at ac 1: vb - va = 1 and ia + ib = 0
    vb = (y11 + y21) / (y11 + y12 + y21 + y22)
    va = vb - 1

    # iprobe at ac 1: va = vb and ia + ib = 1
    v = 1 / (y11 + y12 + y21 + y22)
    ia = (y11 + y12) * v

    write(folder / f"{stem}_v.txt", "frequency", f, va=va, vb=vb)
    write(folder / f"{stem}_i.txt", "frequency", f, ia=ia)


def two_pole(f, dc_gain, pole1, pole2):
    return dc_gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))


def lag_lead(f, dc_gain, pole1, pole2, zero):
    return dc_gain * (1 + 1j * f / zero) / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))


def lag_lead_margins(dc_gain, pole1, pole2, zero):
    """Crossover margin and least 180 deg plus phase with |T| >= 1, by brute force."""
    f = np.logspace(-1, 8, 2_000_001)
    magnitude = dc_gain * np.sqrt((1 + (f / zero) ** 2) / ((1 + (f / pole1) ** 2) * (1 + (f / pole2) ** 2)))
    phase = np.degrees(np.arctan(f / zero) - np.arctan(f / pole1) - np.arctan(f / pole2))
    above = magnitude >= 1
    crossing = np.flatnonzero(above)[-1]
    return 180 + phase[crossing], np.min(180 + phase[above])


def two_pole_margin(dc_gain, pole1, pole2):
    # |T| = 1 is a quadratic in f^2
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - dc_gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))


def ngspice(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    run = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr


# =============================================================================
# Reader
# =============================================================================

def test_reader_real_and_complex(tmp_path):
    f = np.logspace(1, 3, 12)
    h = 1 / (1 + 1j * f / 100)
    write(tmp_path / "ac.txt", "frequency", f, iout=h, ienv=f * 2)
    scale, (iout, ienv) = read(tmp_path / "ac.txt", ["iout", "ienv"], kind="any")
    assert np.allclose(scale, f, rtol=1e-8)
    assert np.allclose(iout, h, rtol=1e-7)
    assert np.allclose(ienv, 2 * f, rtol=1e-8)
    with pytest.raises(MeasError):
        read(tmp_path / "ac.txt", ["iout"], kind="real")
    with pytest.raises(MeasError):
        read(tmp_path / "ac.txt", ["ienv"], kind="complex")


@pytest.mark.parametrize("case", ["missing.txt", "empty.txt", "garbled.txt", "nan.txt",
                                  "nonmonotonic.txt", "few_points.txt", "wrong_vector.txt"])
def test_reader_rejects(case):
    with pytest.raises(MeasError):
        read(CASES / case, ["iout"])


@pytest.mark.parametrize("case", ["missing.txt", "empty.txt", "garbled.txt", "wrong_vector.txt"])
def test_cli_rejects_bad_file(tmp_path, capsys, case):
    if (CASES / case).exists():
        shutil.copy(CASES / case, tmp_path / "channel.txt")
    status, figures = measure(capsys, "channel", tmp_path)
    assert status == 2 and figures == {}


def test_cli_run_folder(tmp_path, capsys, monkeypatch):
    rng = np.random.default_rng(1)
    t = uneven(8e-3, 5e-6, rng)
    write(tmp_path / "channel.txt", "time", t, iout=200e-9 * np.sin(2 * np.pi * 1e3 * t))

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["channel"]) == 2
    assert main(["channel", "--dir", str(tmp_path / "nowhere")]) == 2
    assert capsys.readouterr().out == ""

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["channel"]) == 0
    assert abs(float(LINE.match(capsys.readouterr().out.strip()).group(2))) < 0.01


def test_cli_process(tmp_path):
    rng = np.random.default_rng(2)
    t = uneven(8e-3, 5e-6, rng)
    write(tmp_path / "channel.txt", "time", t, iout=100e-9 * np.cos(2 * np.pi * 1e3 * t))
    command = [sys.executable, "-m", "meas", "channel", "--dir", str(tmp_path)]

    good = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0
    name, value = LINE.match(good.stdout.strip()).groups()
    assert name == "gain_db" and float(value) == pytest.approx(-6.0206, abs=0.01)

    (tmp_path / "channel.txt").write_text("")
    bad = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 2 and bad.stdout == "" and "empty" in bad.stderr


# =============================================================================
# Tones
# =============================================================================

@pytest.mark.parametrize("gain_db", [-6.0, 3.5])
def test_channel_gain(tmp_path, capsys, gain_db):
    rng = np.random.default_rng(3)
    t = uneven(8e-3, 4e-6, rng, marks=[3e-3])
    amplitude = 200e-9 * 10 ** (gain_db / 20) * np.where(t < 3e-3, 2.0, 1.0)
    iout = 50e-9 + amplitude * np.sin(2 * np.pi * 1e3 * t + rng.uniform(0, 2 * np.pi))
    write(tmp_path / "channel.txt", "time", t, iout=iout)

    status, figures = measure(capsys, "channel", tmp_path)
    assert status == 0
    assert figures["gain_db"] == pytest.approx(gain_db, abs=0.01)


def test_harmonics_skip_above_nyquist():
    t = np.arange(81) / 8e3
    y = np.sin(2 * np.pi * 1e3 * t) + 0.5 * np.cos(2 * np.pi * 2e3 * t) + 0.25 * np.sin(2 * np.pi * 3e3 * t + 1)
    amplitudes = signals.harmonics(t, y, 1e3, 0.0, 10, 9)
    assert np.allclose(amplitudes, [1, 0.5, 0.25], atol=1e-12)


def test_thd(tmp_path, capsys):
    rng = np.random.default_rng(4)
    for file, freq, step, second, third in (("thd_1k.txt",   1e3,   5e-6,  0.03, 0.01),
                                            ("thd_edge.txt", 5.5e3, 1e-6,  0.10, 0.00)):
        t = uneven(10e-3 + 10 / freq, step, rng)
        w = 2 * np.pi * freq * t
        iout = (1e-7 * (np.sin(w + rng.uniform(0, 2 * np.pi))
                        + second * np.sin(2 * w + rng.uniform(0, 2 * np.pi))
                        + third * np.sin(3 * w + rng.uniform(0, 2 * np.pi))
                        + 0.3 * np.exp(-t / 1e-3) * np.sin(2 * w)))
        write(tmp_path / file, "time", t, iout=iout)

    status, figures = measure(capsys, "thd", tmp_path)
    assert status == 0
    assert figures["thd_db"] == pytest.approx(-30.0, abs=0.05)
    assert figures["thd_edge_db"] == pytest.approx(-20.0, abs=0.05)


def test_thd_needs_two_harmonics(tmp_path, capsys):
    for file, freq in (("thd_1k.txt", 1e3), ("thd_edge.txt", 5.5e3)):
        t = np.linspace(0, 10e-3 + 10 / freq, int(5 * freq * (10e-3 + 10 / freq)) + 1)
        write(tmp_path / file, "time", t, iout=np.sin(2 * np.pi * freq * t))
    status, figures = measure(capsys, "thd", tmp_path)
    assert status == 2 and figures == {}


# =============================================================================
# AC response
# =============================================================================

AC_CASES = ("floor", "100n", "300n", "1u", "2u", "4u")
AC_GAINS = (2.0, 0.5, 1e-6, 3e-9, 1.0, 7.0)
AC_SWEEP = np.logspace(2, 5, 121)

# Second-order sections (f0, Q). In the first set the cutoff furthest from
# 6 kHz lies below it, in the second above it, and in neither does it fall
# on the bias that peaks most.
AC_SETS = [((9.0e3, 0.5), (5.6e3, 0.7071), (6.5e3, 0.5), (4.9e3, 1.0), (4.2e3, 2.0), (4.6e3, 1.3)),
           ((8.6e3, 0.5), (5.9e3, 0.7071), (5.0e3, 0.8), (4.6e3, 1.3), (6.0e3, 1.0), (4.1e3, 2.0))]


def section(f, f0, q):
    x = f / f0
    return 1 / (1 - x ** 2 + 1j * x / q)


def section_cutoff(f0, q):
    """-3 dB frequency against DC: |H|^2 = 1/2 is a quadratic in (f/f0)^2."""
    b = 2 - 1 / q ** 2
    return f0 * math.sqrt((b + math.sqrt(b * b + 4)) / 2)


def section_peaking(f0, q, f_low=100.0):
    """Peak over the level at f_low in dB; a 40 points per decade sweep reads it up to 0.05 dB low."""
    if q <= 1 / math.sqrt(2):
        return 0.0
    peak = q / math.sqrt(1 - 1 / (4 * q * q))
    return 20 * math.log10(peak / abs(section(f_low, f0, q)))


def ac_files(folder, sections, f=AC_SWEEP):
    for case, (f0, q), gain in zip(AC_CASES, sections, AC_GAINS):
        write(folder / f"ac_{case}.txt", "frequency", f, iout=gain * section(f, f0, q))


@pytest.mark.parametrize("q, expected", [(0.5, 0.0), (0.7071, 0.0), (1.0, 1.2482), (2.0, 6.2988)])
def test_peaking_second_order(q, expected):
    assert section_peaking(6e3, q) == pytest.approx(expected, abs=1e-4)
    assert expected - 0.05 <= signals.peaking(3e-7 * section(AC_SWEEP, 6e3, q)) <= expected + 1e-6


def test_peaking_edges():
    rising = 1 + 1j * AC_SWEEP / 1e3
    assert signals.peaking(rising) == pytest.approx(20 * math.log10(abs(rising[-1]) / abs(rising[0])), abs=1e-9)
    with pytest.raises(MeasError):
        signals.peaking(np.concatenate(([0.0], rising[1:])))


@pytest.mark.parametrize("sections", [AC_SETS[0], AC_SETS[0][::-1], AC_SETS[1], AC_SETS[1][::-1]])
def test_ac_cutoff_and_peaking(tmp_path, capsys, sections):
    ac_files(tmp_path, sections)
    cutoffs = [section_cutoff(*pair) for pair in sections]
    peaks = [section_peaking(*pair) for pair in sections]
    assert max(peaks) > 6 and min(peaks) == 0

    status, figures = measure(capsys, "ac", tmp_path)
    assert status == 0
    for case, fc, peak in zip(AC_CASES, cutoffs, peaks):
        assert figures[f"fc_{case}_hz"] == pytest.approx(fc, rel=2e-3)
        assert peak - 0.05 <= figures[f"peaking_{case}_db"] <= peak + 1e-4
    assert figures["fc_hz"] == pytest.approx(max(cutoffs, key=lambda fc: abs(fc - 6e3)), rel=2e-3)
    assert max(peaks) - 0.05 <= figures["peaking_db"] <= max(peaks) + 1e-4


def test_ac_worst_against_target(tmp_path, capsys):
    ac_files(tmp_path, AC_SETS[1])
    status, figures = measure(capsys, "ac", tmp_path, "--target", "4e3")
    assert status == 0
    assert figures["fc_hz"] == pytest.approx(section_cutoff(6.0e3, 1.0), rel=2e-3)
    status, figures = measure(capsys, "ac", tmp_path, "--target", "7.5e3")
    assert status == 0
    assert figures["fc_hz"] == pytest.approx(section_cutoff(8.6e3, 0.5), rel=2e-3)


@pytest.mark.parametrize("case", ["floor", "300n", "4u"])
@pytest.mark.parametrize("damage", ["missing", "garbled", "no crossing"])
def test_ac_bad_file_fails(tmp_path, capsys, case, damage):
    ac_files(tmp_path, AC_SETS[0])
    path = tmp_path / f"ac_{case}.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        shutil.copy(CASES / "garbled.txt", path)
    else:
        write(path, "frequency", AC_SWEEP, iout=1 / (1 + 1j * AC_SWEEP / 2e6))
    status, figures = measure(capsys, "ac", tmp_path)
    assert status == 2 and figures == {}


# =============================================================================
# Gain over bias
# =============================================================================

GAIN_TAGS = ("8n", "13n", "20n", "50n", "100n", "300n", "1u", "2u", "4u")
GAIN_OPTIONS = ("--tags", ",".join(GAIN_TAGS))


def gain_files(folder, gains_db, tags=GAIN_TAGS, f=np.logspace(2, 4, 41)):
    """Single-pole responses at 6 kHz whose 1 kHz gain is gains_db."""
    pole = 1 / (1 + 1j * f / 6e3)
    at_1k = abs(1 / (1 + 1j * 1e3 / 6e3))
    for tag, gain_db in zip(tags, gains_db):
        write(folder / f"gain_{tag}.txt", "frequency", f, iout=10 ** (gain_db / 20) / at_1k * pole)


@pytest.mark.parametrize("gains_db", [(1.3, 1.1, 0.9, 0.6, 0.4, 0.2, 0.0, -0.1, -0.2),
                                      (-0.2, -0.1, 0.0, 0.2, 0.4, 0.6, 0.9, 1.1, 1.3),
                                      (0.1, 0.0, 0.1, 0.0, -6.0, 0.2, 0.3, 0.2, 0.1)])
def test_gain_spread(tmp_path, capsys, gains_db):
    gain_files(tmp_path, gains_db, f=np.logspace(2, 4, 37))
    status, figures = measure(capsys, "gain", tmp_path, *GAIN_OPTIONS)
    assert status == 0
    for tag, gain_db in zip(GAIN_TAGS, gains_db):
        assert figures[f"gain_{tag}_db"] == pytest.approx(gain_db, abs=2e-3)
    assert figures["gain_spread_db"] == pytest.approx(max(gains_db) - min(gains_db), abs=3e-3)


def test_gain_missing_or_short_fails(tmp_path, capsys):
    gain_files(tmp_path, [0.0] * 8, tags=GAIN_TAGS[:-1])
    status, figures = measure(capsys, "gain", tmp_path, *GAIN_OPTIONS)
    assert status == 2 and figures == {}

    gain_files(tmp_path, [0.0] * 9, f=np.logspace(3.2, 4, 41))
    status, figures = measure(capsys, "gain", tmp_path, *GAIN_OPTIONS)
    assert status == 2 and figures == {}

    gain_files(tmp_path, [0.0] * 9)
    shutil.copy(CASES / "garbled.txt", tmp_path / "gain_1u.txt")
    status, figures = measure(capsys, "gain", tmp_path, *GAIN_OPTIONS)
    assert status == 2 and figures == {}


# =============================================================================
# Noise
# =============================================================================

def snr_files(folder, density, f=np.logspace(1, 5, 401)):
    rng = np.random.default_rng(5)
    t = uneven(10e-3, 5e-6, rng)
    iout = 3e-9 + 10e-9 * np.sin(2 * np.pi * 1e3 * t + 0.7) + 0.5e-9 * np.sin(2 * np.pi * 3e3 * t)
    write(folder / "snr_tran.txt", "time", t, iout=iout, ienv=np.abs(iout))
    write(folder / "snr_noise.txt", "frequency", f, onoise_spectrum=density(f))


def test_snr_white(tmp_path, capsys):
    snr_files(tmp_path, lambda f: np.full(len(f), 1e-12))
    status, figures = measure(capsys, "snr", tmp_path)
    noise = 1e-12 * math.sqrt(5900)
    assert status == 0
    assert figures["signal_rms_a"] == pytest.approx(10e-9 / math.sqrt(2), rel=1e-3)
    assert figures["noise_rms_a"] == pytest.approx(noise, rel=1e-3)
    assert figures["snr_db"] == pytest.approx(20 * math.log10(10e-9 / math.sqrt(2) / noise), abs=0.01)


def test_snr_flicker(tmp_path, capsys):
    snr_files(tmp_path, lambda f: 1e-10 / np.sqrt(f))
    status, figures = measure(capsys, "snr", tmp_path)
    assert status == 0
    assert figures["noise_rms_a"] == pytest.approx(1e-10 * math.sqrt(math.log(60)), rel=1e-3)


@pytest.mark.parametrize("density, f", [(lambda f: np.zeros(len(f)), np.logspace(1, 5, 401)),
                                        (lambda f: np.full(len(f), 1e-12), np.logspace(2.5, 5, 251))])
def test_snr_bad_noise_fails(tmp_path, capsys, density, f):
    snr_files(tmp_path, density, f)
    status, figures = measure(capsys, "snr", tmp_path)
    assert status == 2 and figures == {}


def test_ngspice_resistor_noise(tmp_path, capsys):
    ngspice("noise_1g.cir", tmp_path)
    assert (tmp_path / "snr_noise.txt").read_text().split("\n")[0].split() == ["frequency", "onoise_spectrum"]

    f, (density,) = read(tmp_path / "snr_noise.txt", ["onoise_spectrum"])
    assert np.allclose(density, 4.07e-15, rtol=5e-3)
    expected = 4.07e-15 * math.sqrt(5900)
    assert signals.noise_rms(f, density, 100, 6000) == pytest.approx(expected, rel=5e-3)

    rng = np.random.default_rng(6)
    t = uneven(10e-3, 5e-6, rng)
    write(tmp_path / "snr_tran.txt", "time", t, iout=10e-9 * np.sin(2 * np.pi * 1e3 * t))
    status, figures = measure(capsys, "snr", tmp_path)
    assert status == 0
    assert figures["noise_rms_a"] == pytest.approx(expected, rel=5e-3)


# =============================================================================
# Feedthrough and idle current
# =============================================================================

# The second record dips below its value before the step by 72 nA, more than
# it rises anywhere, so a lost magnitude or a wrong baseline reads otherwise.
@pytest.mark.parametrize("seed, corners, values, expected", [
    (7, [0, 0.8e-3, 0.85e-3, 1.2e-3, 1.25e-3, 1.3e-3, 1.6e-3, 1.7e-3, 1.8e-3, 3.4e-3, 3.5e-3, 3.6e-3, 5e-3],
     [5e-7, 5e-7, 2e-7, 2e-7, 1.7e-7, 2e-7, 2e-7, 2.2e-7, 2e-7, 2e-7, 3e-7, 2e-7, 2e-7], 3.0),
    (15, [0, 0.95e-3, 1.0e-3, 1.1e-3, 1.15e-3, 1.4e-3, 1.5e-3, 1.6e-3, 2.2e-3, 3.3e-3, 3.4e-3, 3.5e-3, 4e-3],
     [3e-8, 3e-8, 3e-8, 3e-8, -4.2e-8, 3e-8, 3e-8, 5.5e-8, 3e-8, 3e-8, -6e-8, 3e-8, 3e-8], 7.2),
])
def test_feedthrough(tmp_path, capsys, seed, corners, values, expected):
    rng = np.random.default_rng(seed)
    t = uneven(corners[-1], 2e-6, rng, marks=corners)
    write(tmp_path / "feed.txt", "time", t, iout=np.interp(t, corners, values))

    status, figures = measure(capsys, "feedthrough", tmp_path)
    assert status == 0
    assert figures["peak_pct"] == pytest.approx(expected, abs=1e-3)


# Offset at rest and settled change in nA. The level before 0.85 ms and
# the slow tail from 2.0 to 2.5 ms catch a baseline or a last span taken
# from the wrong part of the record.
@pytest.mark.parametrize("offset, change", [(4.0, -2.4), (-3.5, 1.7)])
def test_feedthrough_offset_and_settled(tmp_path, capsys, offset, change):
    rng = np.random.default_rng(17)
    corners = [0, 0.8e-3, 0.85e-3, 1e-3, 1.02e-3, 1.08e-3, 1.3e-3, 2.0e-3, 2.5e-3, 3e-3]
    values = [offset + 20, offset + 20, offset, offset, offset + 5, offset - 8,
              offset + change + 3, offset + change + 1, offset + change, offset + change]
    t = uneven(3e-3, 2e-6, rng, marks=corners)
    write(tmp_path / "feed.txt", "time", t, iout=1e-9 * np.interp(t, corners, values))

    status, figures = measure(capsys, "feedthrough", tmp_path, "--tstep", "1e-3", "--inew", "1e-6",
                              "--window", "2e-3")
    assert status == 0
    assert figures["peak_pct"] == pytest.approx(0.8, abs=1e-4)
    assert figures["offset_rest_na"] == pytest.approx(offset, abs=1e-4)
    assert figures["settled_pct"] == pytest.approx(change / 10, abs=1e-5)

    status, figures = measure(capsys, "feedthrough", tmp_path, "--last", "2e-3")
    assert status == 2 and figures == {}


@pytest.mark.parametrize("case", ["missing.txt", "empty.txt", "garbled.txt", "wrong_vector.txt"])
def test_feedthrough_bad_file_fails(tmp_path, capsys, case):
    if (CASES / case).exists():
        shutil.copy(CASES / case, tmp_path / "feed.txt")
    status, figures = measure(capsys, "feedthrough", tmp_path)
    assert status == 2 and figures == {}


def test_idle(tmp_path, capsys):
    rng = np.random.default_rng(8)
    dense = np.sort(rng.uniform(1.5e-3, 1.75e-3, 900))
    sparse = np.sort(rng.uniform(1.75e-3, 2e-3, 100))
    t = np.concatenate((np.linspace(0, 1.5e-3 - 1e-9, 50), [1.5e-3], dense, [1.75e-3, 1.75e-3 + 1e-9], sparse, [2e-3]))
    ivdd = np.where(t < 1.5e-3, -200e-6, np.where(t <= 1.75e-3, -50e-6, -30e-6))
    write(tmp_path / "idle.txt", "time", t, ivdd=ivdd)

    status, figures = measure(capsys, "idle", tmp_path)
    assert status == 0
    assert figures["idd_ua"] == pytest.approx(40.0, rel=1e-3)


# =============================================================================
# Envelope steps and startup
# =============================================================================

# start, peak, rise time (final value 1)
STEPS = [(0.25, 1.10, 0.5e-3), (0.25, 1.05, 1.0e-3), (0.50, 1.30, 2.0e-3)]


def attack_file(path, start, peak, rise, rng):
    corners = [0, 2e-3, 2e-3 + rise, 2.5e-3 + rise, 8e-3]
    t = uneven(8e-3, 5e-6, rng, marks=corners)
    write(path, "time", t, ienv=1e-7 * np.interp(t, corners, [start, start, peak, 1, 1]))
    return 1e3 * rise * (0.9 - start) / (peak - start), 100 * (peak - 1)


@pytest.mark.parametrize("order", [(0, 1, 2), (1, 0, 2), (2, 1, 0)])
def test_attack(tmp_path, capsys, order):
    rng = np.random.default_rng(9)
    expected = [attack_file(tmp_path / f"attack_{case}.txt", *STEPS[index], rng)
                for case, index in zip((1, 2, 3), order)]

    status, figures = measure(capsys, "attack", tmp_path)
    assert status == 0
    for case, (t90, overshoot) in zip((1, 2, 3), expected):
        assert figures[f"t90_{case}_ms"] == pytest.approx(t90, abs=1e-4)
        assert figures[f"overshoot_{case}_pct"] == pytest.approx(overshoot, abs=1e-3)
    assert figures["t90_ms"] == pytest.approx(max(expected[0][0], expected[1][0]), abs=1e-4)
    assert figures["overshoot_pct"] == pytest.approx(30.0, abs=1e-3)

    status, figures = measure(capsys, "attack", tmp_path, "--steps", "2,3")
    assert status == 0
    assert figures["t90_ms"] == pytest.approx(max(expected[1][0], expected[2][0]), abs=1e-4)


def test_attack_short_file_fails(tmp_path, capsys):
    rng = np.random.default_rng(10)
    for case in (1, 2, 3):
        attack_file(tmp_path / f"attack_{case}.txt", *STEPS[0], rng)
    status, figures = measure(capsys, "attack", tmp_path, "--final", "7e-3")
    assert status == 2 and figures == {}


def startup_file(path, ramp_end, tau, start, rng, final=1.0, peak=20e-6, sign=-1):
    """ienv relaxing from start to final uA after the ramp; returns the settle time.

    ivdd holds 2 uA at rest and a supply pulse 0.1 ms wide with the given
    peak, 1 ms after the ramp. The source's own current is negative when it
    delivers, so sign = +1 writes it the wrong way round.
    """
    burst = ramp_end + 1e-3
    t = uneven(25e-3, 10e-6, rng, marks=[ramp_end, burst])
    ienv = np.where(t < ramp_end, 0.0, 1e-6 * (final + (start - final) * np.exp(-(t - ramp_end) / tau)))
    drawn = 2e-6 + (peak - 2e-6) * np.exp(-((t - burst) / 60e-6) ** 2)
    write(path, "time", t, ienv=ienv, ivdd=sign * drawn)
    reference = final + (start - final) * math.exp(-(20e-3 - ramp_end) / tau)
    edge = reference * (0.9 if start < final else 1.1)
    return 1e3 * tau * math.log((start - final) / (edge - final))


def floor_file(path, rng, level=1e-6, slope=0.0):
    """Quiet operating point run, ienv = level at 6 ms, with an optional drift per second."""
    t = uneven(6e-3, 10e-6, rng)
    write(path, "time", t, ienv=level * (1 + slope * (t - 6e-3)))


@pytest.mark.parametrize("fast, slow", [((1e-3, 0.0), (2e-3, 1.5)), ((2e-3, 0.0), (1e-3, 0.5))])
def test_startup(tmp_path, capsys, fast, slow):
    rng = np.random.default_rng(11)
    expected = [startup_file(tmp_path / "startup_fast.txt", 10e-6, *fast, rng),
                startup_file(tmp_path / "startup_slow.txt", 1e-3, *slow, rng)]
    floor_file(tmp_path / "startup_floor.txt", rng, level=1.05e-6)

    status, figures = measure(capsys, "startup", tmp_path)
    assert status == 0
    assert figures["settle_fast_ms"] == pytest.approx(expected[0], rel=5e-3)
    assert figures["settle_slow_ms"] == pytest.approx(expected[1], rel=5e-3)
    assert figures["settle_ms"] == pytest.approx(max(expected), rel=5e-3)
    assert figures["floor_na"] == pytest.approx(1050, rel=1e-6)
    assert figures["env_fast_na"] == pytest.approx(1000, rel=1e-4)
    assert figures["ratio_slow"] == pytest.approx(1 / 1.05, rel=1e-4)


def test_startup_inside_and_short(tmp_path, capsys):
    rng = np.random.default_rng(12)
    startup_file(tmp_path / "startup_fast.txt", 10e-6, 1e-3, 1.05, rng)
    startup_file(tmp_path / "startup_slow.txt", 1e-3, 1e-3, 0.95, rng)
    floor_file(tmp_path / "startup_floor.txt", rng)
    status, figures = measure(capsys, "startup", tmp_path)
    assert status == 0 and figures["settle_ms"] == 0.0

    status, figures = measure(capsys, "startup", tmp_path, "--tref", "30e-3")
    assert status == 2 and figures == {}


@pytest.mark.parametrize("finals", [(1.3, 1.0), (1.0, 0.8)])
def test_startup_off_floor_fails(tmp_path, capsys, finals):
    rng = np.random.default_rng(13)
    expected = [startup_file(tmp_path / "startup_fast.txt", 10e-6, 1e-3, 0.0, rng, final=finals[0]),
                startup_file(tmp_path / "startup_slow.txt", 1e-3, 1e-3, 0.0, rng, final=finals[1])]
    floor_file(tmp_path / "startup_floor.txt", rng)

    status, figures = measure(capsys, "startup", tmp_path)
    assert status == 0
    assert "settle_ms" not in figures
    assert figures["settle_fast_ms"] == pytest.approx(expected[0], rel=5e-3)
    assert figures["settle_slow_ms"] == pytest.approx(expected[1], rel=5e-3)
    assert figures["ratio_fast"] == pytest.approx(finals[0], rel=1e-3)
    assert figures["ratio_slow"] == pytest.approx(finals[1], rel=1e-3)
    assert figures["env_fast_na"] == pytest.approx(1000 * finals[0], rel=1e-3)


@pytest.mark.parametrize("taus", [(0.5e-3, 1.5e-3, 1e-3), (1.5e-3, 0.5e-3, 1e-3), (0.5e-3, 1e-3, 1.5e-3)])
def test_startup_three_ramps(tmp_path, capsys, taus):
    rng = np.random.default_rng(16)
    ramps = (10e-6, 100e-6, 1e-3)
    expected = [startup_file(tmp_path / f"startup_{case}.txt", ramp, tau, 0.0, rng)
                for case, ramp, tau in zip(("fast", "mid", "slow"), ramps, taus)]
    floor_file(tmp_path / "startup_floor.txt", rng)
    options = ("--cases", "fast,mid,slow", "--ramp", "10e-6,100e-6,1e-3")

    status, figures = measure(capsys, "startup", tmp_path, *options)
    assert status == 0
    assert figures["settle_mid_ms"] == pytest.approx(expected[1], rel=5e-3)
    assert figures["settle_ms"] == pytest.approx(max(expected), rel=5e-3)

    startup_file(tmp_path / "startup_mid.txt", 100e-6, 1e-3, 0.0, rng, final=1.2)
    status, figures = measure(capsys, "startup", tmp_path, *options)
    assert status == 0
    assert "settle_ms" not in figures
    assert figures["ratio_mid"] == pytest.approx(1.2, rel=1e-3)

    status, figures = measure(capsys, "startup", tmp_path, "--cases", "fast,mid,slow")
    assert status == 2 and figures == {}


@pytest.mark.parametrize("peaks", [(31e-6, 4e-6, 13e-6), (4e-6, 13e-6, 31e-6), (13e-6, 31e-6, 4e-6)])
def test_startup_supply_peak(tmp_path, capsys, peaks):
    rng = np.random.default_rng(17)
    ramps = (10e-6, 100e-6, 1e-3)
    for case, ramp, peak in zip(("fast", "mid", "slow"), ramps, peaks):
        startup_file(tmp_path / f"startup_{case}.txt", ramp, 1e-3, 0.0, rng, peak=peak)
    floor_file(tmp_path / "startup_floor.txt", rng)

    status, figures = measure(capsys, "startup", tmp_path, "--cases", "fast,mid,slow",
                              "--ramp", "10e-6,100e-6,1e-3")
    assert status == 0
    for case, peak in zip(("fast", "mid", "slow"), peaks):
        assert figures[f"peak_{case}_ua"] == pytest.approx(1e6 * peak, rel=1e-4)
    assert figures["peak_ua"] == pytest.approx(31.0, rel=1e-4)


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_ivdd", "sign"])
def test_startup_bad_supply_fails(tmp_path, capsys, damage):
    rng = np.random.default_rng(18)
    startup_file(tmp_path / "startup_fast.txt", 10e-6, 1e-3, 0.0, rng)
    startup_file(tmp_path / "startup_slow.txt", 1e-3, 1e-3, 0.0, rng, sign=1 if damage == "sign" else -1)
    floor_file(tmp_path / "startup_floor.txt", rng)
    if damage == "missing":
        (tmp_path / "startup_slow.txt").unlink()
    elif damage == "garbled":
        shutil.copy(CASES / "garbled.txt", tmp_path / "startup_slow.txt")
    elif damage == "no_ivdd":
        t, (ienv,) = read(tmp_path / "startup_slow.txt", ["ienv"])
        write(tmp_path / "startup_slow.txt", "time", t, ienv=ienv)

    status, figures = measure(capsys, "startup", tmp_path)
    assert status == 2 and figures == {}


@pytest.mark.parametrize("floor", ["missing", "drifting", "negative"])
def test_startup_bad_floor_fails(tmp_path, capsys, floor):
    rng = np.random.default_rng(14)
    startup_file(tmp_path / "startup_fast.txt", 10e-6, 1e-3, 0.0, rng)
    startup_file(tmp_path / "startup_slow.txt", 1e-3, 1e-3, 0.0, rng)
    if floor == "drifting":
        floor_file(tmp_path / "startup_floor.txt", rng, slope=20.0)
    elif floor == "negative":
        floor_file(tmp_path / "startup_floor.txt", rng, level=-1e-6)

    status, figures = measure(capsys, "startup", tmp_path)
    assert status == 2 and figures == {}


# =============================================================================
# Loop gain
# =============================================================================

def test_single_pole_margin(tmp_path, capsys):
    f = np.logspace(1, 7, 601)
    probe_files(tmp_path, "pmin_one", f, 100 / (1 + 1j * f / 1e3))
    status, figures = measure(capsys, "pm_input", tmp_path, "--tags", "one")
    assert status == 0
    assert figures["pm_one_deg"] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(100 ** 2 - 1))), abs=0.05)


@pytest.mark.parametrize("poles", [(20e3, 200e3), (200e3, 20e3)])
def test_two_pole_margin_and_minimum(tmp_path, capsys, poles):
    f = np.logspace(1, 8, 701)
    for tag, pole in zip(("p2u", "n2u"), poles):
        probe_files(tmp_path, f"pmdet_{tag}", f, two_pole(f, 300, 1e3, pole))

    status, figures = measure(capsys, "pm_detector", tmp_path, "--tags", "p2u,n2u")
    assert status == 0
    margins = [two_pole_margin(300, 1e3, pole) for pole in poles]
    assert figures["pm_p2u_deg"] == pytest.approx(margins[0], abs=0.05)
    assert figures["pm_n2u_deg"] == pytest.approx(margins[1], abs=0.05)
    assert figures["pm_min_deg"] == pytest.approx(min(margins), abs=0.05)


def test_margin_without_crossing_fails(tmp_path, capsys):
    f = np.logspace(1, 7, 601)
    probe_files(tmp_path, "pmin_low", f, two_pole(f, 0.5, 1e3, 1e5))
    probe_files(tmp_path, "pmin_high", f, two_pole(f, 100.0, 1e3, 1e5))
    status, figures = measure(capsys, "pm_input", tmp_path, "--tags", "low,high")
    assert status == 0
    assert "pm_min_deg" not in figures and "pm_low_deg" not in figures
    assert figures["pm_high_deg"] > 0
    status, figures = measure(capsys, "pm_input", tmp_path, "--tags", "high,low")
    assert status == 0 and "pm_min_deg" not in figures


def test_ngspice_loop_probe(tmp_path, capsys):
    ngspice("loop_two_pole.cir", tmp_path)
    assert (tmp_path / "pmin_two_v.txt").read_text().split("\n")[0].split() == ["frequency", "va", "va", "vb", "vb"]
    assert (tmp_path / "pmin_two_i.txt").read_text().split("\n")[0].split() == ["frequency", "ia", "ia"]

    # values of the deck
    gm, r1, c1, ro, rin, cin = 1e-3, 100e3, 1.5915494e-9, 1e6, 1e6, 3.1830989e-12
    dc_gain = gm * r1 * rin / (rin + ro)
    pole1 = 1 / (2 * math.pi * r1 * c1)
    pole2 = 1 / (2 * math.pi * cin * ro * rin / (ro + rin))

    f, (va, vb) = read(tmp_path / "pmin_two_v.txt", ["va", "vb"], kind="complex")
    _, (ia,) = read(tmp_path / "pmin_two_i.txt", ["ia"], kind="complex")
    assert np.allclose(signals.loop_gain(va, vb, ia), two_pole(f, dc_gain, pole1, pole2), rtol=1e-4)

    status, figures = measure(capsys, "pm_input", tmp_path, "--tags", "two")
    assert status == 0
    assert figures["pm_two_deg"] == pytest.approx(two_pole_margin(dc_gain, pole1, pole2), abs=0.05)


def test_phase_margin_rejects_phase_beyond_half_turn():
    f = np.logspace(2, 8, 601)
    s = 2j * np.pi * f
    turning = 100 / f ** 0.5 * np.exp(1j * np.radians(250 * np.log10(f / 1e2) / 6))
    with pytest.raises(MeasError):
        signals.phase_margin(f, turning)
    lagging = 100 / (1 + s / 1e3) / (1 + s / 1e7)
    assert signals.phase_margin(f, lagging) == pytest.approx(90.0, abs=0.2)


# A lag-lead loop whose phase dips to about -154 deg at |T| near 45 and
# recovers to a 71 deg margin at the crossover, and a plain two-pole loop
# with a 52 deg margin.
DIP = (1e4, 10.0, 100.0, 2e3)
LAG = (1e3, 100.0, 1e5)


@pytest.mark.parametrize("order", ["dip,lag", "lag,dip"])
def test_inband_dip_below_crossover(tmp_path, capsys, order):
    f = np.logspace(0, 8, 321)
    probe_files(tmp_path, "pmin_dip", f, lag_lead(f, *DIP))
    probe_files(tmp_path, "pmin_lag", f, two_pole(f, *LAG))

    status, figures = measure(capsys, "pm_input", tmp_path, "--tags", order)
    assert status == 0
    dip_crossover, dip_lowest = lag_lead_margins(*DIP)
    lag_margin = two_pole_margin(*LAG)
    assert dip_crossover == pytest.approx(70.6, abs=0.1) and dip_lowest == pytest.approx(26.5, abs=0.1)
    assert figures["pm_dip_deg"] == pytest.approx(dip_crossover, abs=0.05)
    assert figures["inband_dip_deg"] == pytest.approx(dip_lowest, abs=0.05)
    assert figures["inband_lag_deg"] == pytest.approx(lag_margin, abs=0.05)
    assert figures["pm_crossover_deg"] == pytest.approx(lag_margin, abs=0.05)
    assert figures["pm_inband_deg"] == pytest.approx(dip_lowest, abs=0.05)
    assert figures["pm_min_deg"] == pytest.approx(dip_lowest, abs=0.05)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_inband_bad_file_fails(tmp_path, capsys, damage):
    f = np.logspace(0, 8, 321)
    probe_files(tmp_path, "pmin_dip", f, lag_lead(f, *DIP))
    probe_files(tmp_path, "pmin_lag", f, two_pole(f, *LAG))
    if damage == "missing":
        (tmp_path / "pmin_lag_i.txt").unlink()
    else:
        shutil.copy(CASES / "garbled.txt", tmp_path / "pmin_lag_i.txt")
    for order in ("dip,lag", "lag,dip"):
        status, figures = measure(capsys, "pm_input", tmp_path, "--tags", order)
        assert status == 2 and figures == {}


def test_inband_positive_feedback_fails(tmp_path, capsys):
    f = np.logspace(0, 8, 321)
    probe_files(tmp_path, "pmin_dip", f, lag_lead(f, *DIP))
    probe_files(tmp_path, "pmin_flip", f, -two_pole(f, *LAG))
    status, figures = measure(capsys, "pm_input", tmp_path, "--tags", "dip,flip")
    assert status == 0
    assert "inband_flip_deg" not in figures and "pm_min_deg" not in figures
    assert "pm_inband_deg" not in figures and "pm_crossover_deg" not in figures


def test_inband_interpolates_the_crossover():
    f = np.logspace(2, 8, 25)
    gain = two_pole(f, 300, 1e3, 2e5)
    assert signals.inband_margin(f, gain) == pytest.approx(signals.phase_margin(f, gain), abs=1e-9)
    assert signals.inband_margin(f, gain) == pytest.approx(two_pole_margin(300, 1e3, 2e5), abs=1.0)
    with pytest.raises(MeasError):
        signals.inband_margin(f, two_pole(f, 0.5, 1e3, 2e5))


# =============================================================================
# Release
# =============================================================================

RELEASE_UP = 15e-3
RELEASE_DOWN = 30e-3


def release_file(path, tau, rise=0.4e-3, low=500e-9, high=2e-6, stop=150e-3, seed=10):
    """Floor, 500 nA until 15 ms, a linear rise to 2 uA, and an exponential fall from 30 ms.

    The fall runs towards zero and stops at the low level, as the detector's
    does. A 0.2 % ripple at 2 kHz rides on the whole record and is zero at
    its end.
    """
    rng = np.random.default_rng(seed)
    t = uneven(stop, 10e-6, rng, marks=[RELEASE_UP, RELEASE_UP + rise, RELEASE_DOWN])
    rising = np.interp(t, [0, 0.5e-3, RELEASE_UP, RELEASE_UP + rise], [20e-9, low, low, high])
    falling = np.maximum(low, high * np.exp(-(t - RELEASE_DOWN) / tau))
    env = np.where(t < RELEASE_DOWN, rising, falling) * (1 + 0.002 * np.sin(2 * np.pi * 2e3 * t))
    write(path, "time", t, ienv=env, iout=low * np.sin(2 * np.pi * 1e3 * t))


@pytest.mark.parametrize("tau", [20e-3, 35e-3, 55e-3])
def test_release(tmp_path, capsys, tau):
    release_file(tmp_path / "release.txt", tau)
    status, figures = measure(capsys, "release", tmp_path)
    assert status == 0
    assert figures["env_before_na"] == pytest.approx(500, rel=1e-3)
    assert figures["env_high_na"] == pytest.approx(2000, rel=1e-3)
    assert figures["env_after_na"] == pytest.approx(500, rel=1e-3)
    assert figures["attack_t90_ms"] == pytest.approx(0.4 * 1300 / 1500, abs=0.005)
    assert figures["release_ms"] == pytest.approx(1e3 * tau * math.log(2000 / 550), rel=0.01)
    assert figures["release_tau_ms"] == pytest.approx(1e3 * tau, rel=0.02)


# The fall starts 10 ms after the step, so a fit that reached the top would
# read a release about 10 % slower.
def test_decay_time_constant_ignores_the_ends():
    from meas.benches import decay_time_constant
    t = np.linspace(0, 0.2, 20001)
    y = np.where(t < 0.02, 4.0, np.maximum(1.0, 4.0 * np.exp(-(t - 0.02) / 0.03)))
    assert decay_time_constant(t, y, 0.01, 4.0, 1.0, 0.2) == pytest.approx(0.03, rel=1e-3)
    assert decay_time_constant(t, y, 0.01, 4.0, 1.0, 0.0) > 0.032
    with pytest.raises(MeasError):
        decay_time_constant(t, y, 0.01, 1.0, 4.0, 0.2)
    with pytest.raises(MeasError):
        decay_time_constant(t, -y, 0.01, 4.0, 1.0, 0.2)


def test_release_swapped_steps_fail(tmp_path, capsys):
    rng = np.random.default_rng(11)
    t = uneven(150e-3, 10e-6, rng, marks=[RELEASE_UP, RELEASE_DOWN])
    env = np.interp(t, [0, 15e-3, 15.4e-3, 30e-3, 30.4e-3, 150e-3], [2e-6, 2e-6, 5e-7, 5e-7, 2e-6, 2e-6])
    write(tmp_path / "release.txt", "time", t, ienv=env)
    status, figures = measure(capsys, "release", tmp_path)
    assert status == 2 and figures == {}


@pytest.mark.parametrize("tau", [200e-3, 2.0])
def test_release_unfinished_fails(tmp_path, capsys, tau):
    release_file(tmp_path / "release.txt", tau)
    status, figures = measure(capsys, "release", tmp_path)
    assert status == 2 and figures == {}


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_release_bad_file_fails(tmp_path, capsys, damage):
    if damage == "garbled":
        shutil.copy(CASES / "garbled.txt", tmp_path / "release.txt")
    status, figures = measure(capsys, "release", tmp_path)
    assert status == 2 and figures == {}


# =============================================================================
# Tuning range
# =============================================================================

TUNING_TAGS = ("25n", "37.5n", "50n", "75n", "100n", "125n", "150n")


def butterworth(f, fc):
    s = 1j * f / fc
    return 1 / ((1 + s) * (1 + s + s * s))


def tuning_files(folder, cutoffs, tags=TUNING_TAGS, f=np.logspace(2, 5, 121)):
    """Third-order Butterworth responses with the operating point as constant columns.

    The passband gain runs from -1.3 dB at the first point up by 0.2 dB a point.
    """
    for index, (tag, fc) in enumerate(zip(tags, cutoffs)):
        constant = np.ones(len(f))
        gain = 10 ** ((-1.3 + 0.2 * index) / 20)
        write(folder / f"tuning_{tag}.txt", "frequency", f, iout=gain * butterworth(f, fc),
              floor=(5e-9 + 1e-9 * index) * constant, vinp=(0.65 + 0.03 * index) * constant,
              vlref=0.30 * constant)


# The first law is proportional but for a point 10 % high at each end; the
# second bends down at both ends, so a reference other than 100 nA shows.
@pytest.mark.parametrize("cutoffs, ratios", [
    ((1650, 2250, 3000, 4500, 6000, 7500, 9900), (1.10, 1.0, 1.0, 1.0, 1.0, 1.0, 1.10)),
    ((1200, 2025, 2850, 4410, 6000, 7125, 8100), (0.80, 0.90, 0.95, 0.98, 1.0, 0.95, 0.90)),
])
def test_tuning(tmp_path, capsys, cutoffs, ratios):
    tuning_files(tmp_path, cutoffs)
    status, figures = measure(capsys, "tuning", tmp_path)
    assert status == 0
    for index, (tag, fc, ratio) in enumerate(zip(TUNING_TAGS, cutoffs, ratios)):
        name = tag.replace(".", "p")
        assert figures[f"fc_{name}_hz"] == pytest.approx(fc, rel=5e-3)
        assert figures[f"fc_ratio_{name}"] == pytest.approx(ratio, rel=5e-3)
        assert figures[f"gain_{name}_db"] == pytest.approx(-1.3 + 0.2 * index, abs=1e-3)
        assert figures[f"floor_{name}_na"] == pytest.approx(5 + index, rel=1e-6)
        assert figures[f"headroom_{name}_mv"] == pytest.approx(350 + 30 * index, rel=1e-6)


# A second-order response with Q = 2 peaks 6.3 dB, so a gain read at the
# peak rather than at the lowest frequency shows.
def test_tuning_gain_is_the_passband(tmp_path, capsys):
    tuning_files(tmp_path, (1500, 2250, 3000, 4500, 6000, 7500, 9000))
    f = np.logspace(2, 5, 121)
    x = f / 2400
    constant = np.ones(len(f))
    write(tmp_path / "tuning_37.5n.txt", "frequency", f, iout=0.5 / (1 - x ** 2 + 0.5j * x),
          floor=constant, vinp=constant, vlref=constant)
    lowest = 0.5 / abs(1 - x[0] ** 2 + 0.5j * x[0])
    status, figures = measure(capsys, "tuning", tmp_path)
    assert status == 0
    assert figures["gain_37p5n_db"] == pytest.approx(20 * math.log10(lowest), abs=1e-3)
    assert figures["gain_25n_db"] == pytest.approx(-1.3, abs=1e-3)


def test_tuning_reference_must_be_a_tag(tmp_path, capsys):
    tuning_files(tmp_path, (1500, 2250, 3000, 4500, 6000, 7500, 9000))
    status, figures = measure(capsys, "tuning", tmp_path, "--reference", "90n")
    assert status == 2 and figures == {}


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_floor", "no_crossing"])
def test_tuning_bad_file_fails(tmp_path, capsys, damage):
    tuning_files(tmp_path, (1500, 2250, 3000, 4500, 6000, 7500, 9000))
    target = tmp_path / "tuning_37.5n.txt"
    f = np.logspace(2, 5, 121)
    if damage == "missing":
        target.unlink()
    elif damage == "garbled":
        shutil.copy(CASES / "garbled.txt", target)
    elif damage == "no_floor":
        write(target, "frequency", f, iout=butterworth(f, 2250), vinp=np.ones(len(f)), vlref=np.ones(len(f)))
    else:
        constant = np.ones(len(f))
        write(target, "frequency", f, iout=butterworth(f, 2e5), floor=constant, vinp=constant, vlref=constant)
    status, figures = measure(capsys, "tuning", tmp_path)
    assert status == 2 and figures == {}


# =============================================================================
# Supply rejection
# =============================================================================

SUPPLY_SWEEP = np.logspace(1, 5, 161)
SUPPLY_PEAK = SUPPLY_SWEEP[108]


def bandpass(f, f0, q):
    return 1 / (1 + 1j * q * (f / f0 - f0 / f))


def supply_transfers(f):
    """out and pin currents per volt of each case.

    floor: out rises with frequency (largest at 100 kHz) and pin falls
    (largest at 100 Hz). 1u: out peaks inside the audio band at 5 kHz and
    pin peaks higher above it, at 30 kHz.
    """
    return {"floor": (3e-9 + 2j * np.pi * f * 1e-12, 8e-9 / (1 + 1j * f / 500)),
            "1u":    (6e-9 + 40e-9 * bandpass(f, SUPPLY_PEAK, 3), 5e-9 + 90e-9 * bandpass(f, 3e4, 3))}


def supply_files(folder, f=SUPPLY_SWEEP):
    for case, (iout, ipin) in supply_transfers(f).items():
        write(folder / f"supply_{case}.txt", "frequency", f, iout=iout, ipin=ipin)


def test_supply(tmp_path, capsys):
    supply_files(tmp_path)
    status, figures = measure(capsys, "supply", tmp_path)
    assert status == 0
    assert SUPPLY_PEAK == pytest.approx(5012, rel=1e-3)

    dense = np.logspace(2, 5, 30001)
    for case, transfers in supply_transfers(dense).items():
        for where, current in zip(("out", "pin"), transfers):
            for freq, label in ((100, "100"), (1e3, "1000"), (1e4, "10000"), (1e5, "100000")):
                expected = 1e9 * abs(supply_transfers(np.array([freq]))[case][where == "pin"][0])
                assert figures[f"{where}_{case}_{label}hz_na_per_v"] == pytest.approx(expected, rel=2e-3)
            worst = np.argmax(np.abs(current))
            assert figures[f"{where}_{case}_max_na_per_v"] == pytest.approx(1e9 * abs(current[worst]), rel=2e-3)
            assert figures[f"{where}_{case}_max_hz"] == pytest.approx(dense[worst], rel=0.03)

    assert figures["out_floor_max_hz"] == pytest.approx(1e5, rel=1e-6)
    assert figures["pin_floor_max_hz"] == pytest.approx(100, rel=1e-6)
    assert figures["out_1u_max_hz"] == pytest.approx(5012, rel=1e-3)
    assert figures["pin_1u_max_hz"] == pytest.approx(3e4, rel=0.03)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short_sweep", "audio_only", "real"])
def test_supply_bad_file_fails(tmp_path, capsys, damage):
    supply_files(tmp_path)
    target = tmp_path / "supply_1u.txt"
    if damage == "missing":
        target.unlink()
    elif damage == "garbled":
        shutil.copy(CASES / "garbled.txt", target)
    elif damage == "short_sweep":
        f = np.logspace(2.5, 5, 101)
        write(target, "frequency", f, iout=1e-9 * np.ones(len(f)) + 0j, ipin=1e-9 * np.ones(len(f)) + 1e-12j)
    elif damage == "audio_only":
        f = np.logspace(1, 4, 121)
        write(target, "frequency", f, iout=1e-9 * np.ones(len(f)) + 0j, ipin=1e-9 * np.ones(len(f)) + 1e-12j)
    else:
        f = SUPPLY_SWEEP
        write(target, "frequency", f, iout=1e-9 * np.ones(len(f)), ipin=1e-9 * np.ones(len(f)))
    status, figures = measure(capsys, "supply", tmp_path)
    assert status == 2 and figures == {}
