"""Datasheet plots from a sign-off run

Usage: python3 doc/plots/make_plots.py SPEC_FOLDER
SPEC_FOLDER is the spec folder of a signoff run, for example
build/signoff/ribclock/spec. The PNG files are written beside this script.
"""

import csv
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", ".."))
from ribclock import measure, null, report  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")


def save(figure, axes, xlabel, ylabel, title, name):
    """Label, grid and save one plot."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, name))
    plt.close(figure)
    print(f"plots: {name}")


def values(spec):
    """Rows of values.csv as (row, where, value)."""
    with open(os.path.join(spec, "values.csv")) as stream:
        return [(line["row"], line["where"], float(line["value"])) for line in csv.DictReader(stream)]


def printed(path, name):
    """One figure that a bench printed into its log."""
    return measure.figure(measure.read_figures(path, {name}), name)


def wakeup_plot(spec):
    """Frequency error per drive period through the double wake-up at each corner."""
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for corner in CORNERS:
        folder = os.path.join(spec, "wakeup", corner)
        edges = [value for _, value in measure.read_figures(os.path.join(folder, "edges.txt"), {"tedge"})]
        data = measure.read_figures(os.path.join(folder, "wakeup_data.txt"), {"rp", "rn", "cp", "cn"})
        model = null.ring_frequency(report.filter_sides(data))
        frequencies = measure.period_frequencies(edges)

        # Break the line at the power-down, whose one long period is no frequency
        times = [end * 1e6 for end, _ in frequencies]
        errors = [100 * (frequency / model - 1) if frequency > 0.5 * model else float("nan")
                  for _, frequency in frequencies]
        axes.plot(times, errors, ".-", markersize=2, linewidth=0.7, label=corner)
    axes.axhspan(-1, 1, color="green", alpha=0.12, label="model null +-1 %")
    axes.set_ylim(-40, 40)
    save(figure, axes, "time (us)", "frequency against the model null (%)",
         "Wake-up, power-down during the lock and second wake-up", "wakeup_corners.png")


def lock_plot(rows):
    """Lock error of the extracted core at each corner, with ref skew and mismatch."""
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    positions = {corner: index for index, corner in enumerate(CORNERS)}
    nominal = [(positions[where], value) for row, where, value in rows if row == "lock_error" and where in positions]
    axes.plot(*zip(*nominal), "o", color="black", label="bench clock")
    for shift, marker, step in (("-100p", "v", -0.08), ("100p", "^", 0.08)):
        points = [(positions[where.split()[0]] + step, value) for row, where, value in rows
                  if row == "lock_error_ref_skew" and where.endswith(f"ref_skew={shift}")]
        axes.plot(*zip(*points), marker, color="tab:blue", label=f"ref {shift.rstrip('p')} ps")
    samples = [value for row, _, value in rows if row == "lock_error_mismatch"]
    offsets = [positions["typ"] + 0.2 + 0.004 * index for index in range(len(samples))]
    axes.plot(offsets, samples, ".", color="tab:orange", markersize=4, label=f"{len(samples)} mismatch samples")
    axes.axhline(1, color="red", linewidth=0.8)
    axes.axhline(-1, color="red", linewidth=0.8, label="limit")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylim(-1.2, 1.2)
    save(figure, axes, "corner", "lock error (%)", "Lock error of the extracted core", "lock_error.png")


def drift_plot(rows):
    """Locked frequency over temperature against 27 C, same process and supply."""
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for corner in CORNERS:
        points = {27.0: 0.0}
        for row, where, value in rows:
            if row == "drift_stretch" and where.startswith(corner + " "):
                points[float(where.split("temp=")[1])] = value
        temperatures = sorted(points)
        axes.plot(temperatures, [points[t] for t in temperatures], "o-", markersize=3, label=corner)
    axes.axhline(1, color="grey", linestyle=":", linewidth=0.8)
    axes.axhline(-1, color="grey", linestyle=":", linewidth=0.8, label="stretch goal")
    save(figure, axes, "temperature (C)", "locked frequency against 27 C (%)",
         "Drift of the extracted core's null over temperature", "drift.png")


def code_plot(spec):
    """Ring frequency against coarse code at each corner, zero tune."""
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for corner in CORNERS:
        path = os.path.join(spec, "settle", corner, "scan_data.txt")
        figures = measure.read_figures(path, {"code", "ring", "rp", "rn", "cp", "cn"})
        codes = [value for name, value in figures if name == "code"]
        rings = [value / 1e6 for name, value in figures if name == "ring"]
        model = null.ring_frequency(report.filter_sides(figures)) / 1e6
        line, = axes.plot(codes, rings, "o-", markersize=3, label=corner)
        axes.axhline(model, color=line.get_color(), linestyle=":", linewidth=0.8)
    save(figure, axes, "coarse code", "ring frequency (MHz)",
         "Coarse bank at zero tune, dotted: model null of the corner", "coarse_codes.png")


def model_plot(spec):
    """The model's settling and wake-up times against the transistors' at each corner."""
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    width = 0.2
    series = {"model, forced code": [], "transistors, forced code": [], "model, wake-up": [],
              "transistors, second wake-up": []}
    for corner in CORNERS:
        model_log = os.path.join(spec, "model", corner, "command.log")
        settle_log = os.path.join(spec, "settle", corner, "command.log")
        series["model, forced code"].append(max(printed(model_log, "settle_above_us"),
                                                printed(model_log, "settle_below_us")))
        series["transistors, forced code"].append(printed(settle_log, "time_us"))
        series["model, wake-up"].append(printed(model_log, "wakeup_us"))
        wakes = [value for name, value in measure.read_figures(os.path.join(spec, "wakeup", corner, "post.log"),
                                                               {"wake_us"})]
        series["transistors, second wake-up"].append(wakes[-1])
    for index, (label, times) in enumerate(series.items()):
        axes.bar([position + (index - 1.5) * width for position in range(len(CORNERS))], times, width, label=label)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    save(figure, axes, "corner", "time to within 1 % (us)",
         "Model against transistors (wake-up from the second enable)", "model_times.png")


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    spec = argv[1]
    rows = values(spec)
    wakeup_plot(spec)
    lock_plot(rows)
    drift_plot(rows)
    code_plot(spec)
    model_plot(spec)
    print(f"plots: written to {HERE}")


if __name__ == "__main__":
    main(sys.argv)
