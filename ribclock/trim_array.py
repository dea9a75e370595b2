"""Figures of the fine trim array alone, from what benches/trim_array.sp writes.

Run as ``python3 -m ribclock.trim_array [FOLDER]`` after the deck; FOLDER defaults to
$SIGNOFF_DIR. The deck steps the offset-binary code from 0 to 511, one drive period each,
and the charge of each code is taken at its falling drive edge, where both plate states
belong to the same code.
"""

import os
import sys

from ribclock import measure

CYCLE = 62.5e-9
PERIOD = 32 * CYCLE
START = 33 * CYCLE
CODES = 512

# Read each edge's charge just before the next edge, when the series capacitor's current
# has long settled but the hold resistor's share of the half period is counted
SETTLE = 2 * CYCLE

# nominal filter capacitance and the demodulated charge per drive period for a
# relative frequency error of one, both sides, in units of C V
NOMINAL_CAPACITANCE = 4.98e-12
NULL_SLOPE = 1.65


def read_wave(path):
    """Time and the five saved columns of the deck's wrdata file."""
    times, columns = [], []
    with open(path) as stream:
        for line in stream:
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                continue
            if len(values) != 10:
                raise ValueError(f"{path}: a row has {len(values)} fields, not 10")
            times.append(values[0])
            columns.append(values[1::2])
    if len(times) < 2 * CODES:
        raise ValueError(f"{path} holds {len(times)} time points, too few for {CODES} codes")
    return times, list(zip(*columns))


def sample(times, values, at):
    """Linear interpolation of values at the time at, which must lie inside the run."""
    if not times[0] <= at <= times[-1]:
        raise ValueError(f"{at:.6g} s lies outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    weight = (at - times[low]) / span if span else 0.0
    return values[low] + weight * (values[high] - values[low])


def figures(folder):
    data = measure.read_figures(os.path.join(folder, "trim_array_data.txt"), {"supply"})
    supply = measure.figure(data, "supply")
    times, (charge_p, charge_n, supply_charge, top_p, top_n) = read_wave(
        os.path.join(folder, "trim_array_wave.txt"))
    charge_p = [value * 1e-12 for value in charge_p]
    charge_n = [value * 1e-12 for value in charge_n]
    supply_charge = [value * 1e-9 for value in supply_charge]

    # charge of every code's falling edge, p side less n side
    charges = []
    for code in range(CODES):
        fall = START + code * PERIOD + PERIOD / 2
        begin, end = fall - SETTLE, fall + PERIOD / 2 - SETTLE
        into_p = sample(times, charge_p, end) - sample(times, charge_p, begin)
        into_n = sample(times, charge_n, end) - sample(times, charge_n, begin)
        charges.append(into_p - into_n)

    # steps, against their mean
    steps = [after - before for before, after in zip(charges, charges[1:])]
    mean = (charges[-1] - charges[0]) / (CODES - 1)
    if mean == 0:
        raise ValueError("the charge does not change with the code")
    relative = [step / mean for step in steps]
    wrong = sum(value <= 0 for value in relative)
    worst = min(range(len(relative)), key=lambda index: relative[index])

    # rails, supply current over the sweep
    window = [index for index, time in enumerate(times) if time >= START]
    tops = [top_p[index] for index in window] + [top_n[index] for index in window]
    current = (sample(times, supply_charge, START + CODES * PERIOD)
               - sample(times, supply_charge, START)) / (CODES * PERIOD)
    step_ppm = 2 * abs(mean) / (NULL_SLOPE * NOMINAL_CAPACITANCE * supply) * 1e6
    return [
        ("step_ac", abs(mean) * 1e18),
        ("step_max_lsb", max(relative)),
        ("step_min_lsb", min(relative)),
        ("step_min_code", worst - 256),
        ("wrong_sign_steps", wrong),
        ("step_ppm_at_nominal_c", step_ppm),
        ("range_pct_at_nominal_c", step_ppm * (CODES - 1) * 1e-4),
        ("top_min_v", min(tops)),
        ("top_max_v", max(tops)),
        ("top_margin_v", min(min(tops), supply - max(tops))),
        ("current_ua", current * 1e6),
    ]


def main(argv):
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("usage: python3 -m ribclock.trim_array [FOLDER]")
    for name, value in figures(folder):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
