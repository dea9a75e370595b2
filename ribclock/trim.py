"""Trim bench: core nulls at the coarse and fine codes that show reach, step and range.

Run by sign-off as a command bench at one corner. Each null is a run of the lock deck with
the trim codes set, so it is found from the integrator drift at two bench-clock frequencies.
A fine step is the null difference over SPAN codes divided by SPAN, because a single code
moves the null by less than the deck's numerical noise.
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from ribclock import ngspice, report

TARGET_MHZ = 16.0
LOCK_MARGIN = 0.005
NOMINAL_CODE = 13
SPAN = 16
FINE_LOW, FINE_HIGH = -256, 255

# the specification's largest temperature correction, in percent
CORRECTION_PCT = 0.8

# expected fine step at 5 pF, to centre the bracket of each run
STEP_AT_5PF = 68e-6
NOMINAL_CAPACITANCE = 5e-12

# lock runs side by side, each in its own folder and ngspice process
RUNS_AT_ONCE = 2

REACH_RUNS = [(0, 0), (31, 0)]
RUNS = REACH_RUNS + [
    (NOMINAL_CODE, 0),
    (0, FINE_LOW), (0, FINE_LOW + SPAN), (0, SPAN), (0, FINE_HIGH - SPAN), (0, FINE_HIGH),
    (31, FINE_LOW), (31, FINE_HIGH),
]


def deck(body, coarse, fine, shift, bracket):
    """The lock deck with its trim codes and bracket set."""
    text, count = re.subn(r"^\.param trim_coarse=\S+ trim_fine=\S+$",
                          f".param trim_coarse={coarse} trim_fine={fine}", body, flags=re.M)
    text, found = re.subn(r"^\.param null_shift=\S+ bracket=\S+$",
                          f".param null_shift={shift:.6g} bracket={bracket:g}", text, flags=re.M)
    if count != 1 or found != 1:
        raise ValueError("the lock deck has no single trim or bracket parameter line")
    return text


def null_at(body, root, folder, coarse, fine, capacitance, error):
    """Lock-deck figures at one pair of codes, error the lock error at fine code 0."""
    run_folder = os.path.join(folder, f"coarse_{coarse}_fine_{fine}")
    os.makedirs(run_folder, exist_ok=True)
    shift = STEP_AT_5PF * NOMINAL_CAPACITANCE / capacitance * (fine + 0.5) + error
    bracket = 0.02
    ngspice.run(ngspice.assemble(deck(body, coarse, fine, shift, bracket), root), run_folder, "lock")
    return report.lock(run_folder)


def main(argv):
    if argv[1:] not in ([], ["reach"]):
        raise SystemExit("usage: python3 -m ribclock.trim [reach]")
    reach_only = argv[1:] == ["reach"]
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(root, "benches", "lock.sp")) as stream:
        body = stream.read()

    # Run the fine code 0 runs side by side, then the fine runs side by side
    # Centre each fine run's bracket on the null expected from the same coarse code's lock
    # error at fine code 0 and the expected fine step, because at slow_cold the lock error of
    # 1.2 % at code 31 put the null at fine code -256 outside a bracket on the model alone.
    runs = REACH_RUNS if reach_only else RUNS
    results = {}
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        first = [codes for codes in runs if codes[1] == 0]
        for codes in first:
            print(f"trim: coarse code {codes[0]}, fine code {codes[1]}", flush=True)
        for codes, figures in zip(first, pool.map(
                lambda codes: null_at(body, root, folder, *codes, NOMINAL_CAPACITANCE, 0.0), first)):
            results[codes] = figures

        def fine_run(codes):
            coarse, fine = codes
            capacitance = NOMINAL_CAPACITANCE * results[(NOMINAL_CODE, 0)]["model_mhz"] / results[(coarse, 0)]["model_mhz"]
            return null_at(body, root, folder, coarse, fine, capacitance, results[(coarse, 0)]["error_pct"] / 100)

        second = [codes for codes in runs if codes[1] != 0]
        for codes in second:
            print(f"trim: coarse code {codes[0]}, fine code {codes[1]}", flush=True)
        for codes, figures in zip(second, pool.map(fine_run, second)):
            results[codes] = figures
    null = {codes: figures["null_mhz"] for codes, figures in results.items()}

    def step_ppm(coarse, first):
        return (null[(coarse, first + SPAN)] / null[(coarse, first)] - 1) / SPAN * 1e6

    # reach
    low, high = null[(31, 0)], null[(0, 0)]
    lines = [
        ("reach_low_mhz", low),
        ("reach_high_mhz", high),
        ("reach_inside", int(low < TARGET_MHZ < high)),
        ("reach_margin_pct", 100 * min(high / TARGET_MHZ - 1, 1 - low / TARGET_MHZ)),
        ("reach_inside_with_margin", int(low * (1 + LOCK_MARGIN) < TARGET_MHZ < high * (1 - LOCK_MARGIN))),
        ("error_pct_code0", results[(0, 0)]["error_pct"]),
        ("error_pct_code31", results[(31, 0)]["error_pct"]),
    ]

    # coarse step and fine figures
    if not reach_only:
        # one bank unit from the model nulls, which go as 1/C: C(code) = C(0) + code * unit
        model = {code: results[(code, 0)]["model_mhz"] for code in (0, NOMINAL_CODE, 31)}
        unit = (1 / model[31] - 1 / model[0]) / 31
        coarse_step = 100 * unit * model[NOMINAL_CODE]
        capacitance_ratio = model[NOMINAL_CODE] / model[31]
        lines += [
            ("nominal_mhz", null[(NOMINAL_CODE, 0)]),
            ("coarse_step_pct", coarse_step),
            ("error_pct_code13", results[(NOMINAL_CODE, 0)]["error_pct"]),
            ("fine_step_low_ppm", step_ppm(0, FINE_LOW)),
            ("fine_step_mid_ppm", step_ppm(0, 0)),
            ("fine_step_high_ppm", step_ppm(0, FINE_HIGH - SPAN)),
            ("fine_range_code0_pct", (null[(0, FINE_HIGH)] / null[(0, FINE_LOW)] - 1) * 100),
            ("fine_range_code31_pct", (null[(31, FINE_HIGH)] / null[(31, FINE_LOW)] - 1) * 100),
            ("fine_range_need_code31_pct", 2 * coarse_step / capacitance_ratio + CORRECTION_PCT),
        ]
        figures = dict(lines)
        lines += [
            ("fine_step_max_ppm", max(figures[name] for name in
                                      ("fine_step_low_ppm", "fine_step_mid_ppm", "fine_step_high_ppm"))),
            ("fine_range_margin_pct", figures["fine_range_code31_pct"] - figures["fine_range_need_code31_pct"]),
        ]
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
