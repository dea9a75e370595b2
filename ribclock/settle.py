"""Settling bench: scan the coarse codes, then settle the whole circuit from each code that brackets the null.

Run by sign-off as a command bench; it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST
and $SIGNOFF_DIR, and prints its figures as ``name = value``. A warm start
forces the code of an earlier search, which may lie on either side of the
null, so time_us is the slower of the two runs and freq_error_pct the larger
error of the two; the two runs go side by side.

With ``current``, it settles the code nearest the null alone and adds the
controller's current, from its netlist run beside it, to the supply current
of the last four chopping periods.
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from ribclock import logic_current, measure, ngspice, null, report


def scan_codes(root, folder):
    """Run the ring's code scan in `folder` and return the path of its data."""
    with open(os.path.join(root, "benches", "dco_scan.sp")) as stream:
        ngspice.run(ngspice.assemble(stream.read(), root), folder, "dco_scan")
    return os.path.join(folder, "scan_data.txt")


def read_scan(scan):
    """Codes, their zero-tune ring frequencies and the model null of a code scan."""
    figures = measure.read_figures(scan, {"rp", "rn", "cp", "cn", "code", "ring"})
    model = null.ring_frequency(report.filter_sides(figures))
    codes = [value for name, value in figures if name == "code"]
    rings = [value for name, value in figures if name == "ring"]
    if len(codes) != 16 or len(rings) != 16:
        raise ValueError(f"code scan is incomplete: {len(codes)} codes, {len(rings)} frequencies")
    return codes, rings, model


def nearest_code(scan):
    """Code whose zero-tune ring frequency is nearest the model null."""
    codes, rings, model = read_scan(scan)
    best = min(zip(codes, rings), key=lambda pair: abs(pair[1] / model - 1.0))
    return int(best[0]), best[1], model


def bracketing_codes(scan):
    """Codes whose zero-tune frequencies lie just above and just below the model null."""
    codes, rings, model = read_scan(scan)
    return measure.bracketing_codes(codes, rings, model), dict(zip(codes, rings)), model


def settle_deck(root, code):
    """The settle deck with its forced code."""
    with open(os.path.join(root, "benches", "settle.sp")) as stream:
        body = stream.read()
    pattern = r"^\.param forced_code=\d+$"
    body, count = re.subn(pattern, f".param forced_code={code}", body, flags=re.M)
    if count != 1:
        raise ValueError(f"settle.sp has no single line matching {pattern}")
    return ngspice.assemble(body, root)


def settle_run(root, folder, code):
    """Settle the whole circuit from one forced code, in a folder of its own."""
    run_folder = os.path.join(folder, f"code_{code}")
    os.makedirs(run_folder, exist_ok=True)
    ngspice.run(settle_deck(root, code), run_folder, "settle", may_fail=("tedge", "trelease", "tready"))
    return dict(report.wakeup(run_folder))


def half_change_pct(folder):
    """Largest change between adjacent half drive periods of a settled run's last two chopping periods."""
    rises = [value for _, value in measure.read_figures(os.path.join(folder, "edges.txt"), {"tedge"})]
    falls = [value for _, value in measure.read_figures(os.path.join(folder, "falls.txt"), {"tfall"})]
    return 100 * measure.half_period_change(rises[-len(falls) - 1:], falls)


def worst_of(runs):
    """Slower settling time and larger locked error of the runs."""
    time_us = max(run["wake_us"] for run in runs)
    error_pct = max((run["freq_error_pct"] for run in runs), key=abs)
    return time_us, error_pct


def main(argv):
    mode = argv[1] if len(argv) > 1 else "settle"
    if mode not in ("settle", "current"):
        raise SystemExit("usage: python3 -m ribclock.settle [settle|current]")
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]

    # Scan the coarse codes
    print("settle: scanning the coarse codes", flush=True)
    scan = scan_codes(root, folder)
    if mode == "settle":
        codes, rings, model = bracketing_codes(scan)

        # Run the two codes side by side, each in its own folder and ngspice process
        for code in codes:
            print(f"settle: simulating the whole circuit from code {code}, {rings[code] / 1e6:.4f} MHz "
                  f"against a null of {model / 1e6:.4f} MHz", flush=True)
        with ThreadPoolExecutor(max_workers=len(codes)) as pool:
            runs = list(pool.map(lambda code: settle_run(root, folder, code), codes))
        halves = [half_change_pct(os.path.join(folder, f"code_{code}")) for code in codes]
        for label, code, run, half in zip(("above", "below"), codes, runs, halves):
            print(f"code_{label} = {code}")
            print(f"locked_{label}_mhz = {run['locked_mhz']:.6g}")
            print(f"time_{label}_us = {run['wake_us']:.6g}")
            print(f"error_{label}_pct = {run['freq_error_pct']:.6g}")
            print(f"half_change_{label}_pct = {half:.6g}")
        time_us, error_pct = worst_of(runs)
        data = measure.read_figures(os.path.join(folder, f"code_{codes[0]}", "wakeup_data.txt"), {"sum_cm_v"})
        print(f"model_mhz = {model / 1e6:.6g}")
        print(f"time_us = {time_us:.6g}")
        print(f"freq_error_pct = {error_pct:.6g}")
        print(f"sum_cm_v = {measure.figure(data, 'sum_cm_v'):.6g}")
        print(f"half_change_pct = {max(halves):.6g}")
        return 0

    code, ring, model = nearest_code(scan)
    print(f"settle: code {code} runs at {ring / 1e6:.4f} MHz against a null of {model / 1e6:.4f} MHz",
          flush=True)

    # Settle the whole circuit at that code, and beside it run the controller
    # netlist. The controller in d_cosim draws nothing, so its own current comes
    # from its kit-cell netlist, clocked at the model null, which the loop holds
    # within 1 % (lock_closed_loop). A netlist with short waits stands in,
    # because it reaches the clock-gated state of lock within the run and its
    # gated logic is the same.
    print("settle: simulating the whole circuit and, beside it, the controller netlist in lock",
          flush=True)
    controller_folder = os.path.join(folder, "controller")
    os.makedirs(controller_folder, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        circuit = pool.submit(ngspice.run, settle_deck(root, code), folder, "settle",
                              ("tedge", "trelease", "tready"))
        controller = pool.submit(logic_current.run, root, controller_folder, model, code)
        circuit.result()
        logic = controller.result()
    final = measure.figure(report.wakeup(folder), "locked_mhz") * 1e6
    analog = measure.figure(measure.read_figures(os.path.join(folder, "wakeup_data.txt"), {"idd_ua"}),
                            "idd_ua")
    print(f"forced_code = {code}")
    print(f"locked_mhz = {final / 1e6:.6g}")
    print(f"controller_clock_mhz = {model / 1e6:.6g}")
    print(f"idd_analog_ua = {analog:.6g}")
    print(f"idd_logic_ua = {logic:.6g}")
    print(f"idd_ua = {analog + logic:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
