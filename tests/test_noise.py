"""Noise estimate conversions."""

import math
import os
import re

import pytest

from ribclock import noise

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def flat(level):
    return lambda frequency: level


def test_square_wave_fold_keeps_white_noise():
    print("white noise through a square wave keeps its level")
    folded = noise.square_wave_fold(flat(2e-26), 5e5, harmonics=10001)
    assert folded == pytest.approx(2e-26, rel=1e-3)


def test_square_wave_fold_weights_fundamental():
    print("a tone at the fundamental folds 8/pi^2 of its density")
    def tone(frequency):
        return 1.0 if abs(frequency - 5e5) < 1 else 0.0
    assert noise.square_wave_fold(tone, 5e5) == pytest.approx(8 / math.pi ** 2, rel=1e-9)


def test_allan_white_fm_closed_form():
    print("white FM: sigma_y = sqrt(h0 / (2 tau))")
    assert noise.allan_deviation(2e-14, 0.0, 1e-3) == pytest.approx(math.sqrt(1e-11), rel=1e-12)
    assert noise.allan_deviation(2e-14, 0.0, 1.0) == pytest.approx(1e-7, rel=1e-12)


def test_allan_flicker_floor():
    print("flicker FM: sigma_y = sqrt(2 ln 2 h-1) whatever tau")
    floor = noise.allan_deviation(0.0, 1e-20, 1.0)
    assert floor == pytest.approx(math.sqrt(2 * math.log(2) * 1e-20), rel=1e-12)
    assert noise.allan_deviation(0.0, 1e-20, 100.0) == pytest.approx(floor)


def test_cycle_jitter_from_density_and_slew():
    print("jitter from a flat 10 nV/rtHz over 10 to 100 MHz and 40 V/us slews")
    frequencies = [1e6, 1e7, 1e8, 1e9]
    rms = noise.band_rms(frequencies, [1e-8] * 4, 1e7, 1e8)
    assert rms == pytest.approx(1e-8 * math.sqrt(9e7), rel=1e-9)
    jitter = noise.cycle_jitter(rms, 4e7, 4e7, stages=3)
    assert jitter == pytest.approx(rms / 4e7 * math.sqrt(6), rel=1e-9)


def test_cycle_jitter_slews_in_either_order():
    print("unequal slews give the same jitter in both orders")
    assert noise.cycle_jitter(1e-4, 2e7, 5e7) == pytest.approx(noise.cycle_jitter(1e-4, 5e7, 2e7))
    assert noise.cycle_jitter(1e-4, 2e7, 5e7) > noise.cycle_jitter(1e-4, 5e7, 5e7)


def test_switched_conductance_at_the_null():
    print("switched filter at the null: about 0.75 / R between the summing nodes")
    resistance, capacitance = 82e3, 5e-12
    drive = 1 / (4.875 * resistance * capacitance)
    expected = 4 * drive * capacitance * (1 - math.exp(-4.875 / 2))
    assert noise.switched_conductance(resistance, capacitance, drive) == pytest.approx(expected)
    assert noise.switched_conductance(resistance, capacitance, drive) * resistance == pytest.approx(0.749, abs=0.002)


def test_flicker_fit_recovers_both_terms():
    print("fit of 1e-27 + 1e-25 / f")
    frequencies = [10 ** (exponent / 4) for exponent in range(0, 17)]
    densities = [1e-27 + 1e-25 / f for f in frequencies]
    white, flicker = noise.flicker_fit(frequencies, densities)
    assert white == pytest.approx(1e-27, rel=1e-6)
    assert flicker == pytest.approx(1e-25, rel=1e-6)


def test_interpolate_on_log_scales():
    print("a 1/f^2 density interpolates exactly between decades")
    assert noise.interpolate([1e6, 1e7], [1e-12, 1e-14], 10 ** 6.5) == pytest.approx(1e-13)
    with pytest.raises(ValueError):
        noise.interpolate([1e6, 1e7], [1e-12, 1e-14], 2e7)


def test_read_table_names_with_spaces():
    print("reading a wrdata table with OSDI source names")
    table = noise.read_table(os.path.join(CASES, "noise_good", "noise_high.txt"))
    assert table["frequency"] == [1e5, 1e6]
    assert table["onoise_n.xr1.nr1_body thermal noise"] == [1e-9, 2e-9]
    assert table["onoise_spectrum"] == [3e-9, 4e-9]


@pytest.mark.parametrize("name", ["noise_missing", "noise_nan", "noise_negative", "noise_short_row"])
def test_bad_tables_fail(name):
    print(f"garbled noise data fails: {name}")
    with pytest.raises((ValueError, FileNotFoundError)):
        noise.read_table(os.path.join(CASES, name, "noise_high.txt"))


@pytest.mark.parametrize("values", [[1e-26, float("nan")], [1e-26, -1e-26], []])
def test_bad_densities_fail(values):
    print(f"bad density fails: {values}")
    with pytest.raises(ValueError):
        noise.square_wave_fold(lambda f: values[-1] if values else float("nan"), 5e5)
    with pytest.raises(ValueError):
        noise.check_density(values, "test")


def test_bad_slew_and_current_fail():
    print("a zero slew or current fails")
    with pytest.raises(ValueError):
        noise.cycle_jitter(1e-4, 0.0, 4e7)
    with pytest.raises(ValueError):
        noise.estimate(ROOT, "unused", 0.0, temperature=27)


def test_resistor_check_catches_silent_resistors(tmp_path):
    print("a resistor that makes no noise in .noise fails the check")
    kelvin = 300.15
    density = math.sqrt(4 * noise.BOLTZMANN * kelvin * 15e3)
    good = f"r_rppd = 15e3\nr_rhigh = 6e3\ndensity_rppd = {density}\ndensity_rhigh = {density * math.sqrt(6 / 15)}\n"
    (tmp_path / "noise_resistors.txt").write_text(good)
    ratios = noise.check_resistors(str(tmp_path), 27.0)
    assert ratios["rppd"] == pytest.approx(1.0, rel=1e-4)
    (tmp_path / "noise_resistors.txt").write_text(good.replace(f"density_rppd = {density}", "density_rppd = 0"))
    with pytest.raises(ValueError):
        noise.check_resistors(str(tmp_path), 27.0)


def test_ring_stage_copy_matches_the_cell():
    print("the stage in the ring noise deck matches rcf_dco")
    def devices(path, start=None, end=None):
        with open(path) as stream:
            text = stream.read()
        if start:
            text = text[text.index(start):text.index(end)]
        found = {}
        for line in text.splitlines():
            if re.match(r"^X[A-Z0-9]+\s", line):
                found[line.split()[0]] = line.split(";")[0].split()
        return found
    cell = devices(os.path.join(ROOT, "cells", "rcf_dco.spice"))
    copy = devices(os.path.join(ROOT, "benches", "noise_ring.sp"),
                   ".subckt noise_ring_stage", ".ends noise_ring_stage")
    assert len(copy) > 20
    for name, tokens in copy.items():
        assert cell[name] == tokens, name
