"""Settling bench: pick the code nearest the null, then settle the whole circuit.

Run by sign-off as a command bench; it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST
and $SIGNOFF_DIR, and prints its figures as ``name = value``.
"""

import os
import re
import sys

from ribclock import measure, ngspice, null, report


def nearest_code(scan):
    """Code whose zero-tune ring frequency is nearest the model null."""
    figures = measure.read_figures(scan, {"rp", "rn", "cp", "cn", "code", "ring"})
    model = null.ring_frequency(report.filter_sides(figures))
    codes = [value for name, value in figures if name == "code"]
    rings = [value for name, value in figures if name == "ring"]
    if len(codes) != 16 or len(rings) != 16:
        raise ValueError(f"code scan is incomplete: {len(codes)} codes, {len(rings)} frequencies")
    best = min(zip(codes, rings), key=lambda pair: abs(pair[1] / model - 1.0))
    return int(best[0]), best[1], model


def main(argv):
    mode = argv[1] if len(argv) > 1 else "settle"
    if mode not in ("settle", "current"):
        raise SystemExit("usage: python3 -m ribclock.settle [settle|current]")
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]

    # Scan the coarse codes
    print("settle: scanning the coarse codes", flush=True)
    with open(os.path.join(root, "benches", "dco_scan.sp")) as stream:
        ngspice.run(ngspice.assemble(stream.read(), root), folder, "dco_scan")
    code, ring, model = nearest_code(os.path.join(folder, "scan_data.txt"))
    print(f"settle: code {code} runs at {ring / 1e6:.4f} MHz against a null of {model / 1e6:.4f} MHz",
          flush=True)

    # Settle the whole circuit at that code
    with open(os.path.join(root, "benches", "settle.sp")) as stream:
        body = stream.read()
    body, count = re.subn(r"^\.param forced_code=\d+$", f".param forced_code={code}", body, flags=re.M)
    if count != 1:
        raise ValueError("settle.sp has no forced_code parameter")
    print("settle: simulating the whole circuit", flush=True)
    ngspice.run(ngspice.assemble(body, root), folder, "settle", may_fail=("tedge",))

    lines = report.wakeup(folder)
    data = measure.read_figures(os.path.join(folder, "wakeup_data.txt"), {"sum_cm_v", "idd_ua"})
    final = measure.figure(lines, "locked_mhz")
    if mode == "current":
        # The controller in d_cosim draws nothing, so its own current comes
        # from its gate-level netlist at the locked frequency. That run ends
        # in the settling count, before the sequencer's clock is gated, so
        # it bounds the locked current from above.
        print("settle: simulating the controller netlist", flush=True)
        with open(os.path.join(root, "benches", "ctrl_current.sp")) as stream:
            body = stream.read()
        body = re.sub(r"^\.param ring=\S+$", f".param ring={final * 1e6:.6e}", body, flags=re.M)
        body = re.sub(r"^\.param forced_code=\d+$", f".param forced_code={code}", body, flags=re.M)
        ngspice.run(ngspice.assemble(body, root), folder, "ctrl_current")
        logic = measure.figure(measure.read_figures(os.path.join(folder, "ctrl_current.log"), {"idd_logic_ua"}),
                               "idd_logic_ua")
        analog = measure.figure(data, "idd_ua")
        print(f"forced_code = {code}")
        print(f"locked_mhz = {final:.6g}")
        print(f"idd_analog_ua = {analog:.6g}")
        print(f"idd_logic_ua = {logic:.6g}")
        print(f"idd_ua = {analog + logic:.6g}")
        return 0
    print(f"forced_code = {code}")
    print(f"model_mhz = {model / 1e6:.6g}")
    print(f"locked_mhz = {final:.6g}")
    print(f"time_us = {measure.figure(lines, 'wake_us'):.6g}")
    print(f"freq_error_pct = {measure.figure(lines, 'freq_error_pct'):.6g}")
    print(f"sum_cm_v = {measure.figure(data, 'sum_cm_v'):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
