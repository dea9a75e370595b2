"""Model against transistors: settling from a forced code at one corner"""

import os
import sys

from ribclock import measure, model, model_bench, report, settle


def worse_code(parameters):
    """The bracketing code whose zero-tune frequency lies farther from the lock, with both predictions.

    The codes are those that bracket the model null at zero tune, chosen by the
    same rule as the settle bench. The farther one starts the loop with the
    larger error, so the loop and not the ring's start sets its settling time.
    """
    codes = measure.bracketing_codes(list(range(model.CODES)), parameters.code_rings,
                                     parameters.model_ring)
    predicted = {code: model.forced_settling(parameters, code) for code in codes}
    code = max(codes, key=lambda candidate: abs(parameters.code_rings[candidate] / parameters.lock_ring - 1.0))
    return code, predicted


def model_crossing(parameters, code):
    """The model's interpolated 1 % crossing from enable, with the code forced."""
    ring = model.Ring(parameters, code=code)
    model.release(parameters, ring)
    ring.align()
    final = model.fine_loop(parameters, ring)
    return measure.crossing_time(ring.edges, final, model.SETTLE_TOLERANCE, 0.0)


def transistor_crossing(folder):
    """The transistor run's interpolated 1 % crossing from enable, against its settled frequency."""
    data = measure.read_figures(os.path.join(folder, "wakeup_data.txt"), {"enable", "stop"})
    enable, stop = measure.figure(data, "enable"), measure.figure(data, "stop")
    edges = [value for _, value in measure.read_figures(os.path.join(folder, "edges.txt"), {"tedge"})]
    final, _ = report.wake(edges, 1.0, enable, stop)
    window = [time for time in edges if enable < time <= stop]
    return measure.crossing_time(window, final, report.SETTLE_TOLERANCE, enable)


def difference_pct(model_time, transistor_time):
    """Model settling time against the transistors', in percent of the latter."""
    if not transistor_time > 0 or not model_time > 0:
        raise ValueError(f"settling times must be positive: model {model_time}, transistors {transistor_time}")
    return 100.0 * (model_time / transistor_time - 1.0)


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]

    # Characterise the blocks and predict
    model_folder = os.path.join(folder, "model")
    os.makedirs(model_folder, exist_ok=True)
    parameters = model_bench.characterise(root, model_folder, corner)
    code, predicted = worse_code(parameters)
    for candidate, time in sorted(predicted.items()):
        print(f"agreement: the model settles from code {candidate} in {time * 1e6:.2f} us", flush=True)

    # Settle the whole circuit from the farther code
    print(f"agreement: simulating the whole circuit from code {code}", flush=True)
    run = settle.settle_run(root, folder, code)
    model_us = model_crossing(parameters, code) * 1e6
    transistor_us = transistor_crossing(os.path.join(folder, f"code_{code}")) * 1e6

    print(f"code = {code}")
    for candidate, time in sorted(predicted.items()):
        print(f"model_code_{candidate}_us = {time * 1e6:.6g}")
    print(f"model_period_us = {predicted[code] * 1e6:.6g}")
    print(f"transistor_period_us = {run['wake_us']:.6g}")
    print(f"model_us = {model_us:.6g}")
    print(f"transistor_us = {transistor_us:.6g}")
    print(f"locked_mhz = {run['locked_mhz']:.6g}")
    print(f"freq_error_pct = {run['freq_error_pct']:.6g}")
    print(f"settle_diff_pct = {difference_pct(model_us, transistor_us):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
