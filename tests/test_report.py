"""Tests of the bench reports on data with known answers."""

import shutil

import pytest

from ribclock import measure, report

CASES = "tests/cases"


def test_lock_finds_a_null_one_percent_high():
    result = report.lock(f"{CASES}/lock_good")
    assert result["error_pct"] == pytest.approx(1.0, abs=0.01)
    assert result["drift_fast_v_per_ms"] > 0 > result["drift_slow_v_per_ms"]


def test_lock_fails_without_a_sign_change():
    with pytest.raises(ValueError):
        report.lock(f"{CASES}/lock_same_sign")


def test_lock_fails_on_an_unmeasured_sample(tmp_path):
    text = open(f"{CASES}/lock_good/lock_data.txt").read().replace("sample = 1", "sample = -1e9\n#", 1)
    (tmp_path / "lock_data.txt").write_text(text)
    with pytest.raises(ValueError):
        report.lock(str(tmp_path))


def test_wakeup_settles_ten_microseconds_after_enable():
    lines = dict(report.wakeup(f"{CASES}/wakeup_good"))
    assert lines["freq_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert lines["wake_us"] == pytest.approx(10.0, abs=2.1)
    assert lines["code"] == 8 and lines["first_code"] == 9
    assert lines["ready_us"] == pytest.approx(12.0, abs=1e-6)
    assert lines["ready_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_ready_while_the_ring_runs_fast_shows_its_error():
    lines = dict(report.wakeup(f"{CASES}/wakeup_early_ready"))
    assert lines["ready_us"] == pytest.approx(4.0, abs=1e-6)
    assert lines["ready_error_pct"] == pytest.approx(20.0, abs=0.5)


def test_wakeup_needs_the_time_of_ready(tmp_path):
    shutil.copy(f"{CASES}/wakeup_good/edges.txt", tmp_path)
    text = open(f"{CASES}/wakeup_good/wakeup_data.txt").read()
    (tmp_path / "wakeup_data.txt").write_text(text[:text.index("ready")])
    with pytest.raises(ValueError):
        report.wakeup(str(tmp_path))


def test_ready_outside_the_wake_up_fails(tmp_path):
    shutil.copy(f"{CASES}/wakeup_good/edges.txt", tmp_path)
    text = open(f"{CASES}/wakeup_good/wakeup_data.txt").read()
    (tmp_path / "wakeup_data.txt").write_text(text[:text.index("ready")] + "ready = 2e-04\n")
    with pytest.raises(ValueError):
        report.wakeup(str(tmp_path))


def test_wakeup_needs_its_windows(tmp_path):
    shutil.copy(f"{CASES}/wakeup_good/edges.txt", tmp_path)
    text = open(f"{CASES}/wakeup_good/wakeup_data.txt").read().replace("stop = 1.159e-04\n", "")
    (tmp_path / "wakeup_data.txt").write_text(text)
    with pytest.raises(ValueError):
        report.wakeup(str(tmp_path))


def test_figures_print_as_name_equals_value(capsys):
    report.main(["report", "lock", f"{CASES}/lock_good"])
    lines = capsys.readouterr().out.splitlines()
    names = [measure.FIGURE.match(line).group(1) for line in lines]
    assert "error_pct" in names and "model_mhz" in names


def test_wakeup_fails_before_the_loop_has_settled():
    with pytest.raises(ValueError, match="not settled|not exponential"):
        report.wakeup(f"{CASES}/wakeup_creeping")
