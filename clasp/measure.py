import numpy as np


class MeasureError(ValueError):
    pass


def _increasing(scale, name):
    scale = np.asarray(scale, dtype=float)
    if scale.ndim != 1 or scale.size < 2:
        raise MeasureError(f"{name} needs at least two samples")
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{name} decreases")
    return scale


def _frequencies(frequency):
    frequency = _increasing(frequency, "frequency")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    return frequency


def _log_interpolate(frequency, i, fraction):
    lower, upper = np.log(frequency[i]), np.log(frequency[i + 1])
    return float(np.exp(lower + fraction * (upper - lower)))


def _unwrapped_phase(response):
    return np.degrees(np.unwrap(np.angle(response)))


def window_mean(time, values, start, stop):
    """Time-weighted mean over [start, stop]."""
    if not stop > start:
        raise MeasureError(f"empty averaging window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"averaging window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def _band_exit(time, error, band, first, last, what):
    """Time at which error enters +-band for good in samples first to last, or None if it never leaves."""
    outside = np.flatnonzero(np.abs(error[first:last + 1]) > band)
    if outside.size == 0:
        return None
    j = first + outside[-1]
    if j == last:
        raise MeasureError(f"{what} still outside +-{band:.3g} V at {time[last]:g} s, the end of its window")
    edge = np.copysign(band, error[j])
    fraction = (error[j] - edge) / (error[j] - error[j + 1])
    return float(time[j] + fraction * (time[j + 1] - time[j]))


# loop gain and buffer pole

def ratio(numerator, denominator, name="denominator"):
    denominator = np.asarray(denominator, dtype=complex)
    if np.any(denominator == 0):
        raise MeasureError(f"{name} is zero at some frequency")
    return np.asarray(numerator, dtype=complex) / denominator


def loop_gain(line, sense):
    """T for series injection between line and sense, large and positive at DC."""
    return -ratio(line, sense, "v(sense)")


def _crossover(frequency, loop):
    frequency = _frequencies(frequency)
    magnitude = np.abs(np.asarray(loop, dtype=complex))
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| is already {magnitude[0]:.3g} at the first frequency")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasureError(f"|T| never falls to 1 up to {frequency[-1]:g} Hz")
    i = below[0] - 1
    log_magnitude = np.log(magnitude)
    fraction = log_magnitude[i] / (log_magnitude[i] - log_magnitude[i + 1])
    return i, fraction


def unity_gain_frequency(frequency, loop):
    i, fraction = _crossover(frequency, loop)
    return _log_interpolate(np.asarray(frequency, dtype=float), i, fraction)


def phase_margin(frequency, loop, start_limit=90.0):
    i, fraction = _crossover(frequency, loop)
    phase = _unwrapped_phase(loop)

    # the unwrap starts at the first frequency, so a phase far from 0 there means
    # a swapped injection sign or a sweep that starts too high
    if abs(phase[0]) > start_limit:
        raise MeasureError(f"loop gain phase is {phase[0]:.1f} deg at the first frequency, not near 0")
    return float(180.0 + phase[i] + fraction * (phase[i + 1] - phase[i]))


def low_frequency_gain_db(frequency, loop, start_limit=45.0):
    """|T| in dB at the first frequency of the sweep."""
    _frequencies(frequency)
    first = complex(np.asarray(loop, dtype=complex)[0])
    if first == 0:
        raise MeasureError("loop gain is zero at the first frequency")
    # a negative real part there is a swapped injection, not a gain
    if abs(np.degrees(np.angle(first))) > start_limit:
        raise MeasureError(f"loop gain phase is {np.degrees(np.angle(first)):.1f} deg at the first frequency, not near 0")
    return float(20 * np.log10(abs(first)))


def phase_fall_frequency(frequency, response, degrees=45.0):
    frequency = _frequencies(frequency)
    phase = _unwrapped_phase(np.asarray(response, dtype=complex))
    # a current into a capacitor leads by less than a turn above its pole, so the top of the sweep
    # fixes the turn; a low-frequency path can take the start past 180 deg
    phase -= 360.0 * np.round(phase[-1] / 360.0)
    if phase[0] <= degrees:
        raise MeasureError(f"phase starts at {phase[0]:.1f} deg, not above {degrees:g}")
    below = np.flatnonzero(phase <= degrees)
    if below.size == 0:
        raise MeasureError(f"phase never falls to {degrees:g} deg up to {frequency[-1]:g} Hz")
    i = below[0] - 1
    return _log_interpolate(frequency, i, (phase[i] - degrees) / (phase[i] - phase[i + 1]))


# step settling

def find_edges(time, source, threshold=0.01):
    """Edges of a two-level source as (index, +1 rising or -1 falling)."""
    time = _increasing(time, "time")
    source = np.asarray(source, dtype=float)
    low, high = float(source.min()), float(source.max())
    step = high - low
    if step <= 0:
        return []
    margin = threshold * step
    level = 1 if source[0] - low > high - source[0] else -1
    arrived = True
    edges = []
    for i, value in enumerate(source):
        if not arrived:
            arrived = value > high - margin if level > 0 else value < low + margin
        elif level < 0 and value > low + margin:
            level, arrived = 1, False
            edges.append((i, 1))
        elif level > 0 and value < high - margin:
            level, arrived = -1, False
            edges.append((i, -1))
    return edges


def settling_times(time, source, line, threshold=0.01, tolerance=1e-3, tail=0.05):
    time = _increasing(time, "time")
    line = np.asarray(line, dtype=float)
    edges = find_edges(time, source, threshold)
    results = []
    for k, (first, direction) in enumerate(edges):
        last = edges[k + 1][0] - 1 if k + 1 < len(edges) else time.size - 1
        if last <= first:
            raise MeasureError(f"no samples between the edges at {time[first]:g} s")
        stop = time[last]
        final = window_mean(time, line, stop - tail * (stop - time[first]), stop)
        band = tolerance * abs(final)
        settled = _band_exit(time, line - final, band, first, last, "line after a step")
        if settled is None:
            raise MeasureError(f"line never leaves its band after the edge at {time[first]:g} s")
        results.append((direction, settled - time[first]))
    return results


def worst_settling(time, source, line, direction, **options):
    times = [t for d, t in settling_times(time, source, line, **options) if d == direction]
    if not times:
        raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} edge found")
    return max(times)


# kick recovery

def find_kicks(time, current, threshold=0.1, floor=1e-6):
    """Kick starts as (index, +1 into the line or -1 out of it)."""
    _increasing(time, "time")
    current = np.asarray(current, dtype=float)

    # a sweep with no kicks still shows solver residue, which must not count as pulses
    largest = float(np.max(np.abs(current)))
    if largest < floor:
        return []

    # find pulses against the largest one, then time each against its own peak
    active = np.abs(current) > threshold * largest
    rises = np.flatnonzero(active[1:] & ~active[:-1]) + 1
    falls = np.flatnonzero(~active[1:] & active[:-1]) + 1
    if active[0]:
        rises = np.concatenate(([0], rises))
    if active[-1]:
        falls = np.concatenate((falls, [current.size]))

    kicks = []
    previous_end = 0
    for begin, end in zip(rises, falls):
        pulse = current[begin:end]
        peak = pulse[np.argmax(np.abs(pulse))]
        sign = 1 if peak > 0 else -1
        start = begin
        while start > previous_end and sign * current[start - 1] > threshold * abs(peak):
            start -= 1
        kicks.append((int(start), sign))
        previous_end = end
    return kicks


def recovery_times(time, line, current, tolerance=1e-3, baseline=50e-9, **options):
    time = _increasing(time, "time")
    line = np.asarray(line, dtype=float)
    kicks = find_kicks(time, current, **options)
    results = []
    for k, (first, sign) in enumerate(kicks):
        start = time[first]

        # the reference ends one sample early because the kick has already begun at its start
        before = time[max(first - 1, 0)]
        if before - baseline < time[0]:
            raise MeasureError(f"less than {baseline:g} s of baseline before the kick at {start:g} s")
        reference = window_mean(time, line, before - baseline, before)

        last = kicks[k + 1][0] - 1 if k + 1 < len(kicks) else time.size - 1
        recovered = _band_exit(time, line - reference, tolerance, first, last, "line after a kick")
        if recovered is None:
            raise MeasureError(f"line never leaves +-{tolerance:g} V after the kick at {start:g} s")
        results.append((sign, recovered - start))
    return results


def worst_recovery(time, line, current, sign, **options):
    """Longest recovery over kicks into (sign +1, sink) or out of (-1, source) the line."""
    times = [t for s, t in recovery_times(time, line, current, **options) if s == sign]
    if not times:
        raise MeasureError(f"no kick {'into' if sign > 0 else 'out of'} the line found")
    return max(times)


# start-up and hold

def ready_time(time, line, ramp_end, tolerance=1e-3, tail=1e-6, minimum_run=2e-6):
    time = _increasing(time, "time")
    line = np.asarray(line, dtype=float)
    if time[-1] - ramp_end < minimum_run:
        raise MeasureError(f"run ends {time[-1] - ramp_end:g} s after the ramp, under {minimum_run:g} s")
    final = window_mean(time, line, time[-1] - tail, time[-1])
    settled = _band_exit(time, line - final, tolerance, 0, time.size - 1, "line after start-up")
    if settled is None:
        raise MeasureError("line never leaves the band of its final value")
    return max(settled - ramp_end, 0.0)


def arrival(time, source, fraction=0.99):
    """Time at which a source that starts at zero first reaches `fraction` of its final value."""
    time = _increasing(time, "time")
    source = np.asarray(source, dtype=float)
    final = source[-1]
    if final <= 0:
        raise MeasureError(f"source ends at {final:.3g}, not above zero")
    if abs(source[0]) > (1 - fraction) * final:
        raise MeasureError(f"source starts at {source[0]:.3g}, not at zero")
    edges = find_edges(time, source, 1 - fraction)
    if [direction for _, direction in edges] != [1]:
        raise MeasureError(f"source has {len(edges)} edges, not a single rise")
    level = fraction * final
    i = int(np.flatnonzero(source >= level)[0])
    return float(time[i - 1] + (level - source[i - 1]) / (source[i] - source[i - 1]) * (time[i] - time[i - 1]))


def hold_error(time, line, thr, current, start, blank=150e-9, **options):
    time = _increasing(time, "time")
    keep = time >= start
    for first, _ in find_kicks(time, current, **options):
        keep &= ~((time >= time[first]) & (time < time[first] + blank))
    if not np.any(keep):
        raise MeasureError(f"no sample left after {start:g} s once kicks are blanked")
    error = np.abs(np.asarray(line, dtype=float) - np.asarray(thr, dtype=float))
    return float(np.max(error[keep]))


# latch offset

def latch_offset(time, strobe, decision, difference, minimum_strobes=10):
    """Input at which a latch under a rising input first decides high, midway between the two strobes around it."""
    time = _increasing(time, "time")
    strobe = np.asarray(strobe, dtype=float)
    edges = find_edges(time, strobe)
    rises = [i for i, direction in edges if direction > 0]
    falls = [i for i, direction in edges if direction < 0]
    level = 0.5 * (strobe.min() + strobe.max())

    # each decision is read on the last sample before the strobe falls, the input at its rise
    inputs, highs = [], []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if not later:
            break
        inputs.append(float(difference[rise]))
        highs.append(bool(decision[later[0] - 1] > level))
    if len(inputs) < minimum_strobes:
        raise MeasureError(f"{len(inputs)} strobes, under {minimum_strobes}")
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("the input does not rise from strobe to strobe")

    flips = [k for k in range(1, len(highs)) if highs[k] != highs[k - 1]]
    if highs[0] or not highs[-1] or len(flips) != 1:
        pattern = "".join("1" if high else "0" for high in highs)
        raise MeasureError(f"decisions {pattern} are not low and then high with one flip")
    k = flips[0]
    return 0.5 * (inputs[k - 1] + inputs[k])
