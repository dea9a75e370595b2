"""Power-down bench: the whole circuit with enable low, controller as kit cells.

The controller's gate-level netlist sits behind its header in the same deck,
so its leakage is what passes the header. The deck prints the current of the
switched rail apart (idd_logic_ua), and the rest is the analog blocks with the
header, clamps and clear circuit (idd_analog_ua).
"""

import os
import sys

from ribclock import measure, ngspice

NAMES = ("idd_analog_ua", "idd_logic_ua", "idd_ua")


def currents(log_path):
    """Analog, logic and total current from the deck's log, in uA."""
    figures = measure.read_figures(log_path, set(NAMES))
    analog, logic, total = (measure.figure(figures, name) for name in NAMES)
    if not total > 0:
        raise ValueError(f"{log_path}: supply current {total} uA is not positive")
    if logic < 0 or logic > total:
        raise ValueError(f"{log_path}: rail current {logic} uA lies outside 0 to {total} uA")
    if abs(analog + logic - total) > 1e-3 * total:
        raise ValueError(f"{log_path}: {analog} + {logic} uA does not add up to {total} uA")
    return analog, logic, total


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]

    # Simulate the whole circuit with the controller behind its header
    print("powerdown: whole circuit with enable low, controller as kit cells", flush=True)
    with open(os.path.join(root, "benches", "powerdown.sp")) as stream:
        ngspice.run(ngspice.assemble(stream.read(), root), folder, "powerdown")
    analog, logic, total = currents(os.path.join(folder, "powerdown.log"))

    print(f"idd_analog_ua = {analog:.6g}")
    print(f"idd_logic_ua = {logic:.6g}")
    print(f"idd_ua = {total:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
