# -----------------------------------------------------------------------------
# signals.py  Waveform, spectrum and loop gain measurements
# -----------------------------------------------------------------------------

import numpy as np

from .reader import MeasError

HALF_POWER = 1 / np.sqrt(2)


# =============================================================================
# Windows and means
# =============================================================================

def window(x, y, start, stop):
    """Samples of y(x) on [start, stop], both ends linearly interpolated."""
    # wrdata prints 9 digits, so a record that stops exactly at the window end can read back short
    slack = 1e-6 * (stop - start)
    if not x[0] - slack <= start < stop <= x[-1] + slack:
        raise MeasError(f"window {start:g}..{stop:g} lies outside the data {x[0]:g}..{x[-1]:g}")
    inside = (x > start) & (x < stop)
    xs = np.concatenate(([start], x[inside], [stop]))
    ys = np.concatenate(([np.interp(start, x, y)], y[inside], [np.interp(stop, x, y)]))
    return xs, ys


def time_mean(t, y, start, stop):
    ts, ys = window(t, y, start, stop)
    return np.trapezoid(ys, ts) / (stop - start)


# =============================================================================
# Tones
# =============================================================================

def harmonics(t, y, freq, start, periods, count):
    """Amplitudes of harmonics 1..count of freq over whole periods from start.

    The record is resampled uniformly over exactly `periods` periods, with as
    many points as the simulator gave in that span, and projected on sine and
    cosine at k*freq (DFT bin k*periods). Harmonics at or above the Nyquist
    rate of the resampled record are left out of the result.
    """
    stop = start + periods / freq
    window(t, y, start, stop)  # span check
    samples = np.count_nonzero((t >= start) & (t < stop))
    if samples <= 2 * periods:
        raise MeasError(f"{samples} samples in {periods} periods of {freq:g} Hz")

    uniform = start + (stop - start) * np.arange(samples) / samples
    spectrum = 2 / samples * np.fft.rfft(np.interp(uniform, t, y))
    return np.array([abs(spectrum[k * periods]) for k in range(1, count + 1)
                     if 2 * k * periods < samples])


def fundamental(t, y, freq, periods):
    """Fundamental amplitude over the last whole periods of the record."""
    return harmonics(t, y, freq, t[-1] - periods / freq, periods, 1)[0]


def thd_db(t, y, freq, start, periods, count):
    amplitudes = harmonics(t, y, freq, start, periods, count)
    if len(amplitudes) < 3:
        raise MeasError(f"only {len(amplitudes) - 1} harmonics of {freq:g} Hz below Nyquist")
    return 10 * np.log10(np.sum(amplitudes[1:] ** 2) / amplitudes[0] ** 2)


# =============================================================================
# Spectra
# =============================================================================

def cutoff(f, h):
    """-3 dB frequency of |h| against its value at the lowest frequency."""
    magnitude = np.abs(h)
    if magnitude[0] <= 0:
        raise MeasError("zero response at the lowest frequency")
    below = np.flatnonzero(magnitude < HALF_POWER * magnitude[0])
    if len(below) == 0:
        raise MeasError(f"no -3 dB crossing up to {f[-1]:g} Hz")

    i = below[0]
    level = np.log(HALF_POWER * magnitude[0])
    fraction = (np.log(magnitude[i - 1]) - level) / (np.log(magnitude[i - 1]) - np.log(magnitude[i]))
    return np.exp(np.log(f[i - 1]) + fraction * (np.log(f[i]) - np.log(f[i - 1])))


def magnitude_at(f, h, freq):
    """|h| at freq, interpolated in log frequency and log magnitude."""
    if not f[0] <= freq <= f[-1]:
        raise MeasError(f"{freq:g} Hz lies outside the data {f[0]:g}..{f[-1]:g} Hz")
    magnitude = np.abs(h)
    if np.any(magnitude <= 0):
        raise MeasError("zero response in the data")
    return np.exp(np.interp(np.log(freq), np.log(f), np.log(magnitude)))


def noise_rms(f, density, flo, fhi):
    """sqrt of the integral of density^2 from flo to fhi."""
    fs, psd = window(f, np.abs(density) ** 2, flo, fhi)
    power = np.trapezoid(psd, fs)
    if power <= 0:
        raise MeasError(f"integrated noise is {power:g} A^2")
    return np.sqrt(power)


# =============================================================================
# Steps and settling
# =============================================================================

def step_response(t, y, tstep, final_span):
    """Time to 90 % of the final value after tstep, and overshoot in percent."""
    if t[-1] - final_span < tstep:
        raise MeasError(f"final window of {final_span:g} s reaches back before the step")
    final = time_mean(t, y, t[-1] - final_span, t[-1])
    if final <= 0:
        raise MeasError(f"final value {final:g} is not positive")

    ts, ys = window(t, y, tstep, t[-1])
    above = np.flatnonzero(ys >= 0.9 * final)
    if len(above) == 0:
        raise MeasError("never reaches 90 % of the final value")
    i = above[0]
    t90 = 0.0
    if i > 0:
        fraction = (0.9 * final - ys[i - 1]) / (ys[i] - ys[i - 1])
        t90 = ts[i - 1] + fraction * (ts[i] - ts[i - 1]) - tstep

    overshoot = max(0.0, 100 * (ys.max() - final) / final)
    return t90, overshoot


def settle_time(t, y, ramp_end, tref, tol):
    """Time after ramp_end of the last instant y lies outside ref*(1 +- tol).

    ref is y at tref. The crossing back into the band is interpolated between
    the last sample outside and the next one.
    """
    if t[-1] < tref:
        raise MeasError(f"data ends at {t[-1]:g} s, before tref = {tref:g} s")
    reference = np.interp(tref, t, y)
    if reference == 0:
        raise MeasError("zero value at tref")
    band = tol * abs(reference)

    ts, ys = window(t, y, ramp_end, t[-1])
    outside = np.flatnonzero(np.abs(ys - reference) > band)
    if len(outside) == 0:
        return 0.0
    i = outside[-1]
    if i == len(ts) - 1:
        return ts[i] - ramp_end
    edge = reference + np.sign(ys[i] - reference) * band
    fraction = (ys[i] - edge) / (ys[i] - ys[i + 1])
    return ts[i] + fraction * (ts[i + 1] - ts[i]) - ramp_end


def settled_value(t, y, span, drift):
    """Mean of y over the last span, checked against the span before it.

    The two means may differ by at most drift times the last one, and the
    last one must be positive.
    """
    last = time_mean(t, y, t[-1] - span, t[-1])
    before = time_mean(t, y, t[-1] - 2 * span, t[-1] - span)
    if last <= 0:
        raise MeasError(f"settled value {last:g} is not positive")
    if abs(last - before) > drift * last:
        raise MeasError(f"not settled: {before:g} then {last:g} over the last two spans of {span:g} s")
    return last


# =============================================================================
# Loop gain
# =============================================================================

def loop_gain(va, vb, ia):
    """Loop gain T from the two probe runs (Middlebrook and Tian).

    The loop is broken by `vprobe b a` (driving side a, driven side b) and
    `iprobe 0 b` injecting into b. va and vb come from the run with vprobe at
    ac 1, ia = i(vprobe) from the run with iprobe at ac 1. Then
        Tv = -va / vb            voltage return ratio
        Ti = ia / (1 - ia)       current into a over current into b
        T  = (Tv Ti - 1) / (Tv + Ti + 2)
    T is positive at DC for negative feedback.
    """
    voltage = -va / vb
    current = ia / (1 - ia)
    return (voltage * current - 1) / (voltage + current + 2)


def phase_margin(f, gain):
    """180 deg plus the phase of gain where |gain| first falls through 1."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if len(falls) == 0:
        raise MeasError(f"|T| does not fall through 1 between {f[0]:g} and {f[-1]:g} Hz")

    i = falls[0]
    fraction = np.log(magnitude[i]) / (np.log(magnitude[i]) - np.log(magnitude[i + 1]))
    margin = 180 + phase[i] + fraction * (phase[i + 1] - phase[i])

    # A phase that has turned more than half a turn either way before the
    # crossover means the locus has already passed the negative real axis
    # with |T| above 1, so a margin read there would be meaningless.
    if not -180 <= margin <= 180:
        raise MeasError(f"phase at the crossover ({margin - 180:.0f} deg) is outside one half turn")
    return margin


def inband_margin(f, gain):
    """Least 180 deg plus the phase of gain wherever |gain| >= 1.

    The ends of each span with |gain| >= 1 are interpolated, so the figure is
    never above the margin at the crossover. It catches a phase dip well inside
    the band that a lead near the crossover would hide.
    """
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise MeasError(f"loop gain at {f[0]:g} Hz has phase {phase[0]:.0f} deg, so the feedback is not negative")
    above = magnitude >= 1
    if not np.any(above):
        raise MeasError(f"|T| stays below 1 between {f[0]:g} and {f[-1]:g} Hz")

    margins = list(180 + phase[above])
    log_magnitude = np.log(magnitude)
    for i in np.flatnonzero(above[:-1] != above[1:]):
        fraction = log_magnitude[i] / (log_magnitude[i] - log_magnitude[i + 1])
        margins.append(180 + phase[i] + fraction * (phase[i + 1] - phase[i]))
    return min(margins)


# =============================================================================
# Peaking
# =============================================================================

def peaking(h):
    """Largest |h| above its value at the lowest frequency, in dB, 0 if none.

    h runs over rising frequency. The figure is the largest sample, so a
    sweep of 40 points per decade may read the peak of a section with Q = 2
    up to 0.05 dB low.
    """
    magnitude = np.abs(h)
    if magnitude[0] <= 0:
        raise MeasError("zero response at the lowest frequency")
    return max(0.0, 20 * np.log10(np.max(magnitude) / magnitude[0]))
