#!/usr/bin/env python3
"""drum-gauge gain trim word"""

import argparse
import math
import os
import re
import sys
import tempfile

DAC_LEVEL_MV = 75.0
WORD_SCALE = 32768
WORD_MIN = -32768
WORD_MAX = 32767
NOMINAL_CODE = 32
CODES = 64
WORD_PATTERN = re.compile(r"[+-]?\d+")
END_PATTERN = re.compile(r"#\s*end\s+(\d+)\s+words?")
TRIM_NAME = re.compile(r"cs_trim_(\d\d)")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class TrimError(ValueError):
    pass


def read_words(path):
    """Decimator words of one code file, checked against its end line."""
    if not os.path.exists(path):
        raise TrimError(f"{path}: code file is missing")
    with open(path) as handle:
        lines = handle.read().splitlines()

    # Collect words up to the end line
    words = []
    declared = None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        if declared is not None:
            raise TrimError(f"{path}:{number}: text after the end line: {text!r}")
        if text.startswith("#"):
            end = END_PATTERN.fullmatch(text)
            if end:
                declared = int(end.group(1))
            continue
        if not WORD_PATTERN.fullmatch(text):
            raise TrimError(f"{path}:{number}: not a signed decimal word: {text!r}")
        word = int(text)
        if not WORD_MIN <= word <= WORD_MAX:
            raise TrimError(f"{path}:{number}: {word} lies outside the 16-bit range")
        words.append(word)

    # Check completeness
    if declared is None:
        raise TrimError(f"{path}: no '# end N words' line, so the file is truncated")
    if declared != len(words):
        raise TrimError(f"{path}: end line promises {declared} words, file holds {len(words)}")
    if not words:
        raise TrimError(f"{path}: holds no words")
    return words


def read_table(params_path):
    """Relative sampling capacitance at codes 0 to 63 from a parameter file."""
    if not os.path.exists(params_path):
        raise TrimError(f"{params_path}: parameter file is missing")
    table = [None] * CODES
    with open(params_path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != 2:
                raise TrimError(f"{params_path}:{number}: expected 'name value', found {text!r}")
            name, value = fields
            if not name.startswith("cs_trim_"):
                continue
            match = TRIM_NAME.fullmatch(name)
            if not match or int(match.group(1)) >= CODES:
                raise TrimError(f"{params_path}:{number}: {name} is not a trim code 00 to 63")
            code = int(match.group(1))
            if table[code] is not None:
                raise TrimError(f"{params_path}:{number}: {name} given twice")
            if not NUMBER.fullmatch(value):
                raise TrimError(f"{params_path}:{number}: {name} has no number: {value!r}")
            table[code] = float(value)
    missing = [f"cs_trim_{code:02d}" for code in range(CODES) if table[code] is None]
    if len(missing) == CODES:
        raise TrimError(f"{params_path}: holds no trim table (cs_trim_00 to cs_trim_63)")
    if missing:
        raise TrimError(f"{params_path}: trim table lacks {', '.join(missing)}")
    check_table(table, params_path)
    return table


def check_table(table, source="trim table"):
    if len(table) != CODES:
        raise TrimError(f"{source}: needs {CODES} entries, has {len(table)}")
    for code, value in enumerate(table):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TrimError(f"{source}: cs_trim_{code:02d} = {value!r} is not a positive capacitance")


def mean_word(words, label):
    if not words:
        raise TrimError(f"{label} reading holds no words")
    for index, word in enumerate(words):
        if isinstance(word, bool) or not isinstance(word, int):
            raise TrimError(f"{label} word {index} is {word!r}, not an integer")
        if not WORD_MIN <= word <= WORD_MAX:
            raise TrimError(f"{label} word {index} = {word} lies outside the 16-bit range")
        # A word at either end of the range is a saturated filter, and its mean is no reading.
        if word in (WORD_MIN, WORD_MAX):
            raise TrimError(f"{label} word {index} = {word} is saturated")
    return sum(words) / len(words)


def reading_mv(words, label="code"):
    """Mean reading in mV at code 32."""
    return mean_word(words, label) / WORD_SCALE * DAC_LEVEL_MV


def measured_gain(zero_words, plus_words, applied_mv):
    """Gain at code 32 from the difference of the two mean readings."""
    if not isinstance(applied_mv, (int, float)) or not math.isfinite(applied_mv) or applied_mv <= 0:
        raise TrimError(f"applied input must be a positive number of mV, got {applied_mv!r}")
    zero_mv = reading_mv(zero_words, "zero")
    plus_mv = reading_mv(plus_words, "plus")
    if plus_mv <= zero_mv:
        raise TrimError(f"plus reading {plus_mv:.4f} mV is not above zero reading {zero_mv:.4f} mV, "
                        f"so the shunt terminals are reversed")
    return (plus_mv - zero_mv) / applied_mv


def code_gains(gain, table):
    """Gain at every code, scaled by its capacitance relative to code 32."""
    return [gain * value / table[NOMINAL_CODE] for value in table]


def gain_word(zero_words, plus_words, applied_mv, table):
    """Trim code 0 to 63 that brings the gain nearest to 1."""
    check_table(table)
    gain = measured_gain(zero_words, plus_words, applied_mv)
    gains = code_gains(gain, table)

    # Refuse a gain beyond the table by more than half its end step
    ordered = sorted(gains)
    low_limit = ordered[0] - (ordered[1] - ordered[0]) / 2
    high_limit = ordered[-1] + (ordered[-1] - ordered[-2]) / 2
    if not low_limit <= 1.0 <= high_limit:
        raise TrimError(f"measured gain {gain:.5f} at code {NOMINAL_CODE} is outside what the trim "
                        f"can correct (codes reach {ordered[0]:.5f} to {ordered[-1]:.5f})")

    # Pick the nearest, nearer to code 32 on a tie
    return min(range(CODES), key=lambda code: (abs(gains[code] - 1.0), abs(code - NOMINAL_CODE)))


def trim_step(table, code):
    """Largest gap from a code to its neighbours, relative to code 32."""
    neighbours = [other for other in (code - 1, code + 1) if 0 <= other < CODES]
    return max(abs(table[other] - table[code]) for other in neighbours) / table[NOMINAL_CODE]


def write_word(path, code):
    """Write the word as six binary digits through a temporary file."""
    folder = os.path.dirname(os.path.abspath(path))
    descriptor, temporary = tempfile.mkstemp(dir=folder, prefix=".gain_word.")
    try:
        with os.fdopen(descriptor, "w") as handle:
            handle.write(f"{code:06b}\n")
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.remove(temporary)
        raise


def read_word(path):
    """Trim code from a file that write_word made."""
    if not os.path.exists(path):
        raise TrimError(f"{path}: gain word file is missing")
    text = open(path).read().strip()
    if not re.fullmatch(r"[01]{6}", text):
        raise TrimError(f"{path}: expected six binary digits, found {text!r}")
    return int(text, 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compute the drum-gauge gain trim word.")
    parser.add_argument("zero", help="code file read at 0 mV")
    parser.add_argument("plus", help="code file read at the applied input")
    parser.add_argument("params", help="parameter file holding cs_trim_00 to cs_trim_63")
    parser.add_argument("out", help="file that receives the 6-bit word")
    parser.add_argument("--applied-mv", type=float, default=40.0, help="applied input in mV (40)")
    args = parser.parse_args(argv)

    try:
        zero_words = read_words(args.zero)
        plus_words = read_words(args.plus)
        table = read_table(args.params)
        print(f"trim: {len(zero_words)} words at 0 mV, {len(plus_words)} words at "
              f"{args.applied_mv:g} mV, table from {args.params}", flush=True)
        gain = measured_gain(zero_words, plus_words, args.applied_mv)
        code = gain_word(zero_words, plus_words, args.applied_mv, table)
    except TrimError as error:
        print(f"trim: {error}; no word written", file=sys.stderr)
        return 1

    residual = gain * table[code] / table[NOMINAL_CODE] - 1.0
    print(f"trim: gain at code {NOMINAL_CODE} is {gain:.5f}, residual at code {code} is {residual * 100:+.3f}%")
    write_word(args.out, code)
    print(f"trim: TRIM[5:0] = {code:06b} (decimal {code}) written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
