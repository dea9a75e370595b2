"""Tests of the decision bench report."""

import pytest

from ribclock import decision, measure

CASES = "tests/cases"


def test_one_wrong_decision_at_a_quarter_step():
    lines = dict(decision.decisions(f"{CASES}/decision_good"))
    assert lines["wrong_half"] == 0
    assert lines["wrong_quarter"] == 1
    assert lines["step_pct"] == pytest.approx(3.0)
    assert lines["strobe_half_high_1_mv"] == pytest.approx(10.5)
    assert lines["strobe_half_low_2_mv"] == pytest.approx(-10.5)


def test_a_wrong_decision_at_half_a_step_counts_there():
    lines = dict(decision.decisions(f"{CASES}/decision_wrong_half"))
    assert lines["wrong_half"] == 1
    assert lines["wrong_quarter"] == 0


def test_a_missing_decision_fails(tmp_path):
    text = open(f"{CASES}/decision_good/decision_data.txt").read()
    (tmp_path / "decision_data.txt").write_text(text.replace("decision = 0\n", "", 1))
    with pytest.raises(ValueError):
        decision.decisions(str(tmp_path))


def test_a_missing_offset_fails(tmp_path):
    text = open(f"{CASES}/decision_good/decision_data.txt").read()
    (tmp_path / "decision_data.txt").write_text(text.replace("offset = -0.015", "offset = -0.02"))
    with pytest.raises(ValueError):
        decision.decisions(str(tmp_path))


def test_a_garbled_decision_fails(tmp_path):
    text = open(f"{CASES}/decision_good/decision_data.txt").read()
    (tmp_path / "decision_data.txt").write_text(text.replace("decision = 1", "decision = 0.5", 1))
    with pytest.raises(ValueError):
        decision.decisions(str(tmp_path))


def test_figures_print_as_name_equals_value(capsys):
    decision.main(["decision", f"{CASES}/decision_good"])
    names = [measure.FIGURE.match(line).group(1) for line in capsys.readouterr().out.splitlines()]
    assert "wrong_half" in names and "wrong_quarter" in names
