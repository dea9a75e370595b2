"""Figures of the transistor benches, from what their decks write.

Run as ``python3 -m ribclock.report BENCH [FOLDER]`` after a deck. FOLDER
defaults to $SIGNOFF_DIR. Figures are printed as ``name = value``.
"""

import os
import sys

from ribclock import measure, null

SETTLE_TOLERANCE = 0.01
FINAL_PERIODS = 4

# Exponential approach, as the decks' settled test (benches/include/settled.ngs). The floor
# is the wander of the drive periods of a settled whole circuit at ngspice's default
# tolerances (about 3e-4 at slow_cold), and the remainder the decks' settled_limit.
SETTLED_FLOOR = 3e-4
SETTLED_RATIO = 0.5
SETTLED_REMAINDER = 3e-4


def filter_sides(figures):
    """(R, C) of both filter sides as the deck read them."""
    names = ("rp", "cp", "rn", "cn")
    values = {name: measure.figure(figures, name) for name in names}
    return [(values["rp"], values["cp"]), (values["rn"], values["cn"])]


def lock(folder):
    """Null of the core from its drift at two bench-clock frequencies."""
    figures = measure.read_figures(os.path.join(folder, "lock_data.txt"),
                                   {"rp", "rn", "cp", "cn", "ring", "sample_time", "sample"})
    model = null.ring_frequency(filter_sides(figures))

    # Group the samples under the frequency they were taken at
    runs = []
    for name, value in figures:
        if name == "ring":
            runs.append((value, [], []))
        elif name == "sample_time" and runs:
            runs[-1][1].append(value)
        elif name == "sample" and runs:
            runs[-1][2].append(value)
    if len(runs) != 2:
        raise ValueError(f"expected two bench-clock runs, found {len(runs)}")
    drifts = []
    for ring, times, values in runs:
        if len(times) != len(values) or len(times) < 2:
            raise ValueError(f"incomplete samples at {ring:.6g} Hz")
        if any(abs(value) > 10.0 for value in values):
            raise ValueError(f"a sample at {ring:.6g} Hz was not measured")
        drifts.append((ring, measure.drift_rate(times, values)))

    (f_slow, d_slow), (f_fast, d_fast) = sorted(drifts)
    found = measure.bracketed_null(f_slow, d_slow, f_fast, d_fast)
    return {
        "model_mhz": model / 1e6,
        "null_mhz": found / 1e6,
        "drift_slow_v_per_ms": d_slow * 1e-3,
        "drift_fast_v_per_ms": d_fast * 1e-3,
        "error_pct": measure.error_pct(found, model),
    }


def settled_frequency(edges):
    """Final frequency extrapolated from the exponential approach of the last four drive periods."""
    means = measure.pair_means(measure.period_frequencies(edges))
    final, remainder = measure.exponential_final([f for _, f in means[-3:]], SETTLED_FLOOR, SETTLED_RATIO)
    if remainder > SETTLED_REMAINDER * final:
        raise ValueError(f"not settled: {100 * remainder / final:.3f} % of the approach remains, "
                         f"more than {100 * SETTLED_REMAINDER:.3f} %")
    return final


def wake(edges, model, enable, stop, ready=None):
    """Settling time and final frequency of one wake-up between enable and stop.

    With the time at which ready rose, also the error against the final
    frequency of the drive period farthest from it after ready.
    """
    window = [t for t in edges if enable < t <= stop]
    frequencies = measure.period_frequencies(window)
    final = settled_frequency(window)
    settle = measure.settling_time(frequencies, final, SETTLE_TOLERANCE, enable)
    if ready is None:
        return final, settle
    if not enable < ready < stop:
        raise ValueError(f"ready at {ready} lies outside the wake-up from {enable} to {stop}")
    return final, settle, measure.error_after(frequencies, final, ready)


def wakeup(folder):
    """Locked frequency and wake time of each wake-up in the run."""
    path = os.path.join(folder, "wakeup_data.txt")
    measure.read_figures(path, {"rp", "rn", "cp", "cn", "enable", "stop", "code", "ready"})
    data = measure.read_figures(path)
    edges = [value for _, value in measure.read_figures(os.path.join(folder, "edges.txt"), {"tedge"})]
    model = null.ring_frequency(filter_sides(data))
    enables = [value for name, value in data if name == "enable"]
    stops = [value for name, value in data if name == "stop"]
    codes = [value for name, value in data if name == "code"]
    readies = [value for name, value in data if name == "ready"]
    if not enables or len(enables) != len(stops) or len(codes) != len(stops) or len(readies) != len(stops):
        raise ValueError("wake-up windows are incomplete")

    lines = [("model_mhz", model / 1e6)]
    lines += [("first_code", value) for name, value in data if name == "first_code"]
    for enable, stop, code, ready in zip(enables, stops, codes, readies):
        final, settle, ready_error = wake(edges, model, enable, stop, ready)
        lines += [
            ("locked_mhz", final / 1e6),
            ("code", code),
            ("wake_us", settle * 1e6),
            ("ready_us", (ready - enable) * 1e6),
            ("ready_error_pct", 100 * ready_error),
            ("freq_error_pct", measure.error_pct(final, model)),
        ]
    return lines


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit("usage: python3 -m ribclock.report lock|wakeup [FOLDER]")
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("no folder given and SIGNOFF_DIR is unset")
    benches = {"lock": lock, "wakeup": wakeup}
    if argv[1] not in benches:
        raise SystemExit(f"unknown bench {argv[1]}")
    result = benches[argv[1]](folder)
    items = result.items() if isinstance(result, dict) else result
    for name, value in items:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
