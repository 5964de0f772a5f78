# -----------------------------------------------------------------------------
# benches.py  Figures of each testbench from its run folder
# -----------------------------------------------------------------------------

import sys

import numpy as np

from .reader import MeasError, read
from .signals import (cutoff, fundamental, inband_margin, loop_gain, magnitude_at,
                      noise_rms, peaking, phase_margin, settle_time, settled_value,
                      step_response, thd_db, time_mean, window)


# =============================================================================
# Benches
# =============================================================================

def channel(args, folder):
    t, (iout,) = read(folder / "channel.txt", [args.iout])
    amplitude = fundamental(t, iout, args.freq, args.periods)
    return {"gain_db": 20 * np.log10(amplitude / args.amp)}


def ac(args, folder):
    cases = ("floor", "100n", "300n", "1u", "2u", "4u")
    cutoffs = {}
    peaks = {}
    for case in cases:
        f, (iout,) = read(folder / f"ac_{case}.txt", [args.iout], kind="complex")
        cutoffs[f"fc_{case}_hz"] = cutoff(f, iout)
        peaks[f"peaking_{case}_db"] = peaking(iout)

    figures = dict(cutoffs)
    figures["fc_hz"] = max(cutoffs.values(), key=lambda fc: abs(fc - args.target))
    figures.update(peaks)
    figures["peaking_db"] = max(peaks.values())
    return figures


def gain(args, folder):
    if not args.tags:
        raise MeasError("--tags is empty")
    figures = {}
    for tag in args.tags:
        f, (iout,) = read(folder / f"gain_{tag}.txt", [args.iout], kind="complex")
        figures[f"gain_{tag}_db"] = 20 * np.log10(magnitude_at(f, iout, args.freq))
    figures["gain_spread_db"] = max(figures.values()) - min(figures.values())
    return figures


def snr(args, folder):
    t, (iout,) = read(folder / "snr_tran.txt", [args.iout])
    f, (density,) = read(folder / "snr_noise.txt", [args.noise], kind="any")
    signal = fundamental(t, iout, args.freq, args.periods) / np.sqrt(2)
    noise = noise_rms(f, density, args.flo, args.fhi)
    return {"signal_rms_a": signal,
            "noise_rms_a":  noise,
            "snr_db":       20 * np.log10(signal / noise)}


def thd(args, folder):
    figures = {}
    for name, file, freq in (("thd_db",      "thd_1k.txt",   args.f1),
                             ("thd_edge_db", "thd_edge.txt", args.f2)):
        t, (iout,) = read(folder / file, [args.iout])
        figures[name] = thd_db(t, iout, freq, args.start, args.periods, args.harmonics)
    return figures


def feedthrough(args, folder):
    t, (iout,) = read(folder / "feed.txt", [args.iout])
    before = time_mean(t, iout, args.tstep - args.before, args.tstep)
    _, after = window(t, iout, args.tstep, args.tstep + args.window)
    if t[-1] - args.last <= args.tstep:
        raise MeasError(f"last span of {args.last:g} s reaches back to the step")
    settled = time_mean(t, iout, t[-1] - args.last, t[-1])
    return {"peak_pct":       100 * np.max(np.abs(after - before)) / args.inew,
            "offset_rest_na": 1e9 * before,
            "settled_pct":    100 * (settled - before) / args.inew}


def attack(args, folder):
    cases = (1, 2, 3)
    if not args.steps or not set(args.steps) <= set(cases):
        raise MeasError(f"--steps must name cases among {cases}")
    figures = {}
    for case in cases:
        t, (ienv,) = read(folder / f"attack_{case}.txt", [args.ienv])
        t90, overshoot = step_response(t, ienv, args.tstep, args.final)
        figures[f"t90_{case}_ms"] = 1e3 * t90
        figures[f"overshoot_{case}_pct"] = overshoot
    figures["t90_ms"] = max(figures[f"t90_{case}_ms"] for case in args.steps)
    figures["overshoot_pct"] = max(figures[f"overshoot_{case}_pct"] for case in cases)
    return figures


def startup(args, folder):
    cases = args.cases
    if not cases or len(args.ramp) != len(cases):
        raise MeasError(f"--ramp needs one ramp end time for each of the {len(cases)} cases")
    t, (ienv,) = read(folder / "startup_floor.txt", [args.ienv])
    floor = settled_value(t, ienv, args.span, args.drift)
    figures = {"floor_na": 1e9 * floor}

    off_floor = []
    for case, ramp_end in zip(cases, args.ramp):
        t, (ienv, ivdd) = read(folder / f"startup_{case}.txt", [args.ienv, args.ivdd])
        figures[f"peak_{case}_ua"] = 1e6 * supply_peak(ivdd)
        figures[f"settle_{case}_ms"] = 1e3 * settle_time(t, ienv, ramp_end, args.tref, args.tol)
        reference = np.interp(args.tref, t, ienv)
        figures[f"env_{case}_na"] = 1e9 * reference
        figures[f"ratio_{case}"] = reference / floor
        if abs(reference / floor - 1) > args.tol:
            off_floor.append(f"{case} ramp: env at {args.tref:g} s is {reference / floor:.3g} times the floor")

    # A bias that settles away from the floor leaves settle_ms missing, so its row fails.
    for reason in off_floor:
        print(f"meas {args.bench}: {reason}", file=sys.stderr)
    if not off_floor:
        figures["settle_ms"] = max(figures[f"settle_{case}_ms"] for case in cases)
    figures["peak_ua"] = max(figures[f"peak_{case}_ua"] for case in cases)
    return figures


def supply_peak(ivdd):
    """Largest current drawn from a supply source, whose own current is negative when it delivers."""
    drawn = -ivdd
    if np.max(drawn) <= 0:
        raise MeasError("the supply never delivers current; the vector may have the wrong sign")
    return np.max(drawn)


def idle(args, folder):
    t, (ivdd,) = read(folder / "idle.txt", [args.ivdd])
    return {"idd_ua": 1e6 * time_mean(t, np.abs(ivdd), t[-1] - args.last, t[-1])}


def phase_margins(prefix, inband=False):
    def bench(args, folder):
        if not args.tags:
            raise MeasError("--tags is empty")
        crossover = {}
        lowest = {}
        undecided = []
        for tag in args.tags:
            f, (va, vb) = read(folder / f"{prefix}_{tag}_v.txt", [args.va, args.vb], kind="complex")
            fi, (ia,) = read(folder / f"{prefix}_{tag}_i.txt", [args.ia], kind="complex")
            if len(f) != len(fi) or not np.allclose(f, fi, rtol=1e-6, atol=0):
                raise MeasError(f"{prefix}_{tag}: the two runs have different frequencies")
            gain = loop_gain(va, vb, ia)
            try:
                crossover[tag] = phase_margin(f, gain)
                if inband:
                    lowest[tag] = inband_margin(f, gain)
            except MeasError as error:
                undecided.append(f"{prefix}_{tag}: {error}")

        figures = {f"pm_{tag}_deg": margin for tag, margin in crossover.items()}
        figures.update({f"inband_{tag}_deg": margin for tag, margin in lowest.items()})

        # An undecided bias point leaves pm_min_deg missing, so its row fails.
        for reason in undecided:
            print(f"meas {args.bench}: {reason}", file=sys.stderr)
        if undecided:
            return figures
        if inband:
            figures["pm_crossover_deg"] = min(crossover.values())
            figures["pm_inband_deg"] = min(lowest.values())
            figures["pm_min_deg"] = min(figures["pm_crossover_deg"], figures["pm_inband_deg"])
        else:
            figures["pm_min_deg"] = min(crossover.values())
        return figures
    return bench


# =============================================================================
# Characterization
# =============================================================================

def decay_time_constant(t, y, start, high, low, trim):
    """Time constant of an exponential fall of y from high to low after start.

    ln y is fitted by a straight line over the part of the fall that lies
    between the fractions trim and 1 - trim of the way from ln high to
    ln low. The release sink discharges the hold node at a constant current,
    so env falls exponentially towards zero and stops where the detector
    catches the new peak, not exponentially towards low.
    """
    if not 0 <= trim < 0.5:
        raise MeasError(f"fit trim {trim:g} is outside 0..0.5")
    if not high > low > 0:
        raise MeasError(f"no fall from {high:g} to {low:g}")
    upper = high * (low / high) ** trim
    lower = high * (low / high) ** (1 - trim)

    ts, ys = window(t, y, start, t[-1])
    below_upper = np.flatnonzero(ys <= upper)
    if len(below_upper) == 0:
        raise MeasError(f"never falls below {upper:g}")
    first = below_upper[0]
    below_lower = np.flatnonzero(ys[first:] <= lower)
    if len(below_lower) == 0:
        raise MeasError(f"never falls below {lower:g}")
    last = first + below_lower[0]
    if last - first < 5:
        raise MeasError(f"{last - first} samples in the fall from {upper:g} to {lower:g}")

    slope = np.polyfit(ts[first:last + 1], np.log(ys[first:last + 1]), 1)[0]
    if slope >= 0:
        raise MeasError("ln y does not fall over the fit")
    return -1 / slope


def release(args, folder):
    t, (ienv,) = read(folder / "release.txt", [args.ienv])
    if not t[0] < args.tup < args.tdown < t[-1]:
        raise MeasError(f"steps at {args.tup:g} s and {args.tdown:g} s do not lie in order "
                        f"inside the data {t[0]:g}..{t[-1]:g}")

    t_low, env_low = window(t, ienv, t[0], args.tup)
    t_high, env_high = window(t, ienv, t[0], args.tdown)
    before = settled_value(t_low, env_low, args.span, args.drift)
    high = settled_value(t_high, env_high, args.span, args.drift)
    after = settled_value(t, ienv, args.span, args.drift)
    if high <= (1 + args.tol) * before:
        raise MeasError(f"env at the high tone ({high:g}) is not above its level before ({before:g})")

    # A release slower than the record can still look flat over two spans,
    # so the low tone must also bring env back to its level before the steps.
    if abs(after - before) > args.tol * before:
        raise MeasError(f"env at the end ({after:g}) is not back to its level before ({before:g})")

    t90, _ = step_response(t_high, env_high, args.tup, args.span)
    release_time = settle_time(t, ienv, args.tdown, t[-1], args.tol)
    tau = decay_time_constant(t, ienv, args.tdown, high, after, args.trim)
    return {"env_before_na":  1e9 * before,
            "env_high_na":    1e9 * high,
            "env_after_na":   1e9 * after,
            "attack_t90_ms":  1e3 * t90,
            "release_ms":     1e3 * release_time,
            "release_tau_ms": 1e3 * tau}


def nano(tag):
    """Current of a tag such as 25n or 37.5n, in A."""
    if not tag.endswith("n"):
        raise MeasError(f"tag {tag} is not in nA")
    try:
        return 1e-9 * float(tag[:-1])
    except ValueError:
        raise MeasError(f"tag {tag} is not a number of nA") from None


def tuning(args, folder):
    if args.reference not in args.tags:
        raise MeasError(f"reference {args.reference} is not among the tags")
    points = {}
    for tag in args.tags:
        file = folder / f"tuning_{tag}.txt"
        f, (iout,) = read(file, [args.iout], kind="complex")
        _, (floor, vinp, vlref) = read(file, ["floor", "vinp", "vlref"])
        points[tag] = (nano(tag), cutoff(f, iout), 20 * np.log10(np.abs(iout[0])), floor[0],
                       vinp[0] - vlref[0])

    itune, fc, _, _, _ = points[args.reference]
    slope = fc / itune
    figures = {}
    for tag, (itune, fc, gain, floor, headroom) in points.items():
        name = tag.replace(".", "p")
        figures[f"fc_{name}_hz"] = fc
        figures[f"fc_ratio_{name}"] = fc / itune / slope
        figures[f"gain_{name}_db"] = gain
        figures[f"floor_{name}_na"] = 1e9 * floor
        figures[f"headroom_{name}_mv"] = 1e3 * headroom
    return figures


def supply(args, folder):
    if not args.cases or not args.freqs:
        raise MeasError("--cases and --freqs must not be empty")
    figures = {}
    for case in args.cases:
        f, currents = read(folder / f"supply_{case}.txt", [args.iout, args.ipin], kind="complex")
        for where, current in zip(("out", "pin"), currents):
            for freq in args.freqs:
                figures[f"{where}_{case}_{freq:g}hz_na_per_v"] = 1e9 * magnitude_at(f, current, freq)
            fs, magnitude = window(f, np.abs(current), args.flo, args.fhi)
            worst = np.argmax(magnitude)
            figures[f"{where}_{case}_max_na_per_v"] = 1e9 * magnitude[worst]
            figures[f"{where}_{case}_max_hz"] = fs[worst]
    return figures


# =============================================================================
# Output
# =============================================================================

def lines(figures):
    """The "name = number" lines of a bench's figures, all of them finite."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasError(f"{name} is not finite")
    return [f"{name} = {float(value):.6g}" for name, value in figures.items()]
