"""Drift bench: core null at the run's temperature against 27 C.

Run by sign-off as a command bench at each end of the temperature range.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from ribclock import measure, ngspice, report

REFERENCE_TEMPERATURE = 27


def null_at(body, root, folder, temperature):
    """Core null in hertz, from the lock deck at one temperature."""
    run_folder = os.path.join(folder, f"temp_{temperature}")
    os.makedirs(run_folder, exist_ok=True)
    ngspice.run(ngspice.assemble(body, root, temperature), run_folder, "lock")
    return report.lock(run_folder)["null_mhz"] * 1e6


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    with open(os.path.join(root, "benches", "lock.sp")) as stream:
        body = stream.read()

    # Find the null at both temperatures, side by side, each in its own folder and ngspice process
    print(f"drift: core null at {temperature:g} C and at {REFERENCE_TEMPERATURE} C", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        hot_or_cold, reference = pool.map(lambda temp: null_at(body, root, folder, temp),
                                          (f"{temperature:g}", REFERENCE_TEMPERATURE))

    print(f"null_mhz = {hot_or_cold / 1e6:.6g}")
    print(f"reference_mhz = {reference / 1e6:.6g}")
    print(f"pct = {measure.error_pct(hot_or_cold, reference):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
