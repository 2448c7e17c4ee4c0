"""Tests of the gain trim command line"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases", "trim")
SCRIPT = os.path.join(ROOT, "trim", "gain_word.py")


def case(name):
    return os.path.join(CASES, name)


def run(zero, plus, params, out, *extra):
    return subprocess.run([sys.executable, SCRIPT, zero, plus, params, str(out), *extra],
                          capture_output=True, text=True)


def test_word_is_written_and_printed(tmp_path):
    out = tmp_path / "gain_word.txt"
    result = run(case("zero.txt"), case("plus_3p5pct_high.txt"), case("table.params"), out)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == "001110\n"
    assert "TRIM[5:0] = 001110 (decimal 14)" in result.stdout


def test_applied_input_is_taken_from_the_option(tmp_path):
    # 41.4 mV applied on purpose reads as a nominal shunt at code 32.
    out = tmp_path / "gain_word.txt"
    result = run(case("zero.txt"), case("plus_3p5pct_high.txt"), case("table.params"), out,
                 "--applied-mv", "41.4")
    assert result.returncode == 0, result.stderr
    assert out.read_text() == "100000\n"


@pytest.mark.parametrize("zero, plus, params, message", [
    ("plus_3p5pct_high.txt", "zero.txt", "table.params", "reversed"),
    ("zero.txt", "plus_8pct_high.txt", "table.params", "outside what the trim can correct"),
    ("zero.txt", "truncated.txt", "table.params", "truncated"),
    ("zero.txt", "garbled_word.txt", "table.params", "not a signed decimal word"),
    ("short_count.txt", "plus_3p5pct_high.txt", "table.params", "promises 8 words"),
    ("zero.txt", "no_words.txt", "table.params", "holds no words"),
    ("zero.txt", "plus_3p5pct_high.txt", "no_table.params", "holds no trim table"),
    ("zero.txt", "plus_3p5pct_high.txt", "bad_value.params", "cs_trim_05"),
    ("zero.txt", "absent.txt", "table.params", "missing"),
    ("zero.txt", "plus_3p5pct_high.txt", "absent.params", "missing"),
])
def test_bad_input_writes_nothing(tmp_path, zero, plus, params, message):
    out = tmp_path / "gain_word.txt"
    result = run(case(zero), case(plus), case(params), out)
    assert result.returncode != 0
    assert message in result.stderr
    assert "no word written" in result.stderr
    assert not out.exists()
    assert os.listdir(tmp_path) == []


def test_empty_code_file_writes_nothing(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    out = tmp_path / "gain_word.txt"
    result = run(case("zero.txt"), str(empty), case("table.params"), out)
    assert result.returncode != 0
    assert "truncated" in result.stderr
    assert not out.exists()
