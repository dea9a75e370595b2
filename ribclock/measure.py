"""Measurements on simulated waveforms and run logs."""

import math
import re

from ribclock import null

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def read_figures(path, names=None):
    """Read `name = value` lines, in order, into a list of (name, float).

    A line that names a wanted figure but holds no number is an error, and so
    is a wanted name that never appears.
    """
    found = []
    with open(path) as stream:
        for line in stream:
            match = FIGURE.match(line)
            if not match:
                continue
            name, text = match.groups()
            if names is not None and name not in names:
                continue
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}: {name} is not a number: {text!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: {name} is not finite: {text!r}")
            found.append((name, value))
    if names is not None:
        missing = set(names) - {name for name, _ in found}
        if missing:
            raise ValueError(f"{path}: missing {', '.join(sorted(missing))}")
    return found


def figure(figures, name):
    """The last value of one figure."""
    values = [value for key, value in figures if key == name]
    if not values:
        raise ValueError(f"missing figure {name}")
    return values[-1]


def period_frequencies(edges, cycles=null.CYCLES_PER_DRIVE):
    """Ring frequency averaged over each drive period.

    `edges` are the times of successive rising drive edges, `cycles` ring
    cycles apart. Each result is (end of period, frequency).
    """
    edges = [float(t) for t in edges]
    if len(edges) < 2:
        raise ValueError("fewer than two drive edges")
    result = []
    for start, end in zip(edges, edges[1:]):
        if not end > start:
            raise ValueError(f"drive edges out of order at {end}")
        result.append((end, cycles / (end - start)))
    return result


def final_frequency(frequencies, periods):
    """Mean of the last `periods` period frequencies."""
    if periods < 1 or len(frequencies) < periods:
        raise ValueError(f"need {periods} periods, have {len(frequencies)}")
    tail = [f for _, f in frequencies[-periods:]]
    return sum(tail) / len(tail)


def pair_means(frequencies):
    """Means of adjacent pairs of drive periods, as (end of the later period, mean).

    Alternate drive periods differ by a few hundredths of a percent, because the chopper
    turns once per drive period, so a pair's mean is free of that alternation.
    """
    return [(end, (first + second) / 2) for (_, first), (end, second) in zip(frequencies, frequencies[1:])]


def half_period_change(rises, falls):
    """Largest change between adjacent half drive periods, as a fraction of their mean.

    `rises` are rising drive edges and `falls` the falling edge inside each
    period between them, one fewer. A clock whose tune alternates every half
    drive period shows here, where whole drive periods average it out.
    """
    if len(falls) != len(rises) - 1 or len(falls) < 1:
        raise ValueError(f"need one falling edge inside each of {len(rises) - 1} periods, have {len(falls)}")
    times = []
    for rise, fall, next_rise in zip(rises, falls, rises[1:]):
        if not rise < fall < next_rise:
            raise ValueError(f"falling edge {fall} lies outside its period {rise} to {next_rise}")
        times += [rise, fall]
    times.append(rises[-1])
    halves = [after - before for before, after in zip(times, times[1:])]
    mean = sum(halves) / len(halves)
    return max(abs(b - a) for a, b in zip(halves, halves[1:])) / mean


def exponential_final(values, floor, ratio_limit):
    """Final value of a sequence that approaches it exponentially, and the bound on what remains.

    The last two differences must shrink by `ratio_limit` or more with the same
    sign, and the approach is extrapolated as a geometric series of their ratio.
    A last difference within `floor` of zero, relative to the last value, is
    taken as noise about the end of the approach, with no extrapolation and the
    difference itself as the bound. Anything else is not an exponential approach
    and fails.
    """
    if len(values) < 3:
        raise ValueError(f"need three or more values, have {len(values)}")
    if not 0.0 < ratio_limit < 1.0:
        raise ValueError("the ratio limit must lie between 0 and 1")
    last = values[-1]
    if not last > 0:
        raise ValueError("values must be positive")
    before, after = (values[-2] - values[-3]) / last, (values[-1] - values[-2]) / last
    if abs(after) <= floor:
        return last, abs(after) * last
    ratio = after / before if before else math.inf
    if not 0.0 < ratio <= ratio_limit:
        raise ValueError(f"the approach is not exponential: the last differences are "
                         f"{100 * before:.4f} % and {100 * after:.4f} %")
    remainder = after * ratio / (1.0 - ratio) * last
    return last + remainder, abs(remainder)


def settling_time(frequencies, target, tolerance, start):
    """Time from `start` after which every period lies within `tolerance` of `target`.

    The answer is the end of the last period outside the band, or zero if
    none is outside.
    """
    if not frequencies:
        raise ValueError("no periods")
    if not target > 0:
        raise ValueError("target frequency must be positive")
    last_outside = None
    for end, frequency in frequencies:
        if end < start:
            continue
        if abs(frequency / target - 1.0) > tolerance:
            last_outside = end
    if last_outside is None:
        return 0.0
    if last_outside == frequencies[-1][0]:
        raise ValueError("never settled within the run")
    return last_outside - start


def crossing_time(edges, target, tolerance, start, cycles=null.CYCLES_PER_DRIVE):
    """Time from `start` at which the frequency enters `tolerance` of `target` for good.

    Each drive period's frequency is placed at the middle of the period, and
    the crossing of the band's edge is interpolated between the last period
    outside the band and the next one. Unlike settling_time, the answer is
    not quantised to whole drive periods. Zero if no period after `start`
    lies outside the band.
    """
    edges = [float(t) for t in edges]
    if len(edges) < 3:
        raise ValueError("fewer than three drive edges")
    if not target > 0:
        raise ValueError("target frequency must be positive")
    points = []
    for begin, end in zip(edges, edges[1:]):
        if not end > begin:
            raise ValueError(f"drive edges out of order at {end}")
        if begin >= start:
            points.append(((begin + end) / 2, abs(cycles / (end - begin) / target - 1.0)))
    outside = [index for index, (_, error) in enumerate(points) if error > tolerance]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(points) - 1:
        raise ValueError("never settled within the run")
    (time_out, error_out), (time_in, error_in) = points[last], points[last + 1]
    share = (error_out - tolerance) / (error_out - error_in)
    return time_out + share * (time_in - time_out) - start


def error_after(frequencies, final, start):
    """Error of the drive period farthest from `final` among those that end after `start`.

    Returns a signed fraction. A period that straddles `start` counts, because
    part of it lies after `start`.
    """
    errors = [frequency / final - 1.0 for end, frequency in frequencies if end > start]
    if not errors:
        raise ValueError(f"no drive period ends after {start}")
    return max(errors, key=abs)


def bracketing_codes(codes, frequencies, target):
    """The two adjacent codes whose frequencies lie either side of `target`.

    Frequencies must fall as the code rises. The answer is (faster, slower),
    the code at or above the target and the next one below it.
    """
    pairs = sorted(zip(codes, frequencies))
    if len(pairs) < 2:
        raise ValueError("need two or more codes")
    for (code_a, freq_a), (code_b, freq_b) in zip(pairs, pairs[1:]):
        if code_b != code_a + 1:
            raise ValueError(f"codes skip from {code_a} to {code_b}")
        if not freq_b < freq_a:
            raise ValueError(f"frequency does not fall from code {code_a} to {code_b}")
    for (code_a, freq_a), (code_b, freq_b) in zip(pairs, pairs[1:]):
        if freq_a >= target > freq_b:
            return int(code_a), int(code_b)
    raise ValueError(f"{target:.6g} Hz lies outside {pairs[-1][1]:.6g} to {pairs[0][1]:.6g} Hz")


def drift_rate(times, values):
    """Least-squares slope of values against times."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("need two or more samples of equal count")
    count = len(times)
    mean_t = sum(times) / count
    mean_v = sum(values) / count
    spread = sum((t - mean_t) ** 2 for t in times)
    if spread == 0.0:
        raise ValueError("samples at one time")
    return sum((t - mean_t) * (v - mean_v) for t, v in zip(times, values)) / spread


def bracketed_null(frequency_a, drift_a, frequency_b, drift_b):
    """Frequency where the drift crosses zero, by linear interpolation."""
    if frequency_a == frequency_b:
        raise ValueError("bracketing frequencies are equal")
    if drift_a == drift_b or (drift_a > 0) == (drift_b > 0):
        raise ValueError("drift does not change sign between the two frequencies")
    return frequency_a + (frequency_b - frequency_a) * drift_a / (drift_a - drift_b)


def error_pct(measured, model):
    """Relative error in percent."""
    if not model > 0:
        raise ValueError("model frequency must be positive")
    return 100.0 * (measured / model - 1.0)
