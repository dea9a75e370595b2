"""Wake-up model of the loop"""

import math
from dataclasses import dataclass, field

from ribclock import measure, null, report

CYCLES_PER_DRIVE = null.CYCLES_PER_DRIVE
HOLD_CYCLES = (14, 30)
ENABLE_SYNC_CYCLES = 2
BIAS_WAIT_CYCLES = 24
SEARCH_BITS = 4
FIRST_RESET_CYCLES = 2
RESET_CYCLES = 1
INTEGRATE_CYCLES = 32
DECISION_CYCLES = 1
READY_WAIT_CYCLES = 64
RELEASE_PHASE = 15
CODES = 16

SETTLE_TOLERANCE = report.SETTLE_TOLERANCE
OVERSHOOT_LIMIT = 0.01
CONVERGED = 1e-5
HORIZON = 1e-3


class LoopError(Exception):
    """The ring does not come within 1 % of its lock frequency within the horizon."""


class ModelError(Exception):
    """The block figures lie outside what the model describes."""


@dataclass(frozen=True)
class Parameters:
    """Block figures of one corner.

    `code_rings` holds the ring frequency of every coarse code at zero tune.
    `tune_curves` maps a code to its (tune, fractional frequency change)
    points, where tune is the differential integrator output outp - outn and
    the curve passes through (0, 0). `lock_ring` is the ring frequency at
    which the core's integrator stops drifting, and `drift_gain` its drift
    in V/s for a unit fractional frequency error above it. The comparator
    decides dec high when its input lies on the `comparator_polarity` side
    of `comparator_offset`. `model_ring`, `lock_error_pct` and `filter_sides`
    come from the same lock run and serve the error budget.
    """

    code_rings: tuple
    tune_curves: dict
    lock_ring: float
    drift_gain: float
    comparator_offset: float
    comparator_polarity: int
    comparator_delay: float
    bias_startup: float
    model_ring: float = float("nan")
    lock_error_pct: float = float("nan")
    filter_sides: tuple = ()

    def __post_init__(self):
        if len(self.code_rings) != CODES:
            raise ValueError(f"need {CODES} code frequencies, have {len(self.code_rings)}")
        numbers = list(self.code_rings) + [self.lock_ring, self.drift_gain, self.comparator_offset,
                                           self.comparator_delay, self.bias_startup]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
            raise ValueError("a parameter is missing or not finite")
        if not all(ring > 0 for ring in self.code_rings) or not self.lock_ring > 0:
            raise ValueError("ring frequencies must be positive")
        if self.comparator_polarity not in (1, -1):
            raise ValueError(f"comparator polarity {self.comparator_polarity} is neither 1 nor -1")
        if self.comparator_delay < 0 or self.bias_startup < 0:
            raise ValueError("delays must not be negative")
        if not self.tune_curves:
            raise ValueError("no tune curve")
        for code, points in self.tune_curves.items():
            tunes = [tune for tune, _ in points]
            if len(points) < 3 or tunes != sorted(tunes) or len(set(tunes)) != len(tunes):
                raise ValueError(f"tune curve of code {code} needs three or more distinct, sorted points")
            if not all(math.isfinite(tune) and math.isfinite(change) for tune, change in points):
                raise ValueError(f"tune curve of code {code} is not finite")
            if not tunes[0] < 0 < tunes[-1] or dict(points).get(0.0) != 0.0:
                raise ValueError(f"tune curve of code {code} must span zero and pass through it")


@dataclass
class Ring:
    """State of the ring, the integrator and the hold, advanced one ring cycle at a time."""

    parameters: Parameters
    code: int
    time: float = 0.0
    integrator: float = 0.0
    held: float = 0.0
    cycles: int = 0
    edges: list = field(default_factory=list)
    mark: int = -1
    marked: float = float("nan")

    def __post_init__(self):
        self.limit = tune_limit(self.parameters)

    def frequency(self):
        return ring_frequency(self.parameters, self.code, self.held)

    def cycle(self, reset, hold=True):
        """One ring cycle: the integrator drifts, or is held at zero in reset.

        Without `hold` the hold does not sample, as in the search.
        """
        frequency = self.frequency()
        duration = 1.0 / frequency
        if reset:
            self.integrator = 0.0
        else:
            self.integrator += drift_rate(self.parameters, frequency) * duration
            self.integrator = min(max(self.integrator, -self.limit), self.limit)
        self.time += duration
        self.cycles += 1
        if self.cycles == self.mark:
            self.marked = self.time

        # Latch the integrator when the hold pulse ends
        # The drive phase starts when en has passed the synchroniser.
        phase = (self.cycles - 1 - ENABLE_SYNC_CYCLES) % CYCLES_PER_DRIVE
        if hold and phase - 1 in HOLD_CYCLES:
            self.held = self.integrator
        if phase == 0:
            self.edges.append(self.time)

    def run(self, cycles, reset=False, hold=True):
        for _ in range(cycles):
            self.cycle(reset, hold)

    def align(self):
        """Hold the integrator in reset until the next cycle is in drive phase 15 or 31."""
        while (self.cycles - ENABLE_SYNC_CYCLES) % (CYCLES_PER_DRIVE // 2) != RELEASE_PHASE:
            self.cycle(reset=True)


# DCO

def tune_change(points, tune):
    """Fractional frequency change of one tune curve, linear between its points."""
    if not points[0][0] <= tune <= points[-1][0]:
        raise ModelError(f"tune {tune:+.3f} V lies outside the characterised "
                         f"{points[0][0]:+.3f} to {points[-1][0]:+.3f} V")
    for (tune_a, change_a), (tune_b, change_b) in zip(points, points[1:]):
        if tune <= tune_b:
            return change_a + (change_b - change_a) * (tune - tune_a) / (tune_b - tune_a)
    return points[-1][1]


def nearest_curve(parameters, code):
    """Code with a measured tune curve nearest `code`; the lower one on a tie."""
    return min(parameters.tune_curves, key=lambda measured: (abs(measured - code), measured))


def ring_frequency(parameters, code, tune):
    """Ring frequency at a coarse code and held tune.

    Codes without a measured curve take the period change of the nearest
    measured code, because the varactors add the same delay to a stage
    whatever the bank holds.
    """
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside the bank")
    reference = nearest_curve(parameters, code)
    change = tune_change(parameters.tune_curves[reference], tune)
    if reference == code:
        return parameters.code_rings[code] * (1.0 + change)
    reference_ring = parameters.code_rings[reference]
    period = 1.0 / parameters.code_rings[code] + 1.0 / (reference_ring * (1.0 + change)) - 1.0 / reference_ring
    return 1.0 / period


def tune_limit(parameters):
    """Largest tune magnitude the characterised curves cover on both sides."""
    return min(min(-points[0][0], points[-1][0]) for points in parameters.tune_curves.values())


def dco_gain(parameters, code):
    """Fractional frequency change per volt of tune at zero tune, from the points either side."""
    points = parameters.tune_curves[nearest_curve(parameters, code)]
    below = max((point for point in points if point[0] < 0), key=lambda point: point[0])
    above = min((point for point in points if point[0] > 0), key=lambda point: point[0])
    return (above[1] - below[1]) / (above[0] - below[0])


# Integrator

def drift_rate(parameters, frequency):
    """Integrator drift in V/s at a ring frequency."""
    return parameters.drift_gain * (frequency / parameters.lock_ring - 1.0)


def loop_gain_sign(parameters, code):
    """Refuse a loop whose DCO and integrator signs add up to positive feedback."""
    if not parameters.drift_gain * dco_gain(parameters, code) < 0:
        raise ModelError(f"positive feedback at code {code}: integrator gain {parameters.drift_gain:+.4g} V/s, "
                         f"DCO gain {dco_gain(parameters, code):+.4g} per V")


def time_constant(parameters, code):
    """Time constant of the fine loop at a code, small-signal and continuous."""
    loop_gain_sign(parameters, code)
    ratio = parameters.code_rings[code] / parameters.lock_ring
    return 1.0 / abs(parameters.drift_gain * dco_gain(parameters, code) * ratio)


# Sequence

def release(parameters, ring):
    """Enable to the first search step: en synchronised, then the bias wait with rst high."""
    ring.run(ENABLE_SYNC_CYCLES + BIAS_WAIT_CYCLES, reset=True)
    if parameters.bias_startup >= ring.time:
        raise ModelError(f"the bias needs {parameters.bias_startup * 1e6:.3g} us, "
                         f"but rst is released {ring.time * 1e6:.3g} us after enable")
    return ring.time


def decide(parameters, integrator, offset):
    """Comparator decision, True for dec high, on an integrator output and an input offset."""
    return (integrator - offset) * parameters.comparator_polarity > 0


def search(parameters, ring, offset):
    """Binary search, most significant bit first; returns the code and the decisions.

    Each trial integrates for one drive period from reset, with the hold
    idle so the ring keeps the zero tune of the bias wait, and the comparator
    is strobed at its end. A set bit slows the ring, so dec high (ring still
    fast) keeps it. After the last decision the integrator stays in reset
    until the cycle before a drive edge.
    """
    cycle_time = min(1.0 / frequency for frequency in parameters.code_rings)
    if parameters.comparator_delay >= cycle_time:
        raise ModelError(f"comparator delay {parameters.comparator_delay * 1e9:.3g} ns exceeds the "
                         f"ring cycle {cycle_time * 1e9:.3g} ns in which the controller takes the decision")
    code = 0
    decisions = []
    for bit in reversed(range(SEARCH_BITS)):
        ring.code = code | (1 << bit)
        ring.run(FIRST_RESET_CYCLES if bit == SEARCH_BITS - 1 else RESET_CYCLES, reset=True, hold=False)
        ring.run(INTEGRATE_CYCLES, hold=False)
        keep = decide(parameters, ring.integrator, offset)
        decisions.append((ring.code, ring.integrator, keep))
        ring.run(DECISION_CYCLES, hold=False)
        code = ring.code if keep else code
    ring.code = code
    ring.run(RESET_CYCLES, reset=True)
    ring.align()
    return code, decisions


def fine_loop(parameters, ring):
    """Run the fine loop until the ring holds its frequency; returns the final frequency.

    The integrator stops at the end of the characterised tune range. A ring
    held there outside 1 % of its lock frequency, or one that has not
    converged by the horizon, never completes its wake-up, which is raised
    as a LoopError.
    """
    limit = tune_limit(parameters)
    still = 0
    while ring.time < HORIZON and still < 2 * report.FINAL_PERIODS:
        ring.run(CYCLES_PER_DRIVE)
        frequency = ring.frequency()
        pushing = drift_rate(parameters, frequency) * ring.integrator > 0
        pinned = abs(ring.integrator) >= limit and pushing
        converged = abs(frequency / parameters.lock_ring - 1.0) < CONVERGED
        still = still + 1 if pinned or converged else 0
    final = CYCLES_PER_DRIVE / (ring.edges[-1] - ring.edges[-2])
    error = final / parameters.lock_ring - 1.0
    if abs(error) > SETTLE_TOLERANCE:
        raise LoopError(f"the fine loop cannot reach the lock frequency from code {ring.code}: "
                        f"the ring stays {100 * error:+.2f} % off with the tune at its limit")
    if abs(error) > 10 * CONVERGED:
        raise LoopError(f"the fine loop has not converged from code {ring.code} within "
                        f"{HORIZON * 1e6:.0f} us of enable ({100 * error:+.3f} % off)")
    return final


def settling_time(ring, final):
    """Time from enable after which every drive period lies within 1 % of `final`."""
    frequencies = measure.period_frequencies(ring.edges)
    return measure.settling_time(frequencies, final, SETTLE_TOLERANCE, 0.0)


def run_wakeup(parameters, offset):
    """Ring after a wake-up with the search, its code and decisions, and the final frequency.

    The ring's mark is the cycle in which ready rises, READY_WAIT_CYCLES
    after the fine loop starts.
    """
    ring = Ring(parameters, code=0)
    release(parameters, ring)
    code, decisions = search(parameters, ring, offset)
    ring.mark = ring.cycles + READY_WAIT_CYCLES
    final = fine_loop(parameters, ring)
    return ring, code, decisions, final


def wakeup(parameters, offset=None):
    """Enable to within 1 % of the final frequency, search included.

    Returns (time in s, code, decisions). `offset` defaults to the
    comparator's own offset.
    """
    offset = parameters.comparator_offset if offset is None else offset
    ring, code, decisions, final = run_wakeup(parameters, offset)
    return settling_time(ring, final), code, decisions


def ready(parameters, offset=None):
    """Time from enable at which ready rises, and the largest error of a drive period after it.

    The error is that of every drive period that ends after ready, against
    the final frequency, signed as the one farthest from it.
    """
    offset = parameters.comparator_offset if offset is None else offset
    ring, _, _, final = run_wakeup(parameters, offset)
    edges = [edge for edge in ring.edges]
    errors = [CYCLES_PER_DRIVE / (end - start) / final - 1.0
              for start, end in zip(edges, edges[1:]) if end > ring.marked]
    if not errors:
        raise LoopError("ready rises after the last drive period of the run")
    return ring.marked, max(errors, key=abs)


def worst_wakeup(parameters):
    """Slower wake-up of the two with the comparator offset taken at either sign.

    A nominal run measures only the systematic offset of the comparator, and
    a mismatch offset may fall either way, so the search is run with the
    measured offset mirrored as well and the slower result is kept. Returns
    (time, code, offset) of the slower run.
    """
    runs = []
    for offset in (abs(parameters.comparator_offset), -abs(parameters.comparator_offset)):
        time, code, _ = wakeup(parameters, offset)
        runs.append((time, code, offset))
    return max(runs, key=lambda run: run[0])


def forced_settling(parameters, code):
    """Enable to within 1 % of the final frequency with the code forced, no search."""
    ring = Ring(parameters, code=code)
    release(parameters, ring)
    ring.align()
    final = fine_loop(parameters, ring)
    return settling_time(ring, final)


def overshoot(parameters, code, disturbance):
    """Overshoot past the lock frequency after a step of `disturbance` in fractional frequency.

    The ring starts locked at `code`, its tune is stepped by the amount that
    moves the frequency by `disturbance`, and the largest excursion beyond
    the lock frequency on the far side is returned as a fraction of the step.
    """
    ring = Ring(parameters, code=code)
    fine_loop(parameters, ring)
    ring.integrator += disturbance / dco_gain(parameters, code)
    ring.held = ring.integrator
    horizon = int(20 * time_constant(parameters, code) * parameters.lock_ring)
    worst = 0.0
    for _ in range(horizon):
        ring.cycle(reset=False)
        excursion = (ring.frequency() / parameters.lock_ring - 1.0) / disturbance
        worst = max(worst, -excursion)
    return worst


def coarse_step(parameters, code):
    """Fractional frequency step from `code` to the next slower code, or from the next faster one at the end."""
    rings = parameters.code_rings
    if code < CODES - 1:
        return rings[code] / rings[code + 1] - 1.0
    return rings[code - 1] / rings[code] - 1.0


def stability(parameters, code):
    """Refuse a fine loop that overshoots a one-step disturbance by more than 1 % of the step."""
    step = coarse_step(parameters, code)
    worst = max(overshoot(parameters, code, step), overshoot(parameters, code, -step))
    if worst > OVERSHOOT_LIMIT:
        raise ModelError(f"the fine loop overshoots a one-step disturbance by {100 * worst:.2f} % at code {code}")
    return worst
