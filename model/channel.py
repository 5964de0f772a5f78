# -----------------------------------------------------------------------------
# channel.py  Error-and-noise model of the faglog channel
# -----------------------------------------------------------------------------
"""Error-and-noise model of the faglog channel.

The bias follows the detector's law

    I_b(A) = max(I_floor, k A + I_0)

and each block adds output noise whose density follows a power of the bias,

    S_blk(f, I_b) = S_blk(f, I_j) (I_b / I_j)^n_j(f)

between the characterized biases I_j. The exponent lies between 1 (shot
noise of currents that follow I_b) and 2 (a fixed current carried to the
output with a gain I_b / I_tun, and flicker noise). A block's density is
taken at its own output and reaches out through its transfer T_blk(f, I_b). The SNR of a tone of peak A is

    SNR(A) = (G A)^2 / 2 / integral of sum |T_blk|^2 S_blk over the band

with G the channel's gain at the tone. The static bias feedthrough of a
step from I_1 to I_2 is the change of out over I_2; its spread is the root
sum of squares of each matched group's sensitivity times its threshold
sigma A_VT / sqrt(W L).
"""

import numpy as np

from meas import MeasError
from meas.signals import window

BAND = (100.0, 6000.0)
LIMIT_DB = 40.0


# =============================================================================
# Detector law
# =============================================================================

def bias(amplitude, floor, slope, offset):
    """Settled bias for a tone of peak amplitude (A)."""
    return np.maximum(floor, slope * np.asarray(amplitude, dtype=float) + offset)


def measured_bias(amplitude, amplitudes, biases, slope, offset):
    """Settled bias for a tone of peak amplitude (A), read from tone runs.

    Between the tones that were run, the bias is interpolated linearly in
    amplitude, which follows the law above the floor and the rounded knee
    where the law meets the floor. Above the largest tone the fitted law
    holds.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    biases = np.asarray(biases, dtype=float)
    if len(amplitudes) < 2 or len(amplitudes) != len(biases):
        raise MeasError("two or more detector points are needed, one bias each")
    if amplitudes[0] != 0 or np.any(np.diff(amplitudes) <= 0):
        raise MeasError("detector points must start at no tone and rise")
    if not np.all(np.isfinite(biases)) or np.any(biases <= 0):
        raise MeasError("a detector bias is not positive")
    amplitude = np.asarray(amplitude, dtype=float)
    return np.where(amplitude <= amplitudes[-1], np.interp(amplitude, amplitudes, biases),
                    slope * amplitude + offset)


def fit_detector(amplitudes, biases, floor, above=1.5):
    """Slope, offset and worst relative error of the law above the floor.

    Only points whose bias is at least `above` times the floor are fitted,
    since the floor clamp holds the others. The fit is least squares in
    relative error, so small and large amplitudes weigh alike.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    biases = np.asarray(biases, dtype=float)
    if floor <= 0:
        raise MeasError(f"detector floor {floor:g} A is not positive")
    if len(amplitudes) != len(biases) or np.any(biases <= 0):
        raise MeasError("detector points are missing or not positive")
    used = biases >= above * floor
    if np.count_nonzero(used) < 3:
        raise MeasError(f"{np.count_nonzero(used)} detector points above the floor, 3 needed")

    weights = 1 / biases[used]
    design = np.column_stack((amplitudes[used], np.ones(np.count_nonzero(used)))) * weights[:, None]
    (slope, offset), *_ = np.linalg.lstsq(design, biases[used] * weights, rcond=None)
    if slope <= 0:
        raise MeasError(f"detector slope {slope:g} is not positive")
    error = np.max(np.abs(bias(amplitudes[used], floor, slope, offset) / biases[used] - 1))
    return slope, offset, error


# =============================================================================
# Noise law of a block
# =============================================================================

def density(biases, densities, bias):
    """Power density of a block at a bias, a power of the bias between the characterized ones.

    densities holds one power density per characterized bias (rows) and
    frequency (columns), in A^2/Hz. Between two characterized biases I_j and
    I_j+1 the density goes as (I / I_j)^n_j with the local exponent
    n_j = ln(S_j+1 / S_j) / ln(I_j+1 / I_j); beyond the ends the end
    segment's exponent holds.
    """
    biases = np.asarray(biases, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if densities.ndim != 2 or densities.shape[0] != len(biases):
        raise MeasError("one density row per bias is needed")
    if len(biases) < 2 or np.any(np.diff(biases) <= 0):
        raise MeasError("two or more increasing biases are needed")
    if not np.all(np.isfinite(densities)) or np.any(densities < 0):
        raise MeasError("a block density is negative or not finite")

    segment = int(np.clip(np.searchsorted(biases, bias) - 1, 0, len(biases) - 2))
    low, high = densities[segment], densities[segment + 1]
    ratio = np.log(bias / biases[segment]) / np.log(biases[segment + 1] / biases[segment])
    with np.errstate(divide="ignore", invalid="ignore"):
        exponent = np.where((low > 0) & (high > 0), np.log(high / low), 0.0)
    return np.where((low > 0) & (high > 0), low * np.exp(ratio * exponent),
                    np.maximum(low + ratio * (high - low), 0.0))


def integrate(frequency, psd, band=BAND):
    """Power of a density over the band, by the trapezoid rule."""
    span, values = window(np.asarray(frequency, dtype=float), np.asarray(psd, dtype=float), *band)
    return float(np.trapezoid(values, span))


def transfer(biases, magnitudes, bias):
    """|T| at a bias, interpolated in log bias between the measured biases.

    magnitudes holds one row, or one value, per bias. Outside the measured
    biases the end row is used, since the transfer flattens there.
    """
    biases = np.asarray(biases, dtype=float)
    magnitudes = np.asarray(magnitudes, dtype=float)
    order = np.argsort(biases)
    where = np.log(np.clip(bias, biases.min(), biases.max()))
    rows = magnitudes[order].reshape(len(biases), -1)
    found = np.array([np.interp(where, np.log(biases[order]), column) for column in rows.T])
    return found.reshape(magnitudes.shape[1:])


# =============================================================================
# Signal to noise
# =============================================================================

def output_noise(frequency, blocks, bias, band=BAND):
    """Output noise power (A^2) at a bias, and each block's share.

    blocks maps a name to (biases, densities, transfer), with transfer a
    function of the bias that returns |T| on the frequency points, or None
    for a block whose density is already taken at the output.
    """
    shares = {}
    for name, (biases, densities, reach) in blocks.items():
        psd = density(biases, densities, bias)
        if reach is not None:
            psd = psd * reach(bias) ** 2
        shares[name] = integrate(frequency, psd, band)
    total = sum(shares.values())
    if not total > 0:
        raise MeasError(f"output noise power {total:g} A^2 at {bias:g} A is not positive")
    return total, shares


def snr_db(amplitude, gain, power):
    """SNR of a tone of peak amplitude through gain against a noise power."""
    if power <= 0:
        raise MeasError(f"noise power {power:g} A^2 is not positive")
    return 10 * np.log10((gain * amplitude) ** 2 / 2 / power)


def span_db(amplitudes, snr, top, limit=LIMIT_DB):
    """Width in dB of the run of amplitudes up to top where SNR >= limit.

    The run is read downward from top, so the figure is the span that is
    known to hold (at least this much). None when the SNR at top misses.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    snr = np.asarray(snr, dtype=float)
    order = np.argsort(amplitudes)
    amplitudes, snr = amplitudes[order], snr[order]
    inside = np.flatnonzero(amplitudes <= top * (1 + 1e-9))
    if len(inside) == 0:
        raise MeasError(f"no amplitude at or below {top:g} A")
    lowest = None
    for index in inside[::-1]:
        if snr[index] < limit:
            break
        lowest = amplitudes[index]
    if lowest is None:
        return None
    return 20 * np.log10(amplitudes[inside[-1]] / lowest)


# =============================================================================
# Bias feedthrough
# =============================================================================

def systematic_feedthrough(out_low, out_high, step):
    """Static change of out over the new bias, in percent."""
    if step <= 0:
        raise MeasError(f"bias step {step:g} A is not positive")
    return 100 * (out_high - out_low) / step


def sensitivity(changes_low, changes_high, step, offset):
    """Change of the static feedthrough (%) per volt of threshold offset."""
    return 100 * (np.asarray(changes_high) - np.asarray(changes_low)) / step / offset


def feedthrough_sigma(sensitivities, sigmas):
    """Root sum of squares of sensitivity (%/V) times threshold sigma (V)."""
    sensitivities = np.asarray(sensitivities, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if sensitivities.shape != sigmas.shape or len(sigmas) == 0:
        raise MeasError("one sigma per sensitivity is needed")
    if not np.all(np.isfinite(sensitivities)):
        raise MeasError("a sensitivity is not finite")
    return float(np.sqrt(np.sum((sensitivities * sigmas) ** 2)))


def threshold_sigma(avt_mv_um, area_um2):
    """Threshold sigma (V) of a group of units with a total gate area."""
    if area_um2 <= 0:
        raise MeasError(f"gate area {area_um2:g} um2 is not positive")
    return 1e-3 * avt_mv_um / np.sqrt(area_um2)
