"""Stability bench: both loops of the integrator OTA, broken inside the core, in the analog top.

Run by sign-off as a command bench. It copies the core from $SIGNOFF_NETLIST with
both loops of the OTA broken, runs benches/ota_stb.sp on it in each state of the
hold and the chopper, and prints the worse margin of each loop.
"""

import cmath
import math
import os
import re
import sys

from ribclock import measure, ngspice

# Limits on the operating point before its margins count
OUTPUT_FROM_VOCM = 0.04
OUTPUT_DIFFERENCE = 0.01
SUMMING_FROM_VICM = 0.025

# Transconductance from the differential output into each summing node, the only DC path round
# the integrator, as 100 MOhm from each output to the opposite summing node would give
DC_PATH = "5n"

STATES = ("h1c0", "h1c1", "h0c0", "h0c1")
PROBES = ("brk_sp", "brk_sn")


def logical_lines(text):
    """Netlist lines with continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subcircuit_spans(lines):
    """{name: (index of .subckt, index of .ends)} of every subcircuit."""
    spans = {}
    name = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name, start = words[1], index
        elif keyword == ".ends" and name is not None:
            spans[name] = (start, index)
            name = None
    return spans


def mos(line):
    """(name, [drain, gate, source, bulk], model, rest) of a kit MOS line, else None."""
    words = line.split(";")[0].split()
    if len(words) < 6 or words[0][0] not in "xX" or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
        return None
    return words[0], words[1:5], words[5], words[6:]


def find_pair(lines, spans):
    """The subcircuit that holds the OTA's devices, and the prefix of its net names.

    A drawn core is flat, with the OTA's nets named xota_NET; a schematic core
    places rcf_ota, whose nets keep their own names.
    """
    for cell, prefix in (("rcf_core", "xota_"), ("rcf_ota", "")):
        if cell not in spans:
            continue
        start, end = spans[cell]
        for line in lines[start + 1:end]:
            device = mos(line)
            if device and device[1][1] == prefix + "g1":
                return cell, prefix
    raise ValueError("no subcircuit holds the OTA's input pair (gates on g1)")


def break_loops(text):
    """The netlist with both loops of the integrator OTA broken inside it.

    The input pair's gates (g1, g2) and the gates of the CMFB-driven top sources
    (on dm, not the diode) move to drive nodes held at their return node plus
    the global injection brk_dp, brk_dn or brk_cm. A replica of each broken
    device, its other terminals on copies of theirs, keeps the return node's
    load. Global probes name the return and drive nodes and the summing nodes.
    The differential output feeds each summing node through DC_PATH, which sets
    the DC point. It carries no common mode, because a resistor would, and would
    then close a second common-mode loop through the input pair at DC that the
    circuit does not have.
    """
    lines = logical_lines(text)
    spans = subcircuit_spans(lines)
    if "rcf_core" not in spans:
        raise ValueError("the netlist has no rcf_core")
    cell, prefix = find_pair(lines, spans)
    start, end = spans[cell]
    g1, g2, dm = prefix + "g1", prefix + "g2", prefix + "dm"
    injection = {g1: "brk_dp", g2: "brk_dn", dm: "brk_cm"}

    # rewire the broken devices and add their replicas
    counts = {g1: 0, g2: 0, dm: 0}
    copies = set()
    body = []
    for line in lines[start + 1:end]:
        device = mos(line)
        if device is None:
            body.append(line)
            continue
        name, (drain, gate, source, bulk), model, rest = device
        broken = (gate in (g1, g2) and model == "sg13_lv_pmos") or (gate == dm and dm not in (drain, source))
        if not broken:
            body.append(line)
            continue
        counts[gate] += 1
        body.append(" ".join([name, drain, gate + "__drive", source, bulk, model] + rest))
        replica = [f"{net}__copy" for net in (drain, source, bulk)]
        copies.update((drain, source, bulk))
        body.append(" ".join([name + "__replica", replica[0], gate, replica[1], replica[2], model] + rest))
    if counts[g1] == 0 or counts[g1] != counts[g2]:
        raise ValueError(f"input pair fingers: {counts[g1]} on g1 and {counts[g2]} on g2")
    if counts[dm] == 0 or counts[dm] % 2:
        raise ValueError(f"{counts[dm]} CMFB-driven top source devices")

    # buffers, copies and probes
    for gate, source in injection.items():
        body.append(f"Ebrk{gate} {gate}__drive {source} {gate} 0 1")
    for net in sorted(copies):
        body.append(f"Ecopy{net} {net}__copy 0 {net} 0 1")
    for probe, net in (("brk_rp", g1), ("brk_rn", g2), ("brk_rc", dm),
                       ("brk_fp", g1 + "__drive"), ("brk_fn", g2 + "__drive"), ("brk_fc", dm + "__drive")):
        body.append(f"E{probe} {probe} 0 {net} 0 1")
    lines[start + 1:end] = body

    # DC paths and summing-node probes in the core
    start, end = subcircuit_spans(lines)["rcf_core"]
    lines[end:end] = [f"Gbrk_dcn 0 sn outp outn {DC_PATH}", f"Gbrk_dcp 0 sp outn outp {DC_PATH}",
                      "Ebrk_sp brk_sp 0 sp 0 1", "Ebrk_sn brk_sn 0 sn 0 1"]
    return "\n".join(lines) + "\n"


def read_return_ratio(path):
    """(frequency, complex return ratio) rows of a wrdata file with its header."""
    rows = []
    with open(path) as stream:
        header = stream.readline().split()
        if header[:3] != ["frequency", "tre", "tim"]:
            raise ValueError(f"{path}: unexpected columns {header}")
        for line in stream:
            words = line.split()
            if not words:
                continue
            if len(words) != 3:
                raise ValueError(f"{path}: garbled row {line.strip()!r}")
            frequency, real, imaginary = (float(word) for word in words)
            if not all(math.isfinite(value) for value in (frequency, real, imaginary)):
                raise ValueError(f"{path}: row {line.strip()!r} is not finite")
            rows.append((frequency, complex(real, imaginary)))
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two frequencies")
    return rows


def phase_margin(rows):
    """Phase margin in degrees and crossover in hertz, at the last downward unity crossing.

    The crossing is interpolated in log frequency and dB. The phase there is
    taken between 0 and -360 degrees, because a broken loop can hold right-half
    plane poles whose phase rises through 180 degrees on the way, so the margin
    is the distance above -180 and a crossing at +170 degrees reads as -10.
    """
    if abs(rows[0][1]) <= 1:
        raise ValueError("the return ratio is not above one at the lowest frequency")
    if abs(math.degrees(cmath.phase(rows[0][1]))) > 90:
        raise ValueError("the return ratio starts near 180 degrees, so the loop is not negative feedback")
    crossing = None
    for index in range(len(rows) - 1):
        if abs(rows[index][1]) >= 1 > abs(rows[index + 1][1]):
            crossing = index
    if crossing is None:
        raise ValueError("the return ratio never falls through one")
    (f0, t0), (f1, t1) = rows[crossing], rows[crossing + 1]
    db0, db1 = 20 * math.log10(abs(t0)), 20 * math.log10(abs(t1))
    share = db0 / (db0 - db1)
    frequency = 10 ** (math.log10(f0) + share * (math.log10(f1) - math.log10(f0)))
    phase0 = math.degrees(cmath.phase(t0))
    step = math.degrees(cmath.phase(t1 / t0))
    phase = phase0 + share * step
    phase -= 360 * math.ceil(phase / 360)
    return 180 + phase, frequency


def check_operating_point(figures, state):
    """Fail unless the outputs sit at vocm, equal, and the summing nodes at vicm."""
    value = {name: measure.figure(figures, f"state_{state}_{name}")
             for name in ("outp", "outn", "vocm", "sp", "sn", "vicm")}
    for output in ("outp", "outn"):
        if abs(value[output] - value["vocm"]) > OUTPUT_FROM_VOCM:
            raise ValueError(f"{state}: {output} at {value[output]:.4f} V is off vocm {value['vocm']:.4f} V")
    if abs(value["outp"] - value["outn"]) > OUTPUT_DIFFERENCE:
        raise ValueError(f"{state}: outputs {value['outp']:.4f} and {value['outn']:.4f} V differ")
    for node in ("sp", "sn"):
        if abs(value[node] - value["vicm"]) > SUMMING_FROM_VICM:
            raise ValueError(f"{state}: {node} at {value[node]:.4f} V is off vicm {value['vicm']:.4f} V")
    return value


def worst(margins):
    """The (state, margin, crossover) with the least margin."""
    if not margins:
        raise ValueError("no margins")
    return min(margins, key=lambda entry: entry[1])


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]

    # Break both loops in a copy of the cells
    print("ota_stb: breaking the OTA's loops in the core", flush=True)
    with open(os.environ["SIGNOFF_NETLIST"]) as stream:
        cells = break_loops(stream.read())
    broken = os.path.join(folder, "cells_broken.spice")
    with open(broken, "w") as stream:
        stream.write(cells)

    # Run every hold and chop state
    print("ota_stb: operating points and return ratios in four states", flush=True)
    with open(os.path.join(root, "benches", "ota_stb.sp")) as stream:
        body = stream.read()
    log = ngspice.run(ngspice.assemble(body, root, netlist=broken), folder, "ota_stb")
    if re.search(r"transient op", log, re.I):
        raise RuntimeError("the operating point fell back to a pseudo-transient, so it is not settled")
    if "ota_stb: done" not in log:
        raise RuntimeError("the stability deck did not finish")
    log_path = os.path.join(folder, "ota_stb.log")
    figures = measure.read_figures(log_path)

    # Margins of each state
    loops = {"dm": [], "cm": []}
    for state in STATES:
        point = check_operating_point(figures, state)
        print(f"ota_stb: {state} outputs {point['outp']:.4f}/{point['outn']:.4f} V, "
              f"summing nodes {point['sp']:.4f}/{point['sn']:.4f} V", flush=True)
        for loop in loops:
            margin, crossover = phase_margin(read_return_ratio(os.path.join(folder, f"{loop}_{state}.txt")))
            loops[loop].append((state, margin, crossover))
            print(f"{loop}_pm_{state}_deg = {margin:.4g}")
            print(f"{loop}_ugf_{state}_mhz = {crossover / 1e6:.4g}")

    # Worse state of each loop
    for loop, margins in loops.items():
        state, margin, crossover = worst(margins)
        print(f"ota_stb: worst {loop} state {state}", flush=True)
        print(f"{loop}_pm_deg = {margin:.4g}")
        print(f"{loop}_ugf_mhz = {crossover / 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
