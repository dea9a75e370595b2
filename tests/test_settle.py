"""Tests of the settle bench's choice of codes and its worst case."""

import pytest

from ribclock import settle

CASES = "tests/cases"


def test_bracketing_codes_of_a_scan():
    (above, below), rings, model = settle.bracketing_codes(f"{CASES}/scan_good/scan_data.txt")
    assert (above, below) == (7, 8)
    assert rings[7] > model > rings[8]
    assert settle.nearest_code(f"{CASES}/scan_good/scan_data.txt")[0] == 7


def test_bracketing_codes_need_every_code(tmp_path):
    lines = open(f"{CASES}/scan_good/scan_data.txt").read().splitlines()
    (tmp_path / "scan_data.txt").write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(ValueError):
        settle.bracketing_codes(str(tmp_path / "scan_data.txt"))


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_two_runs_in_both_orders(order):
    runs = [{"wake_us": 12.0, "freq_error_pct": -0.4}, {"wake_us": 21.5, "freq_error_pct": 0.1}]
    if order:
        runs.reverse()
    assert settle.worst_of(runs) == (21.5, -0.4)


def test_worst_of_keeps_the_sign_of_the_larger_error():
    runs = [{"wake_us": 1.0, "freq_error_pct": 0.3}, {"wake_us": 1.0, "freq_error_pct": -0.2}]
    assert settle.worst_of(runs)[1] == pytest.approx(0.3)


def deck_environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def test_settle_deck_forces_the_code_at_the_default_tolerance(tmp_path, monkeypatch):
    deck_environment(tmp_path, monkeypatch)
    deck = settle.settle_deck(".", 11)
    assert ".param forced_code=11\n" in deck
    assert ".param forced_code=8" not in deck
    assert ".option method=trap\n" in deck
