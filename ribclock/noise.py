"""Noise estimates of the locked loop from .noise runs."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from ribclock import filter_parts, measure, ngspice, null

BOLTZMANN = 1.380649e-23

# Demodulated current per unit fractional frequency error into each summing node, the two
# sides in antiphase: the design value 0.339 V/R at 1.2 V, used when the bench runs alone. The
# model bench passes the figure of its own drift run.
CURRENT_PER_UNIT_ERROR = 4.96e-6

HARMONICS = 15
CHOP_PER_DRIVE = 0.5
STAGES = 3
RING_BAND = 10.0
ALLAN_TIMES = (1e-3, 1.0)

# Fit the flicker floor below this frequency, well inside the loop bandwidth
FLICKER_BAND = (1.0, 1e4)

RESISTOR_TOLERANCE = 0.05
SWITCHING_TOLERANCE = 0.01
OUTPUT_BALANCE = 0.05


def read_table(path):
    """Columns of a wrdata file with its vector names, as {name: [values]}.

    The names of an OSDI device's partial noise sources hold spaces, so a
    name runs on until the next word that starts a vector name.
    """
    if not os.path.exists(path):
        raise FileNotFoundError(f"no noise data: {path}")
    with open(path) as stream:
        lines = [line.split() for line in stream if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    names = []
    for word in lines[0]:
        if word.startswith(("frequency", "onoise", "inoise")) or not names:
            names.append(word)
        else:
            names[-1] += " " + word
    # wrdata of all vectors repeats the frequency after its scale, and PSP names two of its
    # partial sources alike, so a repeated name gets its position appended
    for index, name in enumerate(names):
        if names.index(name) != index:
            names[index] = f"{name}#{index}"
    columns = {name: [] for name in names}
    for row in lines[1:]:
        if len(row) != len(names):
            raise ValueError(f"{path}: a row holds {len(row)} values for {len(names)} names")
        for name, text in zip(names, row):
            columns[name].append(float(text))
    for name, values in columns.items():
        check_density(values, f"{path}: {name}")
    return columns


def check_density(values, label):
    """Fail on a missing, non-finite or negative density."""
    if not values:
        raise ValueError(f"{label}: empty")
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"{label}: not finite ({value})")
        if value < 0:
            raise ValueError(f"{label}: negative ({value})")


def interpolate(frequencies, densities, frequency):
    """Density at `frequency`, interpolated on log scales; never extrapolated."""
    check_density(densities, "density")
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise ValueError("frequencies and densities differ in length or are too few")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ValueError(f"{frequency:g} Hz lies outside {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    for index in range(1, len(frequencies)):
        low, high = frequencies[index - 1], frequencies[index]
        if frequency <= high:
            if densities[index - 1] == 0 or densities[index] == 0:
                share = (frequency - low) / (high - low)
                return densities[index - 1] + share * (densities[index] - densities[index - 1])
            share = math.log(frequency / low) / math.log(high / low)
            return math.exp(math.log(densities[index - 1])
                            + share * math.log(densities[index] / densities[index - 1]))
    raise ValueError("frequencies are not ascending")


def square_wave_fold(density, fundamental, harmonics=HARMONICS):
    """Baseband density after multiplying by a +-1 square wave of `fundamental`.

    `density` gives the one-sided density at a frequency. The square wave's odd
    harmonics have amplitudes 4/(pi k), so each folds 8/(pi k)^2 of the density
    near it to baseband; the weights of all harmonics sum to one.
    """
    if fundamental <= 0:
        raise ValueError("the square wave needs a positive frequency")
    total = 0.0
    for harmonic in range(1, harmonics + 1, 2):
        value = density(harmonic * fundamental)
        check_density([value], f"density at harmonic {harmonic}")
        total += 8.0 / (math.pi * harmonic) ** 2 * value
    return total


def switched_conductance(resistance, capacitance, drive_hz):
    """Conductance between the summing nodes that the switched filter presents.

    A slow differential voltage v across the summing nodes appears on each
    filter capacitor reversed at every reference edge, so each side carries
    2 f C v (1 - exp(-1/(2 f R C))) from one node to the other.
    """
    tau = resistance * capacitance
    return 2 * 2.0 * drive_hz * capacitance * (1.0 - math.exp(-1.0 / (2.0 * drive_hz * tau)))


def flicker_fit(frequencies, densities):
    """White level and flicker coefficient of density = white + flicker / f.

    A least-squares fit weighted by the density itself, so every point counts
    by its relative error. A negative coefficient, which a flat spectrum can
    give, is reported as zero.
    """
    check_density(densities, "low-band density")
    if len(frequencies) < 3:
        raise ValueError("too few points for a flicker fit")
    if any(value == 0 for value in densities):
        raise ValueError("zero density in the flicker fit")
    weights = [1.0 / value ** 2 for value in densities]
    sums = [0.0] * 5
    for frequency, value, weight in zip(frequencies, densities, weights):
        inverse = 1.0 / frequency
        sums[0] += weight
        sums[1] += weight * inverse
        sums[2] += weight * inverse * inverse
        sums[3] += weight * value
        sums[4] += weight * value * inverse
    determinant = sums[0] * sums[2] - sums[1] ** 2
    white = (sums[3] * sums[2] - sums[4] * sums[1]) / determinant
    flicker = (sums[0] * sums[4] - sums[1] * sums[3]) / determinant
    return max(white, 0.0), max(flicker, 0.0)


def allan_deviation(white_fm, flicker_fm, tau):
    """Allan deviation of white FM (h0) and flicker FM (h-1) at averaging time tau.

    sigma_y^2 = h0 / (2 tau) + 2 ln 2 h-1.
    """
    if tau <= 0:
        raise ValueError("averaging time must be positive")
    check_density([white_fm, flicker_fm], "FM noise coefficient")
    return math.sqrt(white_fm / (2.0 * tau) + 2.0 * math.log(2.0) * flicker_fm)


def band_rms(frequencies, densities, low, high):
    """RMS of a voltage density (V/rtHz) from `low` to `high`, trapezoids in power."""
    check_density(densities, "voltage density")
    if not frequencies[0] <= low < high <= frequencies[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside the sweep")
    points = [(low, interpolate(frequencies, densities, low))]
    points += [(f, d) for f, d in zip(frequencies, densities) if low < f < high]
    points.append((high, interpolate(frequencies, densities, high)))
    power = 0.0
    for (f1, d1), (f2, d2) in zip(points, points[1:]):
        power += 0.5 * (d1 ** 2 + d2 ** 2) * (f2 - f1)
    return math.sqrt(power)


def cycle_jitter(rms_voltage, slew_rise, slew_fall, stages=STAGES):
    """RMS jitter of one ring period from each stage's noise over its slew.

    A period holds one rising and one falling transition of every stage, each
    moved by v/slew and independent of the others.
    """
    if not (math.isfinite(rms_voltage) and rms_voltage >= 0):
        raise ValueError(f"bad rms voltage {rms_voltage}")
    for slew in (slew_rise, slew_fall):
        if not (math.isfinite(slew) and slew > 0):
            raise ValueError(f"bad slew rate {slew}")
    return rms_voltage * math.sqrt(stages * (1.0 / slew_rise ** 2 + 1.0 / slew_fall ** 2))


def check_resistors(folder, temperature):
    """Ratio of each poly resistor's .noise density to 4kTR, or an error if off."""
    figures = dict(measure.read_figures(os.path.join(folder, "noise_resistors.txt"),
                                        {"r_rppd", "r_rhigh", "density_rppd", "density_rhigh"}))
    kelvin = temperature + 273.15
    ratios = {}
    for kind in ("rppd", "rhigh"):
        expected = 4.0 * BOLTZMANN * kelvin * figures[f"r_{kind}"]
        ratios[kind] = figures[f"density_{kind}"] ** 2 / expected
        if abs(ratios[kind] - 1.0) > RESISTOR_TOLERANCE:
            raise ValueError(f"{kind} makes {ratios[kind]:.3g} times 4kTR in .noise")
    return ratios


def device_groups(listing_path, core="xcore"):
    """Noise vector names of the filter resistors and of the devices on the OTA's nets."""
    with open(listing_path) as stream:
        _, devices = filter_parts.read_listing(stream.read())
    filters = []
    for demod_input in ("ap", "an"):
        chain, _, _ = filter_parts.side(devices, core, demod_input)
        filters += chain
    ota = [name for name, nodes, _ in devices
           if any(node.startswith((f"{core}.xota.", f"{core}.xota_")) for node in nodes)]
    if not filters or not ota:
        raise ValueError("the filter resistors or the OTA devices were not found")
    return {f"onoise_{name}" for name in filters}, {f"onoise_{name}" for name in ota}


def input_shares(table, filters, ota):
    """Input-referred densities (A^2/Hz) of the filter, the OTA and the rest."""
    missing = filters - set(table)
    if missing:
        raise ValueError(f"no noise vector for {sorted(missing)[0]}")

    # capacitors and switches that make no noise have no vector
    ota = ota & set(table)
    if not ota:
        raise ValueError("no noise vector for the OTA")
    total = table["onoise_spectrum"]
    referred = table["inoise_spectrum"]
    shares = {"filter": [], "ota": [], "rest": []}
    for index, frequency in enumerate(table["frequency"]):
        if referred[index] == 0:
            raise ValueError(f"zero input-referred noise at {frequency:g} Hz")
        gain = (total[index] / referred[index]) ** 2
        filter_power = sum(table[name][index] ** 2 for name in filters)
        ota_power = sum(table[name][index] ** 2 for name in ota)
        shares["filter"].append(filter_power / gain)
        shares["ota"].append(ota_power / gain)
        shares["rest"].append(max(total[index] ** 2 - filter_power - ota_power, 0.0) / gain)
    return shares


def reference_noise(folder):
    """Baseband current density at the summing nodes and its flicker, from the core run.

    Three parts reach the integrator:
    the filter resistors' noise, demodulated by the square-wave reference;
    the OTA's voltage noise, chopped, across the switched filter's conductance;
    and the rest (the summing-node resistors to vicm), which enters directly.
    The OTA's own share of the held run is left out, because in the held phase
    it only charges the integrating capacitors and is chopped in operation.
    """
    operating = dict(measure.read_figures(os.path.join(folder, "noise_reference_op.txt"),
                                          {"output_common", "output_difference"}))
    if abs(operating["output_difference"]) > OUTPUT_BALANCE:
        raise ValueError(f"the held integrator is off balance by {operating['output_difference']:.4g} V")
    filters, ota = device_groups(os.path.join(folder, "filter_listing.txt"))
    sides = measure.read_figures(os.path.join(folder, "noise_filter.txt"), {"rp", "rn", "cp", "cn"})
    values = dict(sides)
    filter_sides = [(values["rp"], values["cp"]), (values["rn"], values["cn"])]
    drive_hz = 1.0 / null.drive_period(filter_sides)
    resistance = (values["rp"] + values["rn"]) / 2
    capacitance = (values["cp"] + values["cn"]) / 2

    # demodulated filter noise
    high = read_table(os.path.join(folder, "noise_high.txt"))
    high_shares = input_shares(high, filters, ota)
    frequencies = high["frequency"]
    demodulated = square_wave_fold(
        lambda f: interpolate(frequencies, high_shares["filter"], f), drive_hz)

    # chopped OTA noise across the switched filter
    summing = read_table(os.path.join(folder, "noise_summing.txt"))
    chopped = square_wave_fold(
        lambda f: interpolate(summing["frequency"], [v ** 2 for v in summing["onoise_spectrum"]], f),
        drive_hz * CHOP_PER_DRIVE)
    conductance = switched_conductance(resistance, capacitance, drive_hz)
    through_filter = conductance ** 2 * chopped

    # direct noise, white and flicker
    low = read_table(os.path.join(folder, "noise_low.txt"))
    low_shares = input_shares(low, filters, ota)
    band = [(f, v) for f, v in zip(low["frequency"], low_shares["rest"])
            if FLICKER_BAND[0] <= f <= FLICKER_BAND[1]]
    white, flicker = flicker_fit([f for f, _ in band], [v for _, v in band])

    return {
        "drive_hz": drive_hz,
        "demodulated": demodulated,
        "through_filter": through_filter,
        "direct": white,
        "flicker": flicker,
        "conductance": conductance,
        "summing_rms_chopped": math.sqrt(chopped),
    }


def ring_noise(folder):
    """Cycle jitter of the ring from the stage's noise and the running ring's slew."""
    operating = dict(measure.read_figures(os.path.join(folder, "noise_ring_op.txt"),
                                          {"stage_input", "stage_output"}))
    if abs(operating["stage_input"] - operating["stage_output"]) > SWITCHING_TOLERANCE:
        raise ValueError("the stage is not at its switching point: "
                         f"{operating['stage_input']:.4g} V in, {operating['stage_output']:.4g} V out")
    slews = dict(measure.read_figures(os.path.join(folder, "noise_ring_slew.txt"),
                                      {"slew_rise", "slew_fall", "period"}))
    slew_rise, slew_fall, period = slews["slew_rise"], -slews["slew_fall"], slews["period"]
    if not (slew_rise > 0 and slew_fall > 0 and period > 0):
        raise ValueError(f"running ring measures failed: {slews}")
    ring_hz = 1.0 / period

    # Integrate from the ring frequency, because slower noise moves both edges of a period
    # alike, to ten times it. Faster noise is filtered by the next stage's own RC, and the
    # MIM's series resistance leaves a flat floor at gigahertz that no stage follows.
    table = read_table(os.path.join(folder, "noise_ring.txt"))
    rms = band_rms(table["frequency"], table["onoise_spectrum"], ring_hz, RING_BAND * ring_hz)
    return {
        "ring_hz": ring_hz,
        "stage_rms": rms,
        "slew_rise": slew_rise,
        "slew_fall": slew_fall,
        "jitter": cycle_jitter(rms, slew_rise, slew_fall),
    }


def run_decks(root, folder, temperature=None):
    """Run both decks side by side, each in its own folder under `folder`."""
    def run(name):
        with open(os.path.join(root, "benches", f"{name}.sp")) as stream:
            body = stream.read()
        run_folder = os.path.join(folder, name)
        os.makedirs(run_folder, exist_ok=True)
        ngspice.run(ngspice.assemble(body, root, temperature), run_folder, name)
        return run_folder

    with ThreadPoolExecutor(max_workers=2) as pool:
        reference, ring = pool.map(run, ("noise_reference", "noise_ring"))
    return reference, ring


def estimate(root, folder, current_per_unit_error=CURRENT_PER_UNIT_ERROR, temperature=None):
    """Run the decks in `folder` and return the noise estimates as a dict.

    ngspice has no periodic noise analysis and its devices are silent in
    transient, so every figure is an estimate from .noise runs of the core and
    of one ring stage, each held in one static state, and its name says so.

    `current_per_unit_error` is the demodulated current into each summing node,
    the two sides in antiphase, for a fractional frequency error of one (the
    drift of the integrator's output times C_int, per unit error). Within the
    loop bandwidth the frequency follows the baseband current at the summing
    nodes, y = i / current_per_unit_error, so h0 = S_i / current^2. The Allan
    times of 1 ms and 1 s lie far beyond the loop's time constant of about 9 us.

    The estimates leave out:
    folding by the demodulator and the chopper beyond the odd harmonics summed
    (HARMONICS);
    the resistance flicker of the filter resistors under the drive current,
    since the held phase carries none through them;
    charge injection, clock jitter of the drive and reference, and chopper
    residue;
    the DCO's own noise inside the loop bandwidth, which the loop removes, and
    the bias noise that moves the ring and the OTA together;
    and, for the jitter, any correlation between stages and the change of a
    stage's bias during a transition, since the stage is held at its switching
    point.
    """
    if not (math.isfinite(current_per_unit_error) and current_per_unit_error > 0):
        raise ValueError(f"bad demodulated current per unit error: {current_per_unit_error}")
    if temperature is None:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    reference_folder, ring_folder = run_decks(root, folder)

    ratios = check_resistors(reference_folder, temperature)
    reference = reference_noise(reference_folder)
    ring = ring_noise(ring_folder)

    baseband = reference["demodulated"] + reference["through_filter"] + reference["direct"]
    white_fm = baseband / current_per_unit_error ** 2
    flicker_fm = reference["flicker"] / current_per_unit_error ** 2
    result = {
        "jitter_cycle_ps_estimate": ring["jitter"] * 1e12,
        "allan_1ms_estimate": allan_deviation(white_fm, flicker_fm, ALLAN_TIMES[0]),
        "allan_1s_estimate": allan_deviation(white_fm, flicker_fm, ALLAN_TIMES[1]),
        "white_fm_per_hz_estimate": white_fm,
        "flicker_fm_estimate": flicker_fm,
        "current_demodulated_pa_rthz": math.sqrt(reference["demodulated"]) * 1e12,
        "current_ota_pa_rthz": math.sqrt(reference["through_filter"]) * 1e12,
        "current_direct_pa_rthz": math.sqrt(reference["direct"]) * 1e12,
        "stage_noise_uv_rms": ring["stage_rms"] * 1e6,
        "stage_slew_rise_v_per_us": ring["slew_rise"] * 1e-6,
        "stage_slew_fall_v_per_us": ring["slew_fall"] * 1e-6,
        "ring_mhz": ring["ring_hz"] * 1e-6,
        "drive_khz": reference["drive_hz"] * 1e-3,
        "rppd_noise_ratio": ratios["rppd"],
        "rhigh_noise_ratio": ratios["rhigh"],
    }
    return result


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    print(f"noise: core and ring stage at {os.environ.get('SIGNOFF_CORNER', 'this corner')}", flush=True)
    result = estimate(root, folder)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
