"""Square-wave null of the RC filter."""

import math

CYCLES_PER_DRIVE = 32
REFERENCE_DELAY_CYCLES = 4


def side_charge(period, resistance, capacitance, swing=1.0):
    """Demodulated charge of one side over one drive period.

    The drive swings 0 to `swing` with an ideal square wave of `period`, the
    capacitor current flows into a virtual ground, and the demodulator
    reverses it at the reference edges, one eighth of a period after each
    drive edge. The charge is positive while the drive is slower than the
    null.
    """
    tau = resistance * capacitance
    half = math.exp(-period / (2.0 * tau))
    eighth = math.exp(-period * REFERENCE_DELAY_CYCLES / CYCLES_PER_DRIVE / tau)
    return 2.0 * capacitance * swing * (1.0 - 2.0 * eighth / (1.0 + half))


def drive_period(sides, relative_tolerance=1e-12):
    """Drive period at which the demodulated charge of all sides cancels.

    `sides` holds one (resistance, capacitance) pair per side.
    """
    sides = [(float(r), float(c)) for r, c in sides]
    if not sides:
        raise ValueError("no filter side given")
    for resistance, capacitance in sides:
        if not (resistance > 0 and capacitance > 0) or math.isinf(resistance * capacitance):
            raise ValueError(f"bad filter side: R={resistance}, C={capacitance}")

    def total(period):
        return sum(side_charge(period, r, c) for r, c in sides)

    # Bracket the root between a tenth and ten times the mean time constant
    tau = sum(r * c for r, c in sides) / len(sides)
    low, high = 0.5 * tau, 20.0 * tau
    if not (total(low) < 0.0 < total(high)):
        raise ValueError("null not bracketed; sides differ too much")

    # Bisect
    while high - low > relative_tolerance * high:
        middle = 0.5 * (low + high)
        if total(middle) < 0.0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def ring_frequency(sides):
    """Ring frequency at the null, in hertz."""
    return CYCLES_PER_DRIVE / drive_period(sides)
