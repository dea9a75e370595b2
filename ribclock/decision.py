"""Wrong search decisions of the core and comparator, from what the decision deck writes.

Run as ``python3 -m ribclock.decision [FOLDER]`` after benches/decision.sp.
FOLDER defaults to $SIGNOFF_DIR. Figures are printed as ``name = value``.
"""

import os
import sys

from ribclock import measure

STROBES = 4


def read_runs(path):
    """The coarse step and, for each bench-clock offset, its (strobe mV, decision) pairs."""
    figures = measure.read_figures(path, {"rp", "rn", "cp", "cn", "step", "offset", "strobe_mv", "decision"})
    step = measure.figure(figures, "step")
    runs = []
    for name, value in figures:
        if name == "offset":
            runs.append((value, []))
        elif name == "strobe_mv":
            if not runs:
                raise ValueError(f"{path}: a strobe before any offset")
            runs[-1][1].append([value, None])
        elif name == "decision":
            if not runs or not runs[-1][1] or runs[-1][1][-1][1] is not None:
                raise ValueError(f"{path}: a decision without its strobe")
            if value not in (0.0, 1.0):
                raise ValueError(f"{path}: decision {value} is neither 0 nor 1")
            runs[-1][1][-1][1] = int(value)
    for offset, strobes in runs:
        if len(strobes) != STROBES or any(decision is None for _, decision in strobes):
            raise ValueError(f"{path}: offset {offset} has {len(strobes)} complete strobes, expected {STROBES}")
        if any(abs(strobe) > 1e3 for strobe, _ in strobes):
            raise ValueError(f"{path}: a strobe at offset {offset} was not measured")
    return step, runs


def decisions(folder):
    """Wrong decisions at half and a quarter of the step, and every strobe output."""
    step, runs = read_runs(os.path.join(folder, "decision_data.txt"))
    lines = [("step_pct", 100 * step)]
    wrong = {}
    for size, fraction in (("half", 0.5), ("quarter", 0.25)):
        for sign, direction in (("high", 1), ("low", -1)):
            target = direction * fraction * step
            found = [strobes for offset, strobes in runs if abs(offset - target) < 1e-6]
            if len(found) != 1:
                raise ValueError(f"expected one run at offset {target:+.4g}, found {len(found)}")

            # a ring above the null must leave outp high, and dec high
            for index, (strobe, decision) in enumerate(found[0], start=1):
                wrong[size] = wrong.get(size, 0) + (decision != (direction > 0))
                lines.append((f"strobe_{size}_{sign}_{index}_mv", strobe))
    lines += [("wrong_half", wrong["half"]), ("wrong_quarter", wrong["quarter"])]
    return lines


def main(argv):
    if len(argv) > 2:
        raise SystemExit("usage: python3 -m ribclock.decision [FOLDER]")
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("no folder given and SIGNOFF_DIR is unset")
    for name, value in decisions(folder):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
