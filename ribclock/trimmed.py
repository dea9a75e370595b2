"""Trimmed run: trim search on the core, then the whole circuit corrected once as a tester would"""

import math
import os
import re
import sys

from ribclock import measure, ngspice, report, settle

TARGET = 16.0e6
NOMINAL_COARSE = 13
COARSE_CODES = 32
FINE_LIMITS = (-256, 255)

# Fine step at the nominal filter capacitance, a fraction of the frequency per code. A
# step scales with the inverse of the filter capacitance, so the search scales it by the
# coarse code's capacitance; the whole-circuit correction then takes the step that the
# search measured on the core.
NOMINAL_STEP = 6.8e-5

# Tester's reading: at most this much of the loop's approach left, after extrapolation
READING_REMAINDER = 2e-5


def spice_number(text):
    """Value of a SPICE number with an optional scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text[-1:].lower() in scales:
        return float(text[:-1]) * scales[text[-1].lower()]
    return float(text)


def bank_capacitances(root):
    """Design capacitance of the filter's fixed part and of each coarse bit, p side, in farads.

    The cap_cmim area and fringe values of the kit's typical model are enough here, because
    the search only predicts a ratio between coarse codes and then measures.
    """
    with open(os.path.join(root, "cells", "rcf_filter.spice")) as stream:
        text = stream.read()
    area, fringe = 1.5e-3, 40e-12
    sizes = {}
    for name, width, length in re.findall(r"^(XCP\d|XBP\d)\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", text, re.M):
        w, l = spice_number(width), spice_number(length)
        sizes[name] = area * w * l + fringe * 2 * (w + l)
    fixed = sum(value for name, value in sizes.items() if name.startswith("XCP"))
    bits = [sizes.get(f"XBP{bit}") for bit in range(5)]
    if not fixed or None in bits:
        raise ValueError("rcf_filter.spice lacks its fixed capacitors or a bank bit")
    return fixed, bits


def coarse_capacitance(fixed, bits, code):
    """Filter capacitance of one side at a coarse code."""
    return fixed + sum(value for bit, value in enumerate(bits) if code >> bit & 1)


def nearest_coarse(null_nominal, fixed, bits):
    """Coarse code whose predicted null lies nearest the target, the null scaling as 1/C."""
    nominal = coarse_capacitance(fixed, bits, NOMINAL_COARSE)
    return min(range(COARSE_CODES),
               key=lambda code: abs(null_nominal * nominal / coarse_capacitance(fixed, bits, code) / TARGET - 1.0))


def fine_code(start, null, step):
    """Fine code that moves `null` nearest the target from `start`, within the word's range."""
    code = start + math.floor((TARGET / null - 1.0) / step + 0.5)
    return max(FINE_LIMITS[0], min(FINE_LIMITS[1], code))


def lock_null(root, folder, name, coarse, fine, shift):
    """Core null and model null, in hertz, from the lock deck at the given trim codes.

    The deck brackets the null about its own model null moved by `shift`.
    """
    with open(os.path.join(root, "benches", "lock.sp")) as stream:
        body = stream.read()
    edits = [(r"^\.param trim_coarse=\S+ trim_fine=\S+$", f".param trim_coarse={coarse} trim_fine={fine}"),
             (r"^\.param null_shift=\S+ bracket=(\S+)$", rf".param null_shift={shift:.6g} bracket=\1")]
    for pattern, line in edits:
        body, count = re.subn(pattern, line, body, flags=re.M)
        if count != 1:
            raise ValueError(f"lock.sp has no single line matching {pattern}")
    run_folder = os.path.join(folder, name)
    os.makedirs(run_folder, exist_ok=True)
    print(f"trimmed: core null at coarse {coarse}, fine {fine}", flush=True)
    ngspice.run(ngspice.assemble(body, root), run_folder, "lock")
    figures = report.lock(run_folder)
    return figures["null_mhz"] * 1e6, figures["model_mhz"] * 1e6


def reading(edges, start, stop):
    """Tester's reading of the output: the final frequency of the loop's approach before `stop`."""
    window = [time for time in edges if start < time <= stop]
    means = measure.pair_means(measure.period_frequencies(window))
    final, remainder = measure.exponential_final([f for _, f in means[-3:]], report.SETTLED_FLOOR,
                                                 report.SETTLED_RATIO)
    if remainder > READING_REMAINDER * final:
        raise ValueError(f"not settled before {stop:.6g} s: {1e6 * remainder / final:.1f} ppm remain")
    return final


def trimmed_result(folder, step):
    """Codes and both readings of a trimmed run, checked against what its deck did."""
    data = dict(measure.read_figures(os.path.join(folder, "trimmed_data.txt"),
                                     {"enable", "trelease", "tcorrect", "stop", "first_fine", "fine",
                                      "first_hz", "second_hz"}))
    edges = [value for _, value in measure.read_figures(os.path.join(folder, "edges.txt"), {"tedge"})]
    if not data["enable"] < data["trelease"] < data["tcorrect"] < data["stop"]:
        raise ValueError(f"{folder}: the run did not reach its second reading")
    first = reading(edges, data["trelease"], data["tcorrect"])
    second = reading(edges, data["tcorrect"], data["stop"])
    expected = fine_code(int(data["first_fine"]), first, step)
    if int(data["fine"]) != expected:
        raise ValueError(f"{folder}: the deck set fine code {data['fine']:g}, the reading gives {expected}")
    for label, value in (("first", first), ("second", second)):
        if abs(value / data[f"{label}_hz"] - 1.0) > READING_REMAINDER:
            raise ValueError(f"{folder}: the deck read {data[f'{label}_hz']:.6g} Hz, the edges {value:.6g} Hz")
    return {
        "first_fine": int(data["first_fine"]),
        "fine": int(data["fine"]),
        "first_ppm": 1e6 * (first / TARGET - 1.0),
        "error_ppm": 1e6 * (second / TARGET - 1.0),
        "corrected_us": (data["tcorrect"] - data["enable"]) * 1e6,
        "stop_us": (data["stop"] - data["enable"]) * 1e6,
    }


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]

    # Scan the ring for the warm start's code
    print("trimmed: scanning the ring's coarse codes", flush=True)
    codes, rings, _ = settle.read_scan(settle.scan_codes(root, folder))
    ring_code, ring_hz = min(zip(codes, rings), key=lambda pair: abs(pair[1] / TARGET - 1.0))
    ring_code = int(ring_code)

    # Search the trim on the core: the nominal null, the nearest coarse code, then the fine code
    fixed, bits = bank_capacitances(root)
    null_nominal, model_nominal = lock_null(root, folder, "lock_nominal", NOMINAL_COARSE, 0, 0.0)
    coarse = nearest_coarse(null_nominal, fixed, bits)
    scale = coarse_capacitance(fixed, bits, NOMINAL_COARSE) / coarse_capacitance(fixed, bits, coarse)
    predicted = null_nominal * scale
    design_step = NOMINAL_STEP * scale
    first_guess = fine_code(0, predicted, design_step)
    # Centre the bracket on the nominal run's lock error moved by the fine code, because the
    # deck brackets about the model null of the coarse code it runs
    null_guess, _ = lock_null(root, folder, "lock_trimmed", coarse, first_guess,
                              null_nominal / model_nominal - 1.0 + first_guess * design_step)
    step = design_step
    if first_guess:
        step = math.log(null_guess / predicted) / first_guess
        if not 0.5 * design_step < step < 2.0 * design_step:
            raise ValueError(f"the fine step {1e6 * step:.1f} ppm lies far from its design value "
                             f"{1e6 * design_step:.1f} ppm")
    fine = fine_code(first_guess, null_guess, step)

    # Run the whole circuit with the search's codes and correct it once
    print(f"trimmed: whole circuit at coarse {coarse}, fine {fine}, ring code {ring_code} "
          f"({ring_hz / 1e6:.4f} MHz)", flush=True)
    with open(os.path.join(root, "benches", "trimmed.sp")) as stream:
        body = stream.read()
    edits = [(r"^\.param trim_coarse=\S+ trim_fine=\S+ fine_step=\S+$",
              f".param trim_coarse={coarse} trim_fine={fine} fine_step={step:.6g}"),
             (r"^\.param forced_code=\d+$", f".param forced_code={ring_code}")]
    for pattern, line in edits:
        body, count = re.subn(pattern, line, body, flags=re.M)
        if count != 1:
            raise ValueError(f"trimmed.sp has no single line matching {pattern}")
    run_folder = os.path.join(folder, "circuit")
    os.makedirs(run_folder, exist_ok=True)
    ngspice.run(ngspice.assemble(body, root), run_folder, "trimmed", may_fail=("tedge", "trelease"))
    result = trimmed_result(run_folder, step)

    print(f"ring_code = {ring_code}")
    print(f"core_null_nominal_mhz = {null_nominal / 1e6:.6g}")
    print(f"core_null_trimmed_mhz = {null_guess / 1e6:.6g}")
    print(f"trim_coarse = {coarse}")
    print(f"trim_fine_search = {result['first_fine']}")
    print(f"trim_fine = {result['fine']}")
    print(f"fine_step_ppm = {1e6 * step:.6g}")
    print(f"search_error_ppm = {result['first_ppm']:.6g}")
    print(f"error_ppm = {result['error_ppm']:.6g}")
    print(f"corrected_us = {result['corrected_us']:.6g}")
    print(f"run_us = {result['stop_us']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
