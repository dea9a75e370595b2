"""The filter's resistors and capacitors, found in an expanded ngspice netlist.

Run as ``python3 -m ribclock.filter_parts LISTING CORE OUTPUT`` on the file
that ``listing e`` wrote. CORE is the path of the instance that holds ap and
an (xcore, xtop.xcore, or "" at the top level). OUTPUT is an ngspice script
that sets rp, rn, cp and cn.
"""

import re
import sys

LINE = re.compile(r"^\s*\d+\s*:\s*(.+)$")
RESISTOR_MODELS = ("res_rppd", "rmod_rhigh")
CAPACITOR_MODEL = "cmim_core"


def read_listing(text):
    """Models (name: type) and devices (name, nodes, model) of an expanded listing."""
    lines = [match.group(1).split() for match in map(LINE.match, text.splitlines()) if match]
    models = {tokens[1]: tokens[2] for tokens in lines if tokens[0] == ".model" and len(tokens) > 2}
    devices = []
    for tokens in lines:
        name = tokens[0]
        if name.startswith((".", "*")) or "." not in name and len(tokens) < 3:
            continue
        nodes, model = [], None
        for token in tokens[1:]:
            if token in models:
                model = token
                break
            if "=" in token or token in ("[", "]"):
                break
            nodes.append(token)
        if name[0] in "crlvi" and model is None:
            nodes = nodes[:2]
        devices.append((name, nodes, model))
    return models, devices


def side(devices, core, demod_input):
    """Resistor and capacitor device names of the filter side that feeds demod_input."""
    target = f"{core}.{demod_input}" if core else demod_input
    plus = {}
    for name, nodes, model in devices:
        if name.startswith("r.") and name.endswith(".r1") and len(nodes) == 2:
            plus[name[2:-3]] = nodes[0]
    capacitors, tops = [], set()
    for name, nodes, model in devices:
        if name.startswith("c.") and model == CAPACITOR_MODEL and name.endswith(".c1"):
            instance = name[2:-3]
            ends = [plus.get(instance), nodes[1]]
            if target in ends:
                capacitors.append(name)
                tops.add(ends[0] if ends[1] == target else ends[1])
    if not capacitors:
        raise ValueError(f"no cap_cmim on {target}")
    if len(tops) != 1 or None in tops:
        raise ValueError(f"the capacitors on {target} do not share one x node")

    # every connection but parasitic capacitors and the MIM's own series resistor
    resistors = {}
    touches = {}
    for name, nodes, model in devices:
        if model is not None and any(model.endswith(kind) for kind in RESISTOR_MODELS):
            if len(nodes) < 3:
                raise ValueError(f"{name} has too few terminals")
            # r3_cmc terminals run end, body, end, thermal node
            resistors[name] = (nodes[0], nodes[2])
            for node in resistors[name]:
                touches.setdefault(node, []).append(name)
        elif name.startswith("c.") and model is None:
            continue
        elif name.startswith("r.") and name.endswith(".r1") and name[2:-3] in plus and len(nodes) == 2:
            touches.setdefault(nodes[0], []).append(name)
        else:
            for node in nodes:
                touches.setdefault(node, []).append(name)

    # walk the series chain from x back to the driver
    node = tops.pop()
    chain = []
    while True:
        ahead = [name for name in touches.get(node, []) if name in resistors and name not in chain]
        others = [name for name in touches.get(node, []) if name not in resistors]
        if chain and (others or len(ahead) != 1):
            break
        if len(ahead) != 1:
            raise ValueError(f"{node} meets {len(ahead)} filter resistors")
        chain.append(ahead[0])
        ends = resistors[ahead[0]]
        node = ends[1] if ends[0] == node else ends[0]
    if not any(name not in resistors for name in touches.get(node, [])):
        raise ValueError(f"the filter resistors of {target} end at {node}, which drives nothing")
    return chain, capacitors


def script(listing_text, core):
    """ngspice script that sets rp, rn, cp and cn from this run's devices."""
    _, devices = read_listing(listing_text)
    lines = ["*ng_script", f"* filter parts of {core}, found by ribclock.filter_parts", ".control"]
    for suffix, demod_input in (("p", "ap"), ("n", "an")):
        chain, capacitors = side(devices, core, demod_input)
        lines.append(f"let r{suffix} = 0")
        lines += [f"let r{suffix} = r{suffix} + @{name}[r_dc]" for name in chain]
        lines.append(f"let c{suffix} = 0")
        lines += [f"let c{suffix} = c{suffix} + @{name}[capacitance]" for name in capacitors]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: python3 -m ribclock.filter_parts LISTING CORE OUTPUT")
    with open(argv[1]) as stream:
        text = script(stream.read(), argv[2].lower())
    with open(argv[3], "w") as stream:
        stream.write(text)
    print(f"filter parts of {argv[2]} written to {argv[3]}")


if __name__ == "__main__":
    main(sys.argv)
