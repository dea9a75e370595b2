"""Tests of the power-down and controller current readings."""

import pytest

from ribclock import logic_current, powerdown


def write_log(folder, text):
    path = folder / "run.log"
    path.write_text(text)
    return str(path)


def test_powerdown_currents_of_a_known_log(tmp_path):
    log = write_log(tmp_path, "idd_analog_ua = 3.7643\nidd_logic_ua = 0.0956\nidd_ua = 3.8599\n")
    assert powerdown.currents(log) == pytest.approx((3.7643, 0.0956, 3.8599))


def test_powerdown_currents_must_add_up(tmp_path):
    log = write_log(tmp_path, "idd_analog_ua = 3.7643\nidd_logic_ua = 0.0956\nidd_ua = 7.7198\n")
    with pytest.raises(ValueError):
        powerdown.currents(log)


def test_powerdown_rail_current_of_the_wrong_sign_fails(tmp_path):
    log = write_log(tmp_path, "idd_analog_ua = 3.9555\nidd_logic_ua = -0.0956\nidd_ua = 3.8599\n")
    with pytest.raises(ValueError):
        powerdown.currents(log)


def test_powerdown_missing_or_garbled_figures_fail(tmp_path):
    with pytest.raises(ValueError):
        powerdown.currents(write_log(tmp_path, "idd_analog_ua = 3.7643\nidd_ua = 3.8599\n"))
    with pytest.raises(ValueError):
        powerdown.currents(write_log(tmp_path, "idd_analog_ua = 3.7643\nidd_logic_ua = nan\nidd_ua = 3.8599\n"))


def test_logic_current_of_a_known_log(tmp_path):
    log = write_log(tmp_path, "idd_logic_ua = 5.0027\nlocked = 1\n")
    assert logic_current.current(log) == pytest.approx(5.0027)


def test_logic_current_outside_lock_fails(tmp_path):
    log = write_log(tmp_path, "idd_logic_ua = 5.0027\nlocked = 0\n")
    with pytest.raises(ValueError):
        logic_current.current(log)


def test_logic_current_of_the_wrong_sign_or_missing_fails(tmp_path):
    with pytest.raises(ValueError):
        logic_current.current(write_log(tmp_path, "idd_logic_ua = -5.0027\nlocked = 1\n"))
    with pytest.raises(ValueError):
        logic_current.current(write_log(tmp_path, "locked = 1\n"))


def test_logic_current_deck_needs_its_parameters(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "ctrl_current.sp").write_text("title\n.param ring=16e6\n")
    with pytest.raises(ValueError):
        logic_current.run(str(tmp_path), str(tmp_path), 16e6, 8)
