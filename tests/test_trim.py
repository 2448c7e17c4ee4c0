"""Tests of the gain trim arithmetic"""

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases", "trim")
sys.path.insert(0, os.path.join(ROOT, "trim"))
import gain_word  # noqa: E402
from gain_word import TrimError  # noqa: E402

STEP = 0.001875


def case(name):
    return os.path.join(CASES, name)


def ideal_table():
    return [1 + (code - 32) * STEP for code in range(64)]


def words_for(reading_mv, count=8):
    return [round(reading_mv / 75.0 * 32768)] * count


def test_table_is_read_in_code_order():
    table = gain_word.read_table(case("table.params"))
    assert len(table) == 64
    assert table[0] == pytest.approx(0.94)
    assert table[32] == pytest.approx(1.0)
    assert table[63] == pytest.approx(1.058125)


def test_code_files_are_read_whole():
    words = gain_word.read_words(case("zero.txt"))
    assert words == [49, 54, 52, 53, 50, 55, 51, 52]


def test_shunt_high_needs_less_capacitance():
    # 3.5% high wants 1/1.035 = 0.96618 of the capacitance, code 14 gives 0.96625
    table = gain_word.read_table(case("table.params"))
    zero = gain_word.read_words(case("zero.txt"))
    plus = gain_word.read_words(case("plus_3p5pct_high.txt"))
    assert gain_word.measured_gain(zero, plus, 40.0) == pytest.approx(1.035, abs=2e-4)
    assert gain_word.gain_word(zero, plus, 40.0, table) == 14


def test_shunt_low_needs_more_capacitance():
    # 2% low wants 1.02041, code 43 gives 1.02063 and code 42 only 1.01875
    table = gain_word.read_table(case("table.params"))
    zero = gain_word.read_words(case("zero.txt"))
    plus = gain_word.read_words(case("plus_2pct_low.txt"))
    assert gain_word.gain_word(zero, plus, 40.0, table) == 43


def test_offset_drops_out_of_the_gain():
    table = ideal_table()
    exact = gain_word.gain_word(words_for(0.0), words_for(41.4), 40.0, table)
    shifted = gain_word.gain_word(words_for(0.4), words_for(41.8), 40.0, table)
    assert exact == shifted == 14


def test_nominal_shunt_keeps_code_32():
    assert gain_word.gain_word(words_for(0.0), words_for(40.0), 40.0, ideal_table()) == 32


def test_applied_input_scales_the_gain():
    # The same readings taken as 20 mV steps are a gain of 2, far beyond the table.
    zero, plus = words_for(0.0), words_for(40.0)
    assert gain_word.measured_gain(zero, plus, 20.0) == pytest.approx(2.0, rel=1e-4)
    with pytest.raises(TrimError, match="outside what the trim can correct"):
        gain_word.gain_word(zero, plus, 20.0, ideal_table())


def test_best_code_follows_the_table_values():
    # Swap two neighbouring entries, and the pick moves with the value, in either order.
    zero, plus = words_for(0.0), words_for(41.4)
    table = ideal_table()
    assert gain_word.gain_word(zero, plus, 40.0, table) == 14
    table[14], table[15] = table[15], table[14]
    assert gain_word.gain_word(zero, plus, 40.0, table) == 15
    table[14], table[15] = table[15], table[14]
    table[14], table[13] = table[13], table[14]
    assert gain_word.gain_word(zero, plus, 40.0, table) == 13


def test_nearest_of_two_unequal_candidates_wins():
    # Gain 1.01: code 20 lands 0.3% low, code 21 0.2% high, then the other way round.
    zero, plus = words_for(0.0), words_for(40.4)
    table = [1.2] * 64
    table[32] = 1.0
    table[20], table[21] = 0.997 / 1.01, 1.002 / 1.01
    table[0], table[63] = 0.9, 1.1
    assert gain_word.gain_word(zero, plus, 40.0, table) == 21
    table[20], table[21] = 0.998 / 1.01, 1.003 / 1.01
    assert gain_word.gain_word(zero, plus, 40.0, table) == 20


def test_table_is_taken_relative_to_code_32():
    table = [2 * value for value in ideal_table()]
    assert gain_word.gain_word(words_for(0.0), words_for(41.4), 40.0, table) == 14


def test_gain_beyond_the_table_fails():
    table = gain_word.read_table(case("table.params"))
    zero = gain_word.read_words(case("zero.txt"))
    plus = gain_word.read_words(case("plus_8pct_high.txt"))
    with pytest.raises(TrimError, match="outside what the trim can correct"):
        gain_word.gain_word(zero, plus, 40.0, table)
    with pytest.raises(TrimError, match="outside what the trim can correct"):
        gain_word.gain_word(words_for(0.0), words_for(36.4), 40.0, table)


def test_edge_of_the_table_is_still_a_word():
    # 5% low wants 1.05263, just below code 63 (1.05813), and 5.6% high sits at code 0.
    table = ideal_table()
    assert gain_word.gain_word(words_for(0.0), words_for(38.0), 40.0, table) == 60
    assert gain_word.gain_word(words_for(0.0), words_for(40 * 1.064), 40.0, table) == 0


def test_reversed_shunt_is_refused():
    zero = gain_word.read_words(case("zero.txt"))
    plus = gain_word.read_words(case("plus_3p5pct_high.txt"))
    with pytest.raises(TrimError, match="reversed"):
        gain_word.gain_word(plus, zero, 40.0, ideal_table())
    with pytest.raises(TrimError, match="reversed"):
        gain_word.gain_word(words_for(0.0), words_for(-41.4), 40.0, ideal_table())
    with pytest.raises(TrimError, match="reversed"):
        gain_word.gain_word(words_for(1.0), words_for(1.0), 40.0, ideal_table())


def test_bad_readings_are_refused():
    table = ideal_table()
    with pytest.raises(TrimError, match="no words"):
        gain_word.gain_word([], words_for(40.0), 40.0, table)
    with pytest.raises(TrimError, match="no words"):
        gain_word.gain_word(words_for(0.0), [], 40.0, table)
    with pytest.raises(TrimError, match="not an integer"):
        gain_word.gain_word(words_for(0.0), [17476, "17476"], 40.0, table)
    with pytest.raises(TrimError, match="saturated"):
        gain_word.gain_word(words_for(0.0), [17476, 32767], 40.0, table)
    with pytest.raises(TrimError, match="positive number"):
        gain_word.gain_word(words_for(0.0), words_for(40.0), 0.0, table)


def test_bad_tables_are_refused():
    with pytest.raises(TrimError, match="64 entries"):
        gain_word.gain_word(words_for(0.0), words_for(40.0), 40.0, ideal_table()[:63])
    table = ideal_table()
    table[7] = -0.5
    with pytest.raises(TrimError, match="cs_trim_07"):
        gain_word.gain_word(words_for(0.0), words_for(40.0), 40.0, table)


@pytest.mark.parametrize("name, message", [
    ("truncated.txt", "truncated"),
    ("short_count.txt", "promises 8 words, file holds 7"),
    ("garbled_word.txt", "not a signed decimal word"),
    ("after_end.txt", "after the end line"),
    ("out_of_range.txt", "16-bit range"),
    ("no_words.txt", "holds no words"),
])
def test_damaged_code_files_fail(name, message):
    with pytest.raises(TrimError, match=message):
        gain_word.read_words(case(name))


def test_empty_and_missing_code_files_fail(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(TrimError, match="truncated"):
        gain_word.read_words(str(empty))
    with pytest.raises(TrimError, match="missing"):
        gain_word.read_words(str(tmp_path / "absent.txt"))


@pytest.mark.parametrize("name, message", [
    ("no_table.params", "holds no trim table"),
    ("missing_entry.params", "lacks cs_trim_17$"),
    ("bad_value.params", "cs_trim_05 has no number"),
])
def test_damaged_parameter_files_fail(name, message):
    with pytest.raises(TrimError, match=message):
        gain_word.read_table(case(name))


def test_odd_parameter_lines_fail(tmp_path):
    lines = [f"cs_trim_{code:02d} 1.0" for code in range(64)]
    for extra, message in [("cs_trim_64 1.0", "not a trim code"), ("cs_trim_05 1.0", "given twice"),
                           ("vos_uv 1 2", "expected 'name value'")]:
        path = tmp_path / "odd.params"
        path.write_text("\n".join(lines + [extra]) + "\n")
        with pytest.raises(TrimError, match=message):
            gain_word.read_table(str(path))
    for value in ("nan", "1_0", "1.0,"):
        path = tmp_path / "odd.params"
        path.write_text("\n".join(lines[:9] + [f"cs_trim_09 {value}"] + lines[10:]) + "\n")
        with pytest.raises(TrimError, match="cs_trim_09 has no number"):
            gain_word.read_table(str(path))
    with pytest.raises(TrimError, match="missing"):
        gain_word.read_table(str(tmp_path / "absent.params"))


def test_trim_step_is_the_wider_neighbour_gap():
    table = ideal_table()
    table[15] = table[14] + 0.003
    assert gain_word.trim_step(table, 14) == pytest.approx(0.003)
    assert gain_word.trim_step(table, 0) == pytest.approx(STEP)


def test_word_file_holds_six_binary_digits(tmp_path):
    path = str(tmp_path / "gain_word.txt")
    gain_word.write_word(path, 14)
    assert open(path).read() == "001110\n"
    assert gain_word.read_word(path) == 14
    for text in ("14\n", "1110\n", "0011102\n", ""):
        open(path, "w").write(text)
        with pytest.raises(TrimError, match="six binary digits"):
            gain_word.read_word(path)
    with pytest.raises(TrimError, match="missing"):
        gain_word.read_word(str(tmp_path / "absent.txt"))
