"""Lock error budget of the core"""

import math
import re

from ribclock import null

# design values (Budgets, Design notes: Lock error of the core)
OTA_UNITY_GAIN_HZ = 25e6
INTEGRATING_CAPACITANCE = 7.0e-12
FILTER_RESISTANCE = 82.0e3
FILTER_CAPACITANCE = 5.00e-12
RPPD_BODY_CAPACITANCE = 7.6e-15
DRIVER_AND_SWITCH_PCT = -0.04
OFFSET_RESIDUE_PCT = 0.05
DELAY_RESISTANCE = 19.2e3
DELAY_CAPACITANCE = 60e-15
SKEW_GAIN = 11.8

# The schematic run of the design notes moved the null by +0.55 % with 9.3 kOhm and 60 fF,
# which is a skew of 1.67 RC, not the 0.69 RC of a step into an RC, because the inverter
# that follows sees a slow ramp. That ratio turns this delay's RC into a skew.
SKEW_PER_RC = 0.0055 * 2.0e-6 / SKEW_GAIN / (9.3e3 * 60e-15)

SIDES = {"p": ("xfilter_xp", "ap", "xfilter_xn"), "n": ("xfilter_xn", "an", "xfilter_xp")}
DELAY_NODE = "xdemod_refd"
WIRE = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$")


def wire_capacitances(netlist, node):
    """Extracted capacitors on `node`, as {other node: farads}."""
    found = {}
    for line in netlist.splitlines():
        match = WIRE.match(line.strip())
        if not match:
            continue
        _, first, second, value = match.groups()
        if node not in (first, second) or first == second:
            continue
        other = second if first == node else first
        found[other] = found.get(other, 0.0) + float(value)
    return found


def x_loading(netlist, side):
    """Capacitance that loads one filter side's x node, counted as if to ground.

    The wire to its own demodulator input lies across the filter capacitor,
    and the wire to the other side's x is driven in antiphase, so it counts
    twice.
    """
    node, own_input, other_x = SIDES[side]
    wires = wire_capacitances(netlist, node)
    if not wires:
        raise ValueError(f"no extracted capacitance on {node}")
    return sum(value * (2.0 if other == other_x else 1.0) for other, value in wires.items())


def terms(netlist, sides, null_ring):
    """Budget terms as (name, percent, source), from the extracted netlist and this run's filter."""
    if len(sides) != 2 or not null_ring > 0:
        raise ValueError("need two filter sides and a positive null")
    resistance = sum(r for r, _ in sides) / 2
    capacitance = sum(c for _, c in sides) / 2
    period = null.CYCLES_PER_DRIVE / null_ring

    # summing node, rppd body, wiring on x
    summing = -100.0 / (2 * math.pi * OTA_UNITY_GAIN_HZ * INTEGRATING_CAPACITANCE) / resistance
    body = -100.0 * RPPD_BODY_CAPACITANCE / capacitance
    wiring = -100.0 * sum(x_loading(netlist, side) for side in SIDES) / 2 / capacitance

    # reference delay, its rppd and cmim scaled with the filter's
    delay_wire = sum(wire_capacitances(netlist, DELAY_NODE).values())
    delay_rc = (DELAY_RESISTANCE * resistance / FILTER_RESISTANCE
                * (DELAY_CAPACITANCE * capacitance / FILTER_CAPACITANCE + delay_wire))
    reference = 100.0 * SKEW_GAIN * SKEW_PER_RC * delay_rc / period

    return [
        ("summing_node", summing, "design value: 1/(w_u C_int) at 25 MHz and 7.0 pF against this run's R"),
        ("rppd_body", body, "design value: 7.6 fF against this run's C"),
        ("wiring_x", wiring, "extracted netlist: capacitance on x against this run's C"),
        ("driver_switch", DRIVER_AND_SWITCH_PCT, "design value: drive chain and switches, schematic run at typ"),
        ("reference_delay", reference, "design values of the delay, wiring on refd from the extracted netlist"),
        ("comparator_offset", 0.0, "design: the comparator acts only in the search"),
        ("ota_offset", 0.0, f"design value: chopping residue within +-{OFFSET_RESIDUE_PCT} %"),
    ]
