"""Controller current in lock, from the netlist synthesised with short waits.

In lock the sequencer's clock is gated, so only the divider, the phase
generator, the synchroniser and the output clock gate are clocked. The
netlist synthesised with BIAS_WAIT and READY_WAIT of 4 (flow/synth_lock.ys)
has the same 39 flip-flops and 2 latches and reaches that state after about
22 ring cycles instead of about 98 with the code forced, so one drive period
of it in lock gives the gated current of the real netlist. The waits change
only the sequencer's compare constants, which are static in lock, and ABC
maps the logic around them a little differently (about 200 cells each).
The deck prints the current as idd_logic_ua and whether ready was high over
the window as locked."""

import os
import re

from ribclock import measure, ngspice

NAMES = ("idd_logic_ua", "locked")


def current(log_path):
    """Current of the netlist in lock, in uA."""
    figures = measure.read_figures(log_path, set(NAMES))
    current, locked = (measure.figure(figures, name) for name in NAMES)
    if locked != 1.0:
        raise ValueError(f"{log_path}: the controller was not in lock over the measured window")
    if not current > 0:
        raise ValueError(f"{log_path}: controller current {current} uA is not positive")
    return current


def run(root, folder, ring_hz, code):
    """Simulate the netlist at the locked ring frequency and forced code."""
    with open(os.path.join(root, "benches", "ctrl_current.sp")) as stream:
        body = stream.read()
    for pattern, value in ((r"^\.param ring=\S+$", f".param ring={ring_hz:.6e}"),
                           (r"^\.param forced_code=\d+$", f".param forced_code={code}")):
        body, count = re.subn(pattern, value, body, flags=re.M)
        if count != 1:
            raise ValueError(f"ctrl_current.sp has no single line matching {pattern}")
    ngspice.run(ngspice.assemble(body, root), folder, "ctrl_current")
    return current(os.path.join(folder, "ctrl_current.log"))
