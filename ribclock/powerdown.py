"""Power-down bench: the whole circuit with enable low, plus the controller's leakage.

The whole-circuit deck runs the controller in d_cosim, which draws no
current, so the controller's leakage comes from its gate-level netlist at the
same corner and is printed apart (idd_logic_ua).
"""

import os
import sys

from ribclock import measure, ngspice


def run_deck(root, folder, name):
    """Run one bench deck and return its log text."""
    with open(os.path.join(root, "benches", f"{name}.sp")) as stream:
        return ngspice.run(ngspice.assemble(stream.read(), root), folder, name)


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]

    # Simulate the analog blocks and the controller's cells
    print("powerdown: whole circuit with enable low", flush=True)
    run_deck(root, folder, "powerdown")
    analog = measure.figure(measure.read_figures(os.path.join(folder, "powerdown.log"), {"idd_ua"}), "idd_ua")
    print("powerdown: controller netlist with enable low", flush=True)
    run_deck(root, folder, "ctrl_leakage")
    logic = measure.figure(measure.read_figures(os.path.join(folder, "ctrl_leakage.log"), {"idd_logic_ua"}),
                           "idd_logic_ua")

    print(f"idd_analog_ua = {analog:.6g}")
    print(f"idd_logic_ua = {logic:.6g}")
    print(f"idd_ua = {analog + logic:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
