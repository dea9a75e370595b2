"""Tests of the stability bench's loop breaks and margins."""

import cmath
import math
import os

import pytest

from ribclock import stability

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "ota_netlists")


def read_case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def device_lines(text, name):
    return [line for line in text.splitlines() if line.split() and line.split()[0] == name]


def two_pole(frequency, gain=1e4, first=1e3, second=1e7):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def sweep(function, low=10.0, high=1e10, per_decade=40):
    count = int(round(math.log10(high / low) * per_decade))
    return [(f, function(f)) for f in (low * 10 ** (k / per_decade) for k in range(count + 1))]


def test_drawn_core_breaks_every_finger():
    print("stability: drawn core breaks every finger")
    text = stability.break_loops(read_case("drawn.spice"))
    assert device_lines(text, "X1")[0].split()[2] == "xota_g1__drive"
    assert device_lines(text, "X2")[0].split()[2] == "xota_g1__drive"
    assert device_lines(text, "X3")[0].split()[2] == "xota_g2__drive"
    assert device_lines(text, "X1__replica")[0].split()[1:5] == [
        "xota_fa__copy", "xota_g1", "xota_ts__copy", "xota_ts__copy"]
    assert "Ecopyxota_fa xota_fa__copy 0 xota_fa 0 1" in text.splitlines()


def test_drawn_core_keeps_the_chopper_and_the_cmfb_diode():
    print("stability: drawn core keeps the chopper and the cmfb diode")
    text = stability.break_loops(read_case("drawn.spice"))
    assert device_lines(text, "X5")[0].split()[1:4] == ["sp", "xota_chop_b", "xota_g1"]
    assert device_lines(text, "X8")[0].split()[1:3] == ["xota_dm", "xota_dm"]
    assert device_lines(text, "X6")[0].split()[2] == "xota_dm__drive"
    assert device_lines(text, "X7")[0].split()[2] == "xota_dm__drive"
    assert not device_lines(text, "X8__replica")


def test_drawn_core_gets_buffers_probes_and_dc_paths():
    print("stability: drawn core gets buffers probes and dc paths")
    lines = stability.break_loops(read_case("drawn.spice")).splitlines()
    assert "Ebrkxota_g1 xota_g1__drive brk_dp xota_g1 0 1" in lines
    assert "Ebrkxota_g2 xota_g2__drive brk_dn xota_g2 0 1" in lines
    assert "Ebrkxota_dm xota_dm__drive brk_cm xota_dm 0 1" in lines
    assert "Ebrk_rp brk_rp 0 xota_g1 0 1" in lines
    assert "Ebrk_fn brk_fn 0 xota_g2__drive 0 1" in lines
    assert "Gbrk_dcn 0 sn outp outn 5n" in lines and "Gbrk_dcp 0 sp outn outp 5n" in lines
    assert lines.index("Gbrk_dcn 0 sn outp outn 5n") < lines.index(".ends")


def test_schematic_core_breaks_inside_the_ota():
    print("stability: schematic core breaks inside the ota")
    text = stability.break_loops(read_case("schematic.spice"))
    lines = text.splitlines()
    ota = lines[next(i for i, line in enumerate(lines) if line.startswith(".subckt rcf_ota")):]
    assert device_lines(text, "XIP1")[0].split()[2] == "g1__drive"
    assert "as=5.22p" in device_lines(text, "XIP1")[0]
    assert device_lines(text, "XIP2__replica")[0].split()[2] == "g2"
    assert device_lines(text, "XTM2")[0].split()[2] == "dm__drive"
    assert device_lines(text, "XED1")[0].split()[2] == "dm"
    assert "Ebrkg1 g1__drive brk_dp g1 0 1" in ota
    assert "Gbrk_dcp 0 sp outn outp 5n" not in ota


def test_a_core_without_the_pair_fails():
    print("stability: a core without the pair fails")
    text = read_case("drawn.spice").replace("xota_g1", "xota_gx")
    with pytest.raises(ValueError, match="input pair"):
        stability.break_loops(text)


def test_unequal_pair_sides_fail():
    print("stability: unequal pair sides fail")
    text = read_case("drawn.spice").replace("X4 xota_ts xota_g2", "X4 xota_ts xota_g3")
    with pytest.raises(ValueError, match="1 on g1|2 on g1"):
        stability.break_loops(text)


def test_a_netlist_without_the_core_fails():
    print("stability: a netlist without the core fails")
    with pytest.raises(ValueError, match="rcf_core"):
        stability.break_loops(".subckt rcf_comp a b\n.ends\n")


def test_two_pole_margin_matches_the_closed_form():
    print("stability: two pole margin matches the closed form")
    rows = sweep(two_pole)
    margin, crossover = stability.phase_margin(rows)

    # closed form: |T| = 1 solved by bisection on the analytic magnitude
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle)) > 1 else (low, middle)
    expected = 180 + math.degrees(cmath.phase(two_pole(low)))
    assert crossover == pytest.approx(low, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.2)
    assert 40 < margin < 60


def test_margin_falls_when_the_second_pole_halves():
    print("stability: margin falls when the second pole halves")
    wide = stability.phase_margin(sweep(two_pole))[0]
    narrow = stability.phase_margin(sweep(lambda f: two_pole(f, second=5e6)))[0]
    assert narrow < wide - 8


def test_margin_reads_the_last_downward_crossing():
    print("stability: margin reads the last downward crossing")
    def resonant(f):
        peak = 1 / (1 - (f / 3e7) ** 2 + 1j * 0.02 * f / 3e7)
        return two_pole(f) * peak
    rows = sweep(resonant)
    crossings = [i for i in range(len(rows) - 1) if abs(rows[i][1]) >= 1 > abs(rows[i + 1][1])]
    assert len(crossings) >= 2
    crossover = stability.phase_margin(rows)[1]
    assert crossover > 3e7


def polar(magnitude_db, phase_deg):
    return 10 ** (magnitude_db / 20) * cmath.exp(1j * math.radians(phase_deg))


def test_margin_after_a_phase_that_rises_through_180():
    print("stability: margin after a phase that rises through 180")
    # phase rising from 0 to +240 degrees while the magnitude falls through one at 1 MHz
    rows = [(10 ** (k / 10), polar(60 - k, 240 * k / 60)) for k in range(81)]
    margin, crossover = stability.phase_margin(rows)
    assert crossover == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(60, abs=0.5)


def test_crossing_beyond_minus_180_reads_negative():
    print("stability: crossing beyond minus 180 reads negative")
    rows = [(10 ** (k / 10), polar(60 - k, -200 * k / 60)) for k in range(81)]
    margin, _ = stability.phase_margin(rows)
    assert margin == pytest.approx(-20, abs=0.5)


def test_positive_feedback_fails():
    print("stability: positive feedback fails")
    with pytest.raises(ValueError, match="not negative feedback"):
        stability.phase_margin(sweep(lambda f: -two_pole(f)))


def test_a_loop_that_never_crosses_fails():
    print("stability: a loop that never crosses fails")
    with pytest.raises(ValueError, match="never falls"):
        stability.phase_margin(sweep(lambda f: 1e4 / (1 + 1j * f / 1e3), high=1e5))


def test_a_loop_below_one_fails():
    print("stability: a loop below one fails")
    with pytest.raises(ValueError, match="not above one"):
        stability.phase_margin(sweep(lambda f: 0.5 / (1 + 1j * f)))


def write_rows(path, rows, header="frequency tre tim"):
    with open(path, "w") as stream:
        stream.write(header + "\n")
        for frequency, value in rows:
            stream.write(f"{frequency:.9e} {value.real:.9e} {value.imag:.9e}\n")


def test_return_ratio_round_trip(tmp_path):
    print("stability: return ratio round trip")
    rows = sweep(two_pole, high=1e8, per_decade=10)
    path = tmp_path / "dm.txt"
    write_rows(path, rows)
    read = stability.read_return_ratio(path)
    assert len(read) == len(rows)
    assert read[-1][1] == pytest.approx(rows[-1][1], rel=1e-6)


@pytest.mark.parametrize("text, message", [
    ("frequency tre tim\n1e3 5 0\n1e4 nan 0\n", "not finite"),
    ("frequency tre tim\n1e3 5 0\n1e4 2\n", "garbled"),
    ("frequency v(a)\n1e3 5\n", "columns"),
    ("frequency tre tim\n", "fewer than two"),
])
def test_garbled_return_ratio_fails(tmp_path, text, message):
    print("stability: garbled return ratio fails")
    path = tmp_path / "dm.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        stability.read_return_ratio(path)


def test_missing_return_ratio_fails(tmp_path):
    print("stability: missing return ratio fails")
    with pytest.raises(OSError):
        stability.read_return_ratio(tmp_path / "missing.txt")


def point(outp=0.6, outn=0.6, vocm=0.6, sp=0.2, sn=0.2, vicm=0.2):
    values = dict(outp=outp, outn=outn, vocm=vocm, sp=sp, sn=sn, vicm=vicm)
    return [(f"state_h1c0_{name}", value) for name, value in values.items()]


def test_settled_operating_point_passes():
    print("stability: settled operating point passes")
    assert stability.check_operating_point(point(outp=0.603, outn=0.598), "h1c0")["outp"] == 0.603


@pytest.mark.parametrize("values, message", [
    (dict(outp=0.65, outn=0.65), "off vocm"),
    (dict(outp=0.62, outn=0.59), "differ"),
    (dict(sn=0.24), "off vicm"),
])
def test_unsettled_operating_point_fails(values, message):
    print("stability: unsettled operating point fails")
    with pytest.raises(ValueError, match=message):
        stability.check_operating_point(point(**values), "h1c0")


def test_missing_operating_point_fails():
    print("stability: missing operating point fails")
    with pytest.raises(ValueError, match="missing"):
        stability.check_operating_point(point()[:-1], "h1c0")


def test_worst_state_in_either_order():
    print("stability: worst state in either order")
    margins = [("h1c0", 62.0, 2e7), ("h1c1", 58.5, 2.1e7)]
    assert stability.worst(margins)[0] == "h1c1"
    assert stability.worst(list(reversed(margins)))[0] == "h1c1"
    with pytest.raises(ValueError):
        stability.worst([])
