"""The filter's resistors and capacitors, found in an expanded ngspice netlist.

Run as ``python3 -m ribclock.filter_parts LISTING CORE OUTPUT CODE`` on the
file that ``listing e`` wrote. CORE is the path of the instance that holds ap
and an (xcore, xtop.xcore, or "" at the top level), CODE the coarse trim code
of the run (0 to 31). OUTPUT is an ngspice script that sets rp, rn, cp and cn.
"""

import re
import sys

LINE = re.compile(r"^\s*\d+\s*:\s*(.+)$")
RESISTOR_MODELS = ("res_rppd", "rmod_rhigh")
CAPACITOR_MODEL = "cmim_core"
BANK_BITS = 5

# The bank's bit nodes (bp0 to bp4, bn0 to bn4) and the fine trim's top nodes (tp, tn) are
# found by the end of their name, which is the same in the schematic (xcore.xfilter.bp0) and
# in the extracted core, where the layout labels them.
BANK_NODE = re.compile(r"(?:^|[._])b[pn]([0-9])$")
TRIM_NODE = re.compile(r"(?:^|[._])t[pn]$")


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
    """Filter resistors, fixed capacitors and bank bits of the side that feeds demod_input.

    The bank is returned as a list of capacitor names for each bit. The fine trim's series
    capacitor is left out, because its charge is the trim and not part of the filter.
    """
    target = f"{core}.{demod_input}" if core else demod_input
    plus = {}
    for name, nodes, model in devices:
        if name.startswith("r.") and name.endswith(".r1") and len(nodes) == 2:
            plus[name[2:-3]] = nodes[0]
    fixed, bank, tops = [], [[] for _ in range(BANK_BITS)], set()
    for name, nodes, model in devices:
        if name.startswith("c.") and model == CAPACITOR_MODEL and name.endswith(".c1"):
            instance = name[2:-3]
            ends = [plus.get(instance), nodes[1]]
            if target not in ends:
                continue
            top = ends[0] if ends[1] == target else ends[1]
            if top is None:
                raise ValueError(f"{name} has no series resistor")
            bit = BANK_NODE.search(top)
            if bit:
                if int(bit.group(1)) >= BANK_BITS:
                    raise ValueError(f"{name} sits on {top}, which is no bank bit")
                bank[int(bit.group(1))].append(name)
            elif not TRIM_NODE.search(top):
                fixed.append(name)
                tops.add(top)
    if not fixed:
        raise ValueError(f"no cap_cmim on {target}")
    if len(tops) != 1:
        raise ValueError(f"the capacitors on {target} do not share one x node")
    empty = [str(bit) for bit, names in enumerate(bank) if not names]
    if empty and len(empty) != BANK_BITS:
        raise ValueError(f"the bank on {target} has no capacitor on bit {', '.join(empty)}")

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
    return chain, fixed, bank


def selected(fixed, bank, code):
    """Capacitors of one side that a coarse code puts between x and the demodulator input."""
    if not any(bank):
        raise ValueError("the filter has no coarse trim bank")
    return fixed + [name for bit, names in enumerate(bank) if code >> bit & 1 for name in names]


def parse_code(text):
    """Coarse trim code from its text, 0 to 31."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"coarse code {text!r} is not a number") from None
    if value != int(value) or not 0 <= value < 2 ** BANK_BITS:
        raise ValueError(f"coarse code {text!r} is not an integer from 0 to {2 ** BANK_BITS - 1}")
    return int(value)


def script(listing_text, core, code):
    """ngspice script that sets rp, rn, cp and cn from this run's devices at a coarse code."""
    _, devices = read_listing(listing_text)
    lines = ["*ng_script", f"* filter parts of {core} at coarse code {code}, found by ribclock.filter_parts",
             ".control"]
    for suffix, demod_input in (("p", "ap"), ("n", "an")):
        chain, fixed, bank = side(devices, core, demod_input)
        capacitors = selected(fixed, bank, code)
        lines.append(f"let r{suffix} = 0")
        lines += [f"let r{suffix} = r{suffix} + @{name}[r_dc]" for name in chain]
        lines.append(f"let c{suffix} = 0")
        lines += [f"let c{suffix} = c{suffix} + @{name}[capacitance]" for name in capacitors]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 5:
        raise SystemExit("usage: python3 -m ribclock.filter_parts LISTING CORE OUTPUT CODE")
    code = parse_code(argv[4])
    with open(argv[1]) as stream:
        text = script(stream.read(), argv[2].lower(), code)
    with open(argv[3], "w") as stream:
        stream.write(text)
    print(f"filter parts of {argv[2]} at coarse code {code} written to {argv[3]}")


if __name__ == "__main__":
    main(sys.argv)
