import math

import pytest

from ribclock import trimmed

FIXED = 4.0e-12
BITS = [75e-15 * 2 ** bit for bit in range(5)]


def test_fine_code_moves_toward_the_target_from_either_side():
    step = 7.7e-5
    assert trimmed.fine_code(0, 16e6 * (1 - 10 * step), step) == 10
    assert trimmed.fine_code(0, 16e6 * (1 + 10 * step), step) == -10
    assert trimmed.fine_code(5, 16e6 * (1 - 0.4 * step), step) == 5


def test_fine_code_saturates_at_the_ends_of_the_word():
    assert trimmed.fine_code(0, 15e6, 7.7e-5) == 255
    assert trimmed.fine_code(0, 17e6, 7.7e-5) == -256


def test_nearest_coarse_takes_more_capacitance_for_a_fast_null():
    nominal = trimmed.coarse_capacitance(FIXED, BITS, trimmed.NOMINAL_COARSE)
    fast = trimmed.nearest_coarse(16e6 * 1.1, FIXED, BITS)
    slow = trimmed.nearest_coarse(16e6 / 1.1, FIXED, BITS)
    assert fast > trimmed.NOMINAL_COARSE > slow
    for code, null in ((fast, 16e6 * 1.1), (slow, 16e6 / 1.1)):
        predicted = null * nominal / trimmed.coarse_capacitance(FIXED, BITS, code)
        assert abs(predicted / 16e6 - 1) < 0.01


def test_spice_numbers_with_and_without_a_suffix():
    assert trimmed.spice_number("7.02e-6") == pytest.approx(7.02e-6)
    assert trimmed.spice_number("7.02u") == pytest.approx(7.02e-6)
    with pytest.raises(ValueError):
        trimmed.spice_number("seven")


def clock_edges(start, segments, cycles=32):
    """Drive edges of a ring that approaches each segment's frequency with a 1.5 us time constant."""
    edges, now, frequency = [start], start, segments[0][1] * 1.02
    for length, final in segments:
        end = now + length
        while edges[-1] < end:
            frequency = final + (frequency - final) * math.exp(-(cycles / frequency) / 1.5e-6)
            edges.append(edges[-1] + cycles / frequency)
        now = edges[-1]
    return edges


def write_run(folder, edges, data):
    with open(folder / "edges.txt", "w") as stream:
        stream.write("# rising drive edges\n" + "".join(f"tedge = {edge:.12e}\n" for edge in edges))
    with open(folder / "trimmed_data.txt", "w") as stream:
        stream.write("# trimmed run\n" + "".join(f"{name} = {value!r}\n" for name, value in data.items()))


def test_trimmed_result_reads_both_readings(tmp_path):
    step = 7.7e-5
    first, second = 16e6 * (1 + 5.2 * step), 16e6 * (1 + 0.2 * step)
    edges = clock_edges(2e-6, [(30e-6, first), (30e-6, second)])
    tcorrect = max(edge for edge in edges if edge < 32e-6)
    data = {"enable": 1e-6, "trelease": 2e-6, "tcorrect": tcorrect, "stop": edges[-1],
            "first_fine": 3.0, "fine": -2.0, "first_hz": first, "second_hz": second}
    write_run(tmp_path, edges, data)
    result = trimmed.trimmed_result(str(tmp_path), step)
    assert result["fine"] == -2 and result["first_fine"] == 3
    assert result["first_ppm"] == pytest.approx(5.2 * 77, abs=3)
    assert result["error_ppm"] == pytest.approx(0.2 * 77, abs=3)


def test_trimmed_result_fails_where_the_deck_chose_another_code(tmp_path):
    step = 7.7e-5
    first, second = 16e6 * (1 + 5.2 * step), 16e6
    edges = clock_edges(2e-6, [(30e-6, first), (30e-6, second)])
    tcorrect = max(edge for edge in edges if edge < 32e-6)
    data = {"enable": 1e-6, "trelease": 2e-6, "tcorrect": tcorrect, "stop": edges[-1],
            "first_fine": 3.0, "fine": 2.0, "first_hz": first, "second_hz": second}
    write_run(tmp_path, edges, data)
    with pytest.raises(ValueError, match="fine code"):
        trimmed.trimmed_result(str(tmp_path), step)


def test_trimmed_result_fails_on_a_run_that_never_corrected(tmp_path):
    edges = clock_edges(2e-6, [(30e-6, 16e6)])
    data = {"enable": 1e-6, "trelease": 2e-6, "tcorrect": -1.0, "stop": edges[-1],
            "first_fine": 0.0, "fine": 0.0, "first_hz": -1.0, "second_hz": -1.0}
    write_run(tmp_path, edges, data)
    with pytest.raises(ValueError):
        trimmed.trimmed_result(str(tmp_path), 7.7e-5)


def test_trimmed_result_fails_on_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        trimmed.trimmed_result(str(tmp_path), 7.7e-5)
