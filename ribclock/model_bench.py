"""Model bench: block runs at the corner and the wake-up model"""

import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

from ribclock import lock_budget, measure, model, ngspice, noise, report

TUNE_FRACTIONS = (-0.7, -0.45, -0.25, -0.1, 0.1, 0.25, 0.45, 0.7)
COMPARATOR_LARGE = 0.02
INTEGRATING_CAPACITANCE = 7.0e-12


def block_run(root, folder, name, deck, edits=()):
    """Run one block deck in a folder of its own, with `edits` as (old line, new line)."""
    with open(os.path.join(root, "benches", deck)) as stream:
        body = stream.read()
    for old, new in edits:
        if body.count(old + "\n") != 1:
            raise ValueError(f"{deck} has no single line {old!r}")
        body = body.replace(old + "\n", new + "\n")
    run_folder = os.path.join(folder, name)
    os.makedirs(run_folder, exist_ok=True)
    print(f"model: running {name}", flush=True)
    ngspice.run(ngspice.assemble(body, root), run_folder, name)
    return run_folder


# Block figures

def read_lock(run_folder):
    """Lock ring, model null, lock error, drift gain and filter sides of the lock deck."""
    figures = report.lock(run_folder)
    data = measure.read_figures(os.path.join(run_folder, "lock_data.txt"), {"ring", "rp", "rn", "cp", "cn"})
    rings = sorted(value for name, value in data if name == "ring")
    if len(rings) != 2:
        raise ValueError(f"{run_folder}: expected two bench-clock frequencies")
    lock_ring = figures["null_mhz"] * 1e6
    slope = (figures["drift_fast_v_per_ms"] - figures["drift_slow_v_per_ms"]) * 1e3 / (rings[1] - rings[0])
    return {
        "lock_ring": lock_ring,
        "model_ring": figures["model_mhz"] * 1e6,
        "lock_error_pct": figures["error_pct"],
        "drift_gain": slope * lock_ring,
        "sides": report.filter_sides(data),
    }


def read_dco(run_folder, points):
    """Ring frequencies of the requested (code, tune) points, as {(code, tune): Hz}."""
    figures = measure.read_figures(os.path.join(run_folder, "dco_data.txt"), {"code", "tune", "ring"})
    names = [name for name, _ in figures]
    if names != ["code", "tune", "ring"] * len(points):
        raise ValueError(f"{run_folder}: expected {len(points)} code, tune and ring triples")
    found = {}
    for index, (code, tune) in enumerate(points):
        got_code, got_tune, ring = (value for _, value in figures[3 * index:3 * index + 3])
        if got_code != code or abs(got_tune - tune) > 1e-9 or not ring > 0:
            raise ValueError(f"{run_folder}: point {index} is code {got_code}, tune {got_tune}, "
                             f"expected code {code}, tune {tune}")
        found[(code, tune)] = ring
    return found


def read_comparator(run_folder):
    """Offset, polarity and delay of the comparator deck."""
    figures = measure.read_figures(os.path.join(run_folder, "comp_data.txt"),
                                   {"large_input", "first_decision", "second_decision", "offset",
                                    "small_input", "delay"})
    values = {}
    for name, value in figures:
        values.setdefault(name, []).append(value)
    if [len(values[name]) for name in ("large_input", "first_decision", "second_decision", "offset",
                                       "small_input", "delay")] != [2, 2, 2, 1, 2, 2]:
        raise ValueError(f"{run_folder}: comparator figures are incomplete")
    decisions = dict(zip(values["large_input"], values["second_decision"]))
    high, low = decisions.get(COMPARATOR_LARGE), decisions.get(-COMPARATOR_LARGE)
    if high is None or low is None or {high, low} != {0.0, 1.0}:
        raise ValueError(f"{run_folder}: the comparator gave {high} and {low} for inputs of "
                         f"+-{COMPARATOR_LARGE * 1e3:g} mV")
    if values["first_decision"] != values["second_decision"][::-1]:
        raise ValueError(f"{run_folder}: dec did not change between the two strobes")
    offset = values["offset"][0]
    if abs(offset) >= COMPARATOR_LARGE:
        raise ValueError(f"{run_folder}: offset {offset} lies outside the search range")
    delay = max(values["delay"])
    if not all(0 < delay < 1e-6 for delay in values["delay"]):
        raise ValueError(f"{run_folder}: a decision delay was not measured")
    return {"offset": offset, "polarity": 1 if high == 1.0 else -1, "delay": delay}


def read_startup(run_folder):
    """Bias start-up time from the enable edge."""
    figures = measure.read_figures(os.path.join(run_folder, "startup_data.txt"), {"startup_time"})
    startup = measure.figure(figures, "startup_time")
    if not 0 <= startup < 1e-5:
        raise ValueError(f"{run_folder}: start-up time {startup} is outside the run")
    return startup


def tune_points(code, vdd):
    return [(code, round(fraction * vdd, 6)) for fraction in TUNE_FRACTIONS]


def points_line(points):
    return "set points = ( " + " ".join(f"{code} {tune:g}" for code, tune in points) + " )"


def characterise(root, folder, corner):
    """Parameters of the model at the corner of $SIGNOFF_HEADER, from block runs in `folder`.

    At most three ngspice runs go side by side: the lock deck, the code scan
    followed by the tune points of the faster bracketing code, and the
    comparator and bias decks followed by those of the slower one.
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"model: characterising the blocks at {corner}", flush=True)
    scan_points = [(code, 0.0) for code in range(model.CODES)]
    lock_done = threading.Event()
    lock_result = {}

    def lock_thread():
        try:
            lock_result.update(read_lock(block_run(root, folder, "lock", "lock.sp")))
        finally:
            lock_done.set()

    def bracket():
        lock_done.wait()
        if "lock_ring" not in lock_result:
            raise RuntimeError("the lock deck gave no lock frequency")
        return measure.bracketing_codes(list(range(model.CODES)), codes_result["rings"], lock_result["lock_ring"])

    codes_result = {}
    scan_done = threading.Event()

    def scan_thread():
        try:
            rings = read_dco(block_run(root, folder, "dco_scan", "model_dco.sp",
                                       [("set points = ( 0 0 )", points_line(scan_points))]), scan_points)
            codes_result["rings"] = [rings[point] for point in scan_points]
        finally:
            scan_done.set()
        faster, _ = bracket()
        return tune_run("dco_tune_above", faster)

    def tune_run(name, code):
        points = tune_points(code, vdd)
        run = block_run(root, folder, name, "model_dco.sp", [("set points = ( 0 0 )", points_line(points))])
        return code, read_dco(run, points)

    def side_thread():
        comparator = read_comparator(block_run(root, folder, "comp", "model_comp.sp"))
        startup = read_startup(block_run(root, folder, "startup", "model_startup.sp"))
        scan_done.wait()
        if "rings" not in codes_result:
            raise RuntimeError("the code scan gave no frequencies")
        _, slower = bracket()
        return comparator, startup, tune_run("dco_tune_below", slower)

    with ThreadPoolExecutor(max_workers=3) as pool:
        lock_job = pool.submit(lock_thread)
        scan_job = pool.submit(scan_thread)
        side_job = pool.submit(side_thread)
        lock_job.result()
        above = scan_job.result()
        comparator, startup, below = side_job.result()

    rings = codes_result["rings"]
    curves = {}
    for code, found in (above, below):
        points = [(0.0, 0.0)] + [(tune, ring / rings[code] - 1.0) for (_, tune), ring in found.items()]
        curves[code] = tuple(sorted(points))
    return model.Parameters(
        code_rings=tuple(rings),
        tune_curves=curves,
        lock_ring=lock_result["lock_ring"],
        drift_gain=lock_result["drift_gain"],
        comparator_offset=comparator["offset"],
        comparator_polarity=comparator["polarity"],
        comparator_delay=comparator["delay"],
        bias_startup=startup,
        model_ring=lock_result["model_ring"],
        lock_error_pct=lock_result["lock_error_pct"],
        filter_sides=tuple(lock_result["sides"]),
    )


# Figures

def parameter_lines(parameters):
    lines = [
        ("model_mhz", parameters.model_ring / 1e6),
        ("lock_mhz", parameters.lock_ring / 1e6),
        ("lock_error_pct", parameters.lock_error_pct),
        ("integrator_gain_v_per_ms_pct", parameters.drift_gain * 1e-3 * 1e-2),
        ("comparator_offset_mv", parameters.comparator_offset * 1e3),
        ("comparator_polarity", parameters.comparator_polarity),
        ("comparator_delay_ns", parameters.comparator_delay * 1e9),
        ("bias_startup_us", parameters.bias_startup * 1e6),
        ("tune_limit_v", model.tune_limit(parameters)),
    ]
    lines += [(f"code_{code}_mhz", ring / 1e6) for code, ring in enumerate(parameters.code_rings)]
    for code, points in sorted(parameters.tune_curves.items()):
        lines.append((f"dco_gain_code_{code}_per_v", model.dco_gain(parameters, code)))
        for tune, change in points:
            if tune:
                sign = "p" if tune > 0 else "m"
                lines.append((f"tune_code_{code}_{sign}{abs(tune) * 1e3:.0f}mv_pct", 100 * change))
    return lines


def loop_lines(parameters):
    """Wake-up, search code, forced-code settling, time constant and stability."""
    time, code, offset = model.worst_wakeup(parameters)
    plus, plus_code, _ = model.wakeup(parameters, abs(parameters.comparator_offset))
    minus, minus_code, _ = model.wakeup(parameters, -abs(parameters.comparator_offset))
    faster, slower = measure.bracketing_codes(list(range(model.CODES)), parameters.code_rings,
                                              parameters.lock_ring)
    release = model.release(parameters, model.Ring(parameters, code=0))
    ready, ready_error = model.ready(parameters, offset)
    return [
        ("release_us", release * 1e6),
        ("search_code", code),
        ("wakeup_offset_plus_us", plus * 1e6),
        ("search_code_offset_plus", plus_code),
        ("wakeup_offset_minus_us", minus * 1e6),
        ("search_code_offset_minus", minus_code),
        ("wakeup_us", time * 1e6),
        ("ready_us", ready * 1e6),
        ("ready_error_pct", 100 * ready_error),
        ("code_above", faster),
        ("code_below", slower),
        ("settle_above_us", model.forced_settling(parameters, faster) * 1e6),
        ("settle_below_us", model.forced_settling(parameters, slower) * 1e6),
        ("tau_us", model.time_constant(parameters, code) * 1e6),
        ("overshoot_pct", 100 * model.stability(parameters, code)),
    ]


def budget_lines(parameters, netlist_path):
    with open(netlist_path) as stream:
        netlist = stream.read()
    terms = lock_budget.terms(netlist, parameters.filter_sides, parameters.model_ring)
    lines = []
    for name, value, source in terms:
        print(f"model: budget {name}: {value:+.3f} %, {source}", flush=True)
        lines.append((f"budget_{name}_pct", value))
    total = sum(value for _, value, _ in terms)
    lines += [
        ("budget_sum_pct", total),
        ("budget_spread_pct", lock_budget.OFFSET_RESIDUE_PCT),
        ("budget_extracted_pct", parameters.lock_error_pct),
        ("budget_unexplained_pct", parameters.lock_error_pct - total),
    ]
    return lines


def wakeup_lines(parameters):
    """Loop figures, or the horizon as a lower bound of the wake-up of a loop that never locks.

    A loop that never locks has no wake-up time. A bench that exits non-zero
    is reported as an error rather than as a failed row, so the bench prints
    the model's horizon, which the wake-up exceeds and which fails every
    wake-up row, beside the reason.
    """
    try:
        return [("locks", 1)] + loop_lines(parameters)
    except model.LoopError as error:
        print(f"model: the loop does not lock: {error}", flush=True)
        print(f"model: wakeup_us is the model's horizon of {model.HORIZON * 1e6:.0f} us, a lower bound",
              flush=True)
        return [("locks", 0), ("wakeup_us", model.HORIZON * 1e6)]


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    parameters = characterise(root, folder, corner)
    lines = parameter_lines(parameters)

    # Predict the wake-up
    print("model: running the wake-up model", flush=True)
    try:
        lines += wakeup_lines(parameters)
    except model.ModelError as error:
        for name, value in lines:
            print(f"{name} = {value:.6g}")
        print(f"model: the model does not apply at {corner}: {error}")
        print("wakeup_us = failed")
        return 1

    # Estimate the noise
    # Each side's integrating capacitor turns the demodulated current into half of the
    # differential drift, so the current per unit error is C_int times half the drift gain.
    print("model: estimating the noise from .noise runs", flush=True)
    noise_folder = os.path.join(folder, "noise")
    os.makedirs(noise_folder, exist_ok=True)
    current = INTEGRATING_CAPACITANCE * abs(parameters.drift_gain) / 2
    lines.append(("current_per_unit_error_ua", current * 1e6))
    lines += sorted(noise.estimate(root, noise_folder, current).items())
    lines += budget_lines(parameters, os.environ["SIGNOFF_NETLIST"])
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
