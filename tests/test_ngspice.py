"""Tests of the deck assembly for command benches."""

import os

import pytest

from ribclock import ngspice


def test_inline_expands_root_in_included_files(tmp_path):
    (tmp_path / "inner.spice").write_text('.model m d_cosim(simulation="$ROOT/lib.so")\n')
    text = ngspice.inline(f"* deck\n.include $ROOT/inner.spice\nR1 a 0 1k\n", str(tmp_path))
    assert f'simulation="{tmp_path}/lib.so"' in text
    assert ".include" not in text
    assert "R1 a 0 1k" in text


def test_inline_keeps_outside_includes(tmp_path):
    text = ngspice.inline("* deck\n.include /opt/kit/models.lib\n", str(tmp_path))
    assert ".include /opt/kit/models.lib" in text


def test_inline_fails_on_a_missing_include(tmp_path):
    with pytest.raises(OSError):
        ngspice.inline("* deck\n.include $ROOT/missing.spice\n", str(tmp_path))


def test_assemble_replaces_the_temperature(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    deck = ngspice.assemble("title\nR1 a 0 1k\n", str(tmp_path), temperature=125)
    assert deck.splitlines()[0] == "title"
    assert ".temp 125" in deck and ".temp 27" not in deck
    assert f".include {netlist}" in deck


def test_assemble_needs_one_temperature_line(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", os.devnull)
    with pytest.raises(ValueError):
        ngspice.assemble("title\n", str(tmp_path), temperature=125)


def test_run_fails_on_errors_but_not_on_expected_measures(tmp_path, monkeypatch):
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\necho 'Error: measure  tedge  when(WHEN) : out of interval'\n"
                      "[ -n \"$EXTRA\" ] && echo \"$EXTRA\"\nexit 0\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    ngspice.run("title\n.end\n", str(tmp_path), "deck", may_fail=("tedge",))
    with pytest.raises(RuntimeError):
        ngspice.run("title\n.end\n", str(tmp_path), "deck")
    monkeypatch.setenv("EXTRA", "Error: measure  isupply  avg(TRIG) : no such vector")
    with pytest.raises(RuntimeError):
        ngspice.run("title\n.end\n", str(tmp_path), "deck", may_fail=("tedge",))
    monkeypatch.setenv("EXTRA", "doAnalyses: TRAN:  Timestep too small; time = 5.2e-05\nsimulation aborted")
    with pytest.raises(RuntimeError):
        ngspice.run("title\n.end\n", str(tmp_path), "deck", may_fail=("tedge",))
