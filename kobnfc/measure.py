import numpy as np


class MeasureError(ValueError):
    pass


# a switch counts as conducting once its gate is this far from the off rail,
# well short of the threshold, so that a late edge or a re-trigger pulse that
# stays under mid-rail is still seen
CONDUCTION_MARGIN = 0.4


def _floats(*arrays):
    out = [np.asarray(a, dtype=float) for a in arrays]
    for a in out:
        if a.ndim != 1 or a.shape != out[0].shape:
            raise MeasureError("signals must be one-dimensional and of equal length")
        if not np.all(np.isfinite(a)):
            raise MeasureError("signal holds NaN or infinite values")
    return out


def _interpolate_crossing(t0, t1, x0, x1):
    if x1 == x0:
        return t0
    return t0 + (t1 - t0) * (-x0) / (x1 - x0)


def rising_crossings(time, signal, level=0.0, hysteresis=0.0):
    """Times at which signal rises through level, after having been below level - hysteresis."""
    time, signal = _floats(time, signal)
    x = signal - level
    found = []
    armed = False
    for k in range(1, len(x)):
        if x[k - 1] < -hysteresis:
            armed = True
        if armed and x[k - 1] < 0.0 <= x[k]:
            found.append(_interpolate_crossing(time[k - 1], time[k], x[k - 1], x[k]))
            armed = False
    return np.array(found)


def falling_crossings(time, signal, level=0.0, hysteresis=0.0):
    """Times at which signal falls through level, after having been above level + hysteresis."""
    time, signal = _floats(time, signal)
    return rising_crossings(time, -signal, -level, hysteresis)


def cycle_bounds(time, vin, cycles, hysteresis):
    """Boundaries of the last `cycles` whole cycles, at the rising zero crossings of vin."""
    crossings = rising_crossings(time, vin, 0.0, hysteresis)
    if len(crossings) < cycles + 1:
        raise MeasureError(f"{len(crossings) - 1 if len(crossings) else 0} whole cycles found, "
                           f"{cycles} needed")
    return crossings[-(cycles + 1):]


def insert_points(time, signals, points):
    """Add samples at the given times, interpolated linearly, to time and every signal."""
    time = np.asarray(time, dtype=float)
    points = np.asarray(points, dtype=float)
    if len(points) and (points.min() < time[0] or points.max() > time[-1]):
        raise MeasureError("a boundary lies outside the data")
    points = points[~np.isin(points, time)]
    index = np.searchsorted(time, points)
    new_time = np.insert(time, index, points)
    new_signals = [np.insert(np.asarray(s, dtype=float), index, np.interp(points, time, s))
                   for s in signals]
    return new_time, new_signals


def _segments_in_cycles(time, bounds):
    middle = 0.5 * (time[1:] + time[:-1])
    return np.searchsorted(bounds, middle) - 1


def integrate(time, signal, start, stop):
    """Integral of signal from start to stop, trapezoidal."""
    time, signal = _floats(time, signal)
    time, (signal,) = insert_points(time, [signal], [start, stop])
    inside = (time >= start) & (time <= stop)
    return np.trapezoid(signal[inside], time[inside])


def mean(time, signal, start, stop):
    if stop <= start:
        raise MeasureError("empty interval")
    return integrate(time, signal, start, stop) / (stop - start)


def _positive_where(time, value, condition):
    """Per segment, the integral of max(value, 0) over the part where condition > 0."""
    length = np.diff(time)
    c0, c1 = condition[:-1], condition[1:]
    v0, v1 = value[:-1], value[1:]
    with np.errstate(divide="ignore", invalid="ignore"):
        cross = np.where(c0 != c1, c0 / (c0 - c1), 0.0)
    lower = np.where(c0 > 0, 0.0, np.where(c1 > 0, cross, 1.0))
    upper = np.where(c0 > 0, np.where(c1 > 0, 1.0, cross), 1.0)
    span = np.clip(upper - lower, 0.0, 1.0)
    a = v0 + (v1 - v0) * lower
    b = v0 + (v1 - v0) * upper
    both = (a >= 0) & (b >= 0)
    mixed = (a > 0) != (b > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        part = np.where(mixed, np.maximum(a, b) ** 2 / (2.0 * (np.abs(a) + np.abs(b))), 0.0)
    area = np.where(both, 0.5 * (a + b), part)
    return area * span * length


def conduction_charge(time, current, gate, vout, bounds, switch):
    """Forward and reverse charge through the pin in each cycle's conduction window of a switch.

    The window of N1 is gn more than CONDUCTION_MARGIN above vss, that of P1 gp more
    than CONDUCTION_MARGIN below vout. N1 conducts forward when current flows out of
    the pin, P1 when it flows in (current is into the pin).
    """
    time, current, gate, vout = _floats(time, current, gate, vout)
    if switch == "n":
        window, forward_sign = gate - CONDUCTION_MARGIN, -1.0
    elif switch == "p":
        window, forward_sign = vout - CONDUCTION_MARGIN - gate, 1.0
    else:
        raise MeasureError(f"unknown switch {switch!r}")
    time, (current, window) = insert_points(time, [current, window], bounds)
    cycle = _segments_in_cycles(time, bounds)
    cycles = len(bounds) - 1
    keep = (cycle >= 0) & (cycle < cycles)
    forward = _positive_where(time, forward_sign * current, window)
    reverse = _positive_where(time, -forward_sign * current, window)
    return (np.bincount(cycle[keep], forward[keep], cycles),
            np.bincount(cycle[keep], reverse[keep], cycles))


def reverse_percent(*pairs):
    """Worst reverse over forward charge, in percent, over all (forward, reverse) pairs and cycles."""
    worst = None
    for forward, reverse in pairs:
        forward = np.asarray(forward, dtype=float)
        reverse = np.asarray(reverse, dtype=float)
        if len(forward) == 0 or np.any(forward <= 0.0):
            raise MeasureError("a switch carried no forward charge in a cycle")
        ratio = float(np.max(100.0 * reverse / forward))
        worst = ratio if worst is None else max(worst, ratio)
    if worst is None:
        raise MeasureError("no switch given")
    return worst


def crossings_per_cycle(time, signal, level, bounds):
    """How often signal crosses level (an array or a number) within each cycle."""
    time, signal = _floats(time, signal)
    level = np.broadcast_to(np.asarray(level, dtype=float), signal.shape)
    time, (difference,) = insert_points(time, [signal - level], bounds)
    counts = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        above = difference[(time >= start) & (time <= stop)] > 0.0
        counts.append(int(np.count_nonzero(above[1:] != above[:-1])))
    return np.array(counts, dtype=int)


def missed_cycles(time, gn, gp, vout, bounds):
    """Cycles in which N1 or P1 did not open and close its conduction window exactly once."""
    vout = np.asarray(vout, dtype=float)
    n = crossings_per_cycle(time, gn, CONDUCTION_MARGIN, bounds)
    p = crossings_per_cycle(time, gp, vout - CONDUCTION_MARGIN, bounds)
    return int(np.count_nonzero((n != 2) | (p != 2)))


def _per_cycle(time, signal, bounds, reduce):
    time, signal = _floats(time, signal)
    time, (signal,) = insert_points(time, [signal], bounds)
    return np.array([reduce(signal[(time >= start) & (time <= stop)])
                     for start, stop in zip(bounds[:-1], bounds[1:])])


def cycle_peaks(time, signal, bounds):
    return _per_cycle(time, signal, bounds, np.max)


def cycle_minima(time, signal, bounds):
    return _per_cycle(time, signal, bounds, np.min)


def cycle_means(time, signal, bounds):
    return np.array([mean(time, signal, start, stop) for start, stop in zip(bounds[:-1], bounds[1:])])


def ripple(time, vout, bounds):
    """Largest peak-to-peak swing of vout within one cycle."""
    return float(np.max(_per_cycle(time, vout, bounds, np.ptp)))


def drift(time, vout, bounds):
    """Change of the cycle mean of vout across the window, from a straight-line fit, relative to its mean."""
    means = cycle_means(time, vout, bounds)
    if len(means) < 2:
        raise MeasureError("drift needs two cycles")
    middles = 0.5 * (bounds[:-1] + bounds[1:])
    slope = np.polyfit(middles - middles[0], means, 1)[0]
    return float(slope * (bounds[-1] - bounds[0]) / np.mean(means))


def settle_faults(time, vin, vout, su, bounds, vdd, peak_tolerance=0.005, drift_limit=0.0005):
    """Reasons why a window is not a valid steady state; empty when it is."""
    time, vin, vout, su = _floats(time, vin, vout, su)
    faults = []
    inside = (time >= bounds[0]) & (time <= bounds[-1])
    if np.any(su[inside] >= 0.5 * vout[inside]):
        faults.append("su is not low over the whole window")
    peak = float(np.mean(cycle_peaks(time, vin, bounds)))
    if abs(peak / vdd - 1.0) > peak_tolerance:
        faults.append(f"vin peak {peak:.4f} V is {100 * (peak / vdd - 1):+.2f}% from {vdd:g} V")
    change = drift(time, vout, bounds)
    if abs(change) >= drift_limit:
        faults.append(f"vout drifts {100 * change:+.3f}% across the window")
    return faults


def amplitude_faults(time, amplitude, bounds, limit=0.0005):
    """Reasons why the emf amplitude of a leveled source was not still over the window; empty when it was.

    The span of every sample in the window, against its mean, must stay under limit, so that a
    leveling loop left on through the window acts as a frozen emf and holds no slow swing of its own.
    """
    time, amplitude = _floats(time, amplitude)
    time, (amplitude,) = insert_points(time, [amplitude], [bounds[0], bounds[-1]])
    inside = amplitude[(time >= bounds[0]) & (time <= bounds[-1])]
    level = float(np.mean(inside))
    if level <= 0.0:
        return ["the emf amplitude is not positive over the window"]
    span = float(np.ptp(inside)) / level
    if span > limit:
        return [f"the emf amplitude moves by {100 * span:.3f}% over the window"]
    return []


def values_at(time, signal, moments):
    """signal at each of the moments, interpolated."""
    time, signal = _floats(time, signal)
    moments = np.asarray(moments, dtype=float)
    if len(moments) == 0 or moments.min() < time[0] or moments.max() > time[-1]:
        raise MeasureError("a moment lies outside the data")
    return np.interp(moments, time, signal)


def phase_at(moments, frequency, offset=0.0):
    """Mean phase, in radians within (-pi, pi], of a cosine of the frequency and the phase offset
    at the moments; the mean is taken on the circle, so a spread across pi does not cancel."""
    moments = np.asarray(moments, dtype=float)
    if len(moments) == 0:
        raise MeasureError("no moment given")
    pointer = np.mean(np.exp(1j * (2.0 * np.pi * frequency * moments + offset)))
    if abs(pointer) < 0.5:
        raise MeasureError("the phases at the moments are spread too widely for a mean")
    return float(np.angle(pointer))


def pce_percent(time, vin, iin, vout, iload, start, stop):
    """Output power (iload times mean vout) over the mean input power at the pin, in percent."""
    time, vin, iin, vout = _floats(time, vin, iin, vout)
    power_in = mean(time, vin * iin, start, stop)
    if power_in <= 0.0:
        raise MeasureError("no power flows into the pin")
    return 100.0 * iload * mean(time, vout, start, stop) / power_in


def fundamental(time, signal, start, stop, cycles):
    """Complex amplitude of the fundamental over `cycles` whole cycles from start to stop."""
    time, signal = _floats(time, signal)
    omega = 2.0 * np.pi * cycles / (stop - start)
    time, (signal,) = insert_points(time, [signal], [start, stop])
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    phasor = signal[inside] * np.exp(-1j * omega * (t - start))
    return 2.0 * np.trapezoid(phasor, t) / (stop - start), omega


def input_capacitance(time, vin, iin, bounds):
    """Capacitance from the fundamental of the pin current over that of vin."""
    cycles = len(bounds) - 1
    voltage, omega = fundamental(time, vin, bounds[0], bounds[-1], cycles)
    current, _ = fundamental(time, iin, bounds[0], bounds[-1], cycles)
    if abs(voltage) == 0.0:
        raise MeasureError("vin has no fundamental")
    return float((current / voltage).imag / omega)


def first_reach(time, signal, level):
    """First time signal reaches level, interpolated; None if it never does."""
    time, signal = _floats(time, signal)
    above = np.nonzero(signal >= level)[0]
    if len(above) == 0:
        return None
    k = above[0]
    if k == 0:
        return float(time[0])
    return float(_interpolate_crossing(time[k - 1], time[k], signal[k - 1] - level, signal[k] - level))


def t90(time, vout, final):
    return first_reach(time, vout, 0.9 * final)


def release(time, su, vout, hysteresis=0.25):
    """Time and vout level at which su first fell through vout/2, after having been above it
    by hysteresis; None if it never did."""
    time, su, vout = _floats(time, su, vout)
    falls = falling_crossings(time, su - 0.5 * vout, 0.0, hysteresis)
    if len(falls) == 0:
        return None
    moment = float(falls[0])
    return moment, float(np.interp(moment, time, vout))


def relapse(time, su, vout, after):
    """First sample time after `after` at which su is back above vout/2; None if it stayed low."""
    time, su, vout = _floats(time, su, vout)
    back = np.nonzero((time > after) & (su > 0.5 * vout))[0]
    return float(time[back[0]]) if len(back) else None


def hold_end(time, su, vout, moment, fraction=0.9):
    """Last sample time before moment at which su was still within fraction of vout; None if never.

    The comparators start to drive the gates as soon as su leaves vout, ahead of the release moment.
    """
    time, su, vout = _floats(time, su, vout)
    held = np.nonzero((time < moment) & (su > fraction * vout))[0]
    return float(time[held[-1]]) if len(held) else None


def cycles_between(time, vin, start, stop, hysteresis):
    """Boundaries of the whole cycles from start to stop, at the rising zero crossings of vin."""
    crossings = rising_crossings(time, vin, 0.0, hysteresis)
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if len(inside) < 2:
        raise MeasureError("no whole cycle between start and stop")
    return inside


def largest_cycle_gap(time, signal, reference, bounds):
    """Cycle mean of signal minus reference, with its sign, in the cycle where its magnitude is largest.

    The mean leaves out the carrier that the switching node couples onto both nets.
    """
    time, signal, reference = _floats(time, signal, reference)
    gaps = cycle_means(time, signal - reference, bounds)
    return float(gaps[np.argmax(np.abs(gaps))])


def startup_faults(time, vout, su, gn, gp, final, bounds, released, end_tolerance=0.02, check_end=True):
    """Reasons why a cold run gives no t90; empty when it does.

    released is what release() gave for the run, time and level or None. The run must
    release su, reach 90% of final, keep su low from its first release on, and switch each
    gate exactly once in each of the cycles in bounds. With check_end it must also end
    within end_tolerance of final over those cycles, which only a run long enough to
    settle can do.
    """
    time, vout, su, gn, gp = _floats(time, vout, su, gn, gp)
    if released is None:
        return ["su did not release"]
    faults = []
    if t90(time, vout, final) is None:
        faults.append(f"vout never reached 90% of {final:.4f} V")
    back = relapse(time, su, vout, released[0])
    if back is not None:
        faults.append(f"su rose again at {1e6 * back:.3f} us")
    end = mean(time, vout, bounds[0], bounds[-1])
    if check_end and abs(end / final - 1.0) > end_tolerance:
        faults.append(f"vout ends at {end:.4f} V, {100 * (end / final - 1):+.2f}% from {final:.4f} V")
    missed = missed_cycles(time, gn, gp, vout, bounds)
    if missed:
        faults.append(f"the gates missed {missed} of the last {len(bounds) - 1} cycles")
    return faults


def low_spans(time, signal, vout, hysteresis=0.25):
    """Spans in which signal lies below vout/2, from each fall through it (after having been above
    it by hysteresis) to the next rise; a span still open at the end of the data ends in None."""
    time, signal, vout = _floats(time, signal, vout)
    difference = signal - 0.5 * vout
    falls = falling_crossings(time, difference, 0.0, hysteresis)
    rises = rising_crossings(time, difference, 0.0, hysteresis)
    spans = []
    for fall in falls:
        later = rises[rises > fall]
        spans.append((float(fall), float(later[0]) if len(later) else None))
    return spans


def first_crossing(time, signal, level, start, stop=None, rising=True):
    """First time after start, and before stop unless it is None, at which signal crosses level
    (a number or an array like signal) upwards, or downwards with rising False; None if it doesn't."""
    time, signal = _floats(time, signal)
    level = np.broadcast_to(np.asarray(level, dtype=float), signal.shape)
    x = signal - level if rising else level - signal
    index = np.nonzero((x[:-1] < 0.0) & (x[1:] >= 0.0))[0]
    for k in index:
        moment = _interpolate_crossing(time[k], time[k + 1], x[k], x[k + 1])
        if moment <= start:
            continue
        if stop is not None and moment >= stop:
            return None
        return float(moment)
    return None


def transition_time(time, signal, low, high, start, stop=None, rising=True):
    """Time that the first edge after start takes from low to high (rising) or from high to low
    (falling), both numbers or arrays like signal; None if the edge is not completed before stop."""
    first, last = (low, high) if rising else (high, low)
    begin = first_crossing(time, signal, first, start, stop, rising)
    if begin is None:
        return None
    end = first_crossing(time, signal, last, begin, stop, rising)
    return None if end is None else end - begin


def largest_mean(time, signal, windows):
    """Largest mean of signal over the windows, each a (start, stop) pair."""
    if not windows:
        raise MeasureError("no window given")
    return max(mean(time, signal, start, stop) for start, stop in windows)


def rises_between(time, signal, start, stop, hysteresis):
    """How often signal rises through zero after start and before stop, each time after having
    been below -hysteresis."""
    crossings = rising_crossings(time, signal, 0.0, hysteresis)
    return int(np.count_nonzero((crossings > start) & (crossings < stop)))


def trip_levels(time, vout, su, hysteresis=0.25):
    """vout at which su fell through vout/2 while vout rose (release), and at which it rose
    through vout/2 while vout fell (return).

    Each must happen exactly once, in either order. A rise counts only once su has been
    hysteresis below vout/2, so su following vout up at power-up is not taken for a return.
    """
    time, vout, su = _floats(time, vout, su)
    difference = su - 0.5 * vout
    falls = falling_crossings(time, difference, 0.0, hysteresis)
    rises = rising_crossings(time, difference, 0.0, hysteresis)
    if len(falls) != 1 or len(rises) != 1:
        raise MeasureError(f"su fell {len(falls)} and rose {len(rises)} times, once each expected")

    def level(moment, rising):
        k = min(max(int(np.searchsorted(time, moment)), 1), len(time) - 1)
        slope = vout[k] - vout[k - 1]
        if (slope > 0.0) != rising or slope == 0.0:
            raise MeasureError(f"su {'fell' if rising else 'rose'} at {1e6 * moment:.3f} us "
                               f"while vout {'fell' if rising else 'rose'} or stood still")
        return float(np.interp(moment, time, vout))

    return level(falls[0], True), level(rises[0], False)
