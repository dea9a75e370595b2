"""Draw the datasheet's plots from a sign-off run's folders.

Usage: python3 doc/plots/make_plots.py RUN_FOLDER
RUN_FOLDER is the spec folder of a signoff run or sim, for example
build/signoff/ribclock/spec. The PNG files are written beside this script.
"""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", ".."))
from ribclock import measure, null, report  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def finish(figure, axes, xlabel, title, name):
    """Label, grid and save one plot."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, name))


def wakeup_plot(folder):
    """Ring frequency per drive period through both wake-ups at typical."""
    edges = [value for _, value in measure.read_figures(os.path.join(folder, "edges.txt"), {"tedge"})]
    data = measure.read_figures(os.path.join(folder, "wakeup_data.txt"), {"rp", "rn", "cp", "cn"})
    model = null.ring_frequency(report.filter_sides(data))
    frequencies = measure.period_frequencies(edges)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)

    # Break the line at the power-down, whose one long period is no frequency
    times = [end * 1e6 for end, _ in frequencies]
    values = [frequency / 1e6 for _, frequency in frequencies]
    values = [value if value > 0.5 * model / 1e6 else float("nan") for value in values]
    axes.plot(times, values, ".-", markersize=3, linewidth=0.8)
    axes.axhspan(model * 0.99 / 1e6, model * 1.01 / 1e6, color="green", alpha=0.15, label="model null +-1 %")
    finish(figure, axes, "time (us)", "Wake-up with search, power-down and second wake-up (typ)",
           "wakeup_typ.png")


def code_plot(folders):
    """Ring frequency against coarse code at each corner, zero tune."""
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for folder in sorted(folders):
        corner = os.path.basename(folder)
        figures = measure.read_figures(os.path.join(folder, "scan_data.txt"), {"code", "ring", "rp", "rn", "cp", "cn"})
        codes = [value for name, value in figures if name == "code"]
        rings = [value / 1e6 for name, value in figures if name == "ring"]
        model = null.ring_frequency(report.filter_sides(figures)) / 1e6
        line, = axes.plot(codes, rings, "o-", markersize=3, label=corner)
        axes.axhline(model, color=line.get_color(), linestyle=":", linewidth=0.8)
    finish(figure, axes, "coarse code", "Coarse bank at zero tune, dotted: model null of the corner",
           "coarse_codes.png")


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    spec = argv[1]
    wakeup_plot(os.path.join(spec, "wakeup", "typ"))
    code_plot([path for path in glob.glob(os.path.join(spec, "settle", "*")) if os.path.isdir(path)])
    print(f"plots: written to {HERE}")


if __name__ == "__main__":
    main(sys.argv)
