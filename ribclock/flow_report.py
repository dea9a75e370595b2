"""Flow bench of the controller."""

import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

WORK = os.path.join("build", "flow", "orfs")
STAGE = os.path.join("ihp-sg13g2", "rcf_ctrl", "base")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
PORTS = ("drv", "ref_phase")
EDGES = ("rise", "fall")
SKEW_LIMIT_PS = 100.0

# Global density and fill-coverage rules of the kit's deck
# They are judged on the whole chip after its fill, so a block alone cannot meet them.
DENSITY_RULES = frozenset(
    ["AFil.g/g1", "AFil.g2/g3", "GFil.g", "TM1.c/d", "TM2.c/d"]
    + [f"M{layer}.j/k" for layer in range(1, 6)]
    + [f"M{layer}Fil.h/k" for layer in range(1, 6)]
)

# CTS dummy loads have no net on their output, so they have no parasitics to annotate
DUMMY_LOAD = re.compile(r"clkload\d+/\w+$")

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowReportError(ValueError):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise FlowReportError(f"{path}: report missing")
    with open(path, errors="replace") as stream:
        return stream.read()


def route_violations(report_path, log_path):
    """Detailed-routing violations, from the router's report and its log, which must agree."""
    markers = sum(1 for line in read_text(report_path).splitlines() if "violation type:" in line)
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", read_text(log_path))
    if not counts:
        raise FlowReportError(f"{log_path}: no final violation count")
    if int(counts[-1]) != markers:
        raise FlowReportError(f"{report_path}: {markers} markers, but the log counts {counts[-1]}")
    return markers


def antenna_violations(report_path, log_path):
    """Antenna violations after detailed routing, from the last check in the route log."""
    report = read_text(report_path)
    log = read_text(log_path)
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if not nets or not pins:
        raise FlowReportError(f"{log_path}: no antenna check")
    net_count, pin_count = int(nets[-1]), int(pins[-1])
    if (net_count == 0) != (pin_count == 0):
        raise FlowReportError(f"{log_path}: {net_count} nets but {pin_count} pins in violation")
    if net_count == 0 and report.strip():
        raise FlowReportError(f"{report_path}: report not empty, but the log counts no violation")
    return net_count


def drc_items(lyrdb_path):
    """KLayout DRC items of the final layout as (rule violations, density items)."""
    try:
        root = ElementTree.fromstring(read_text(lyrdb_path))
    except ElementTree.ParseError as error:
        raise FlowReportError(f"{lyrdb_path}: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowReportError(f"{lyrdb_path}: not a DRC report database")
    rules, density = 0, 0
    for item in items.findall("item"):
        category = item.findtext("category")
        multiplicity = item.findtext("multiplicity", "1")
        if category is None or not multiplicity.isdigit():
            raise FlowReportError(f"{lyrdb_path}: item without a rule or a count")
        if category.strip("'") in DENSITY_RULES:
            density += int(multiplicity)
        else:
            rules += int(multiplicity)
    return rules, density


def _sections(text):
    sections = {}
    name = None
    for line in text.splitlines():
        if line.startswith(("Warning", "Error")):
            raise FlowReportError(f"timer says: {line}")
        if line.startswith("== "):
            name = line[3:].strip()
            if name in sections:
                raise FlowReportError(f"section {name} twice")
            sections[name] = []
        elif name is None:
            if line.strip():
                raise FlowReportError(f"line outside any section: {line}")
        else:
            sections[name].append(line)
    return sections


def _worst_slack(lines, kind):
    found = [line for line in lines if line.strip()]
    match = re.fullmatch(rf"worst slack {kind} {NUMBER}", found[0].strip()) if len(found) == 1 else None
    if match is None:
        raise FlowReportError(f"worst {kind} slack not read from {found}")
    return float(match.group(1))


def _annotation(lines):
    names = {"unannotated": [], "partially": []}
    group = None
    for line in lines:
        text = line.strip()
        match = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers\.", text)
        if match:
            group = match.group(2).split()[0]
            names[group].append(int(match.group(1)))
        elif text and group is not None:
            names[group].append(text)
        elif text:
            raise FlowReportError(f"annotation line not read: {text}")
    for group, entries in names.items():
        if not entries or entries[0] != len(entries) - 1:
            raise FlowReportError(f"{group} drivers: count does not match the list {entries}")
    if names["partially"][0] != 0:
        raise FlowReportError(f"partially annotated drivers: {names['partially'][1:]}")
    others = [name for name in names["unannotated"][1:] if not DUMMY_LOAD.match(name)]
    if others:
        raise FlowReportError(f"drivers without parasitics: {others}")


def _arrival(lines, port, edge):
    text = "\n".join(lines)
    if not re.search(rf"^Endpoint: {re.escape(port)} \(output port", text, re.M):
        raise FlowReportError(f"no path to {port} ({edge})")
    mark = "^" if edge == "rise" else "v"
    at_port = re.search(rf"^\s*{NUMBER}\s+{NUMBER} {re.escape(mark)} {re.escape(port)} \(out\)$", text, re.M)
    arrival = re.search(rf"^\s*{NUMBER}\s+data arrival time$", text, re.M)
    if at_port is None or arrival is None:
        raise FlowReportError(f"arrival of the {edge} at {port} not read")
    if float(at_port.group(2)) != float(arrival.group(1)):
        raise FlowReportError(f"{port} {edge}: port time {at_port.group(2)} is not the arrival {arrival.group(1)}")
    return float(arrival.group(1))


def parse_sta(text):
    """Worst setup and hold slack and port arrivals, in ns, from one corner's timer log."""
    sections = _sections(text)
    expected = {"check", "annotation", "setup", "hold", "end"}
    expected |= {f"arrival {port} {edge}" for port in PORTS for edge in EDGES}
    if set(sections) != expected:
        raise FlowReportError(f"sections {sorted(sections)}, expected {sorted(expected)}")
    if any(line.strip() for line in sections["check"] + sections["end"]):
        raise FlowReportError(f"check_setup is not clean: {sections['check']}")
    _annotation(sections["annotation"])
    arrivals = {
        (port, edge): _arrival(sections[f"arrival {port} {edge}"], port, edge)
        for port in PORTS
        for edge in EDGES
    }
    return {
        "setup": _worst_slack(sections["setup"], "max"),
        "hold": _worst_slack(sections["hold"], "min"),
        "arrivals": arrivals,
    }


def figures(corners, route, antenna, drc):
    """The bench's figures from the parsed corners and violation counts."""
    if set(corners) != set(LIBERTY):
        raise FlowReportError(f"corners {sorted(corners)}, expected {sorted(LIBERTY)}")
    rules, density = drc
    result = {
        "route_violations": route,
        "antenna_violations": antenna,
        "drc_violations": rules,
        "drc_density_items": density,
        "violations": route + antenna + rules,
    }
    for corner in sorted(corners):
        result[f"setup_slack_{corner}_ns"] = corners[corner]["setup"]
        result[f"hold_slack_{corner}_ns"] = corners[corner]["hold"]
    result["setup_slack_ns"] = min(corners[corner]["setup"] for corner in corners)
    result["hold_slack_ns"] = min(corners[corner]["hold"] for corner in corners)
    skews = []
    for corner in sorted(corners):
        arrivals = corners[corner]["arrivals"]
        for edge in EDGES:
            skew = 1e3 * (arrivals[("drv", edge)] - arrivals[("ref_phase", edge)])
            result[f"skew_drv_ref_{corner}_{edge}_ps"] = skew
            skews.append(abs(skew))
    result["skew_max_ps"] = max(skews)
    return result


def run_sta(root, corner, results, log_path):
    """Time the routed design at one corner alone, with the flow's parasitics."""
    library = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
    environment = dict(
        os.environ,
        FLOW_LIBERTY=os.path.join(library, LIBERTY[corner]),
        FLOW_NETLIST=os.path.join(results, "6_final.v"),
        FLOW_SPEF=os.path.join(results, "6_final.spef"),
        FLOW_SDC=os.path.join(root, "flow", "constraint.sdc"),
    )
    for name in ("FLOW_LIBERTY", "FLOW_NETLIST", "FLOW_SPEF", "FLOW_SDC"):
        read_text(environment[name])
    command = ["sta", "-no_init", "-no_splash", "-exit", os.path.join(root, "flow", "sta_corner.tcl")]
    done = subprocess.run(command, env=environment, capture_output=True, text=True)
    with open(log_path, "w") as stream:
        stream.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowReportError(f"sta at {corner} exited with {done.returncode}, see {log_path}")
    return parse_sta(done.stdout + done.stderr)


def main():
    root = os.getcwd()

    # Run the flow from a clean work folder
    print("flow: running flow/run_flow.sh", flush=True)
    if subprocess.run([os.path.join(root, "flow", "run_flow.sh")]).returncode != 0:
        print("flow: the flow failed", flush=True)
        return 1
    work = os.path.join(root, WORK)
    results = os.path.join(work, "results", STAGE)
    reports = os.path.join(work, "reports", STAGE)
    route_log = os.path.join(work, "logs", STAGE, "5_2_route.log")

    try:
        # Count the violations from the flow's reports
        route = route_violations(os.path.join(reports, "5_route_drc.rpt"), route_log)
        antenna = antenna_violations(os.path.join(reports, "drt_antennas.log"), route_log)
        drc = drc_items(os.path.join(reports, "6_drc.lyrdb"))

        # Time each corner in its own OpenSTA run
        corners = {}
        for corner in LIBERTY:
            print(f"flow: timing the routed design at {corner}", flush=True)
            corners[corner] = run_sta(root, corner, results, os.path.join(work, f"sta_{corner}.log"))
        values = figures(corners, route, antenna, drc)
    except FlowReportError as error:
        print(f"flow: {error}", flush=True)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if values["skew_max_ps"] > SKEW_LIMIT_PS:
        print(f"flow: drive-to-reference skew {values['skew_max_ps']:.1f} ps exceeds {SKEW_LIMIT_PS:.0f} ps")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
