#!/usr/bin/env python3
"""drum-gauge production trim on the model"""

import argparse
import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gain_word  # noqa: E402
from gain_word import TrimError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "drum_gauge_model.sv")
APPLIED_MV = 40.0
WORDS = 16

# tt supplies at 27 C, the shunt on the battery rail
VDD = 1.8
VBAT = 3.7
VCM = VBAT - 0.1
SEEDS = {"zero": 1, "plus": 2, "check_zero": 3, "check_plus": 4}


def compile_bench(folder, seed, model):
    """Build one Icarus image with the model's noise seed set."""
    sources = [os.path.join(ROOT, "trim", "trim_tb.sv"), model,
               os.path.join(ROOT, "rtl", "sinc3_decimator.sv")]
    missing = [path for path in sources if not os.path.exists(path)]
    if missing:
        raise TrimError(f"missing {', '.join(missing)}")
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise TrimError("iverilog or vvp is not on the path")
    image = os.path.join(folder, f"trim_tb_seed{seed}.vvp")
    result = subprocess.run(["iverilog", "-g2012", f"-Ptrim_tb.SEED={seed}", "-o", image] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise TrimError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def read_codes(folder, name, vin_mv, code, params, words, model):
    """Simulate one input at one trim code and return its decimator words."""
    image = compile_bench(folder, SEEDS[name], model)
    path = os.path.join(folder, f"{name}_words.txt")
    log_path = os.path.join(folder, f"{name}.log")
    command = ["vvp", "-n", image, f"+params={params}", f"+vin_mv={vin_mv:.6f}", f"+vcm={VCM}",
               f"+vbat={VBAT}", f"+vdd={VDD}", f"+trim={code}", f"+words={words}", f"+out={path}"]
    with open(log_path, "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    text = open(log_path).read()
    if status != 0 or "FATAL" in text or "ERROR" in text:
        raise TrimError(f"simulation {name} failed (status {status}), see {log_path}:\n{text.strip()}")
    values = gain_word.read_words(path)
    print(f"trim: {name:10s} {vin_mv:8.4f} mV at code {code:2d}, {len(values)} words, "
          f"reading {gain_word.reading_mv(values, name):8.4f} mV", flush=True)
    return values


def trim(shunt_error_pct, params, folder, words, model, swapped_terminals=False):
    applied_mv = APPLIED_MV * (1 + shunt_error_pct / 100) * (-1 if swapped_terminals else 1)
    table = gain_word.read_table(params)
    print(f"trim: shunt {shunt_error_pct:+.2f}%{', terminals swapped' if swapped_terminals else ''}, "
          f"so the nominal {APPLIED_MV:g} mV is {applied_mv:.4f} mV at the pins", flush=True)

    # Read both points at code 32
    zero = read_codes(folder, "zero", 0.0, gain_word.NOMINAL_CODE, params, words, model)
    plus = read_codes(folder, "plus", applied_mv, gain_word.NOMINAL_CODE, params, words, model)

    # Pick and store the word
    gain = gain_word.measured_gain(zero, plus, APPLIED_MV)
    code = gain_word.gain_word(zero, plus, APPLIED_MV, table)
    out = os.path.join(folder, "gain_word.txt")
    gain_word.write_word(out, code)
    print(f"trim: gain at code 32 is {gain:.5f}", flush=True)
    print(f"trim: TRIM[5:0] = {code:06b} (decimal {code}) written to {out}", flush=True)

    # Check the reading with the word applied
    zero = read_codes(folder, "check_zero", 0.0, code, params, words, model)
    plus = read_codes(folder, "check_plus", applied_mv, code, params, words, model)
    span_mv = gain_word.reading_mv(plus) - gain_word.reading_mv(zero)
    step = gain_word.trim_step(table, code)
    error_pct = (span_mv / APPLIED_MV - 1) * 100
    print(f"check: reading at +{APPLIED_MV:g} mV nominal is {gain_word.reading_mv(plus):.4f} mV, "
          f"{span_mv:.4f} mV above the zero reading", flush=True)
    print(f"check: gain error {error_pct:+.3f}% against a trim step of {step * 100:.3f}% at code {code}",
          flush=True)
    if abs(error_pct) > step * 100:
        os.remove(out)
        print("check: FAIL, the trimmed reading is more than one trim step from nominal, "
              "so the word was removed")
        return 1
    print("check: PASS")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Trim drum-gauge on the model at 27 C.")
    parser.add_argument("--shunt-error-pct", type=float, default=0.0,
                        help="shunt error in per cent, applied as 40 mV times 1 + error (0)")
    parser.add_argument("--swapped-terminals", action="store_true", help="swap the shunt terminals")
    parser.add_argument("--params", default=os.path.join(ROOT, "model", "tt.params"),
                        help="model parameter file (model/tt.params)")
    parser.add_argument("--model", default=MODEL, help="model source (model/drum_gauge_model.sv)")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "trim"), help="output folder")
    parser.add_argument("--words", type=int, default=WORDS, help=f"words averaged at each point ({WORDS})")
    args = parser.parse_args()
    if args.words < 1:
        parser.error("--words must be at least 1")

    # Clear the previous run so that a failed trim leaves no old word
    folder = os.path.abspath(args.out)
    os.makedirs(folder, exist_ok=True)
    stale = ["gain_word.txt"]
    for run, seed in SEEDS.items():
        stale += [f"{run}_words.txt", f"{run}.log", f"trim_tb_seed{seed}.vvp"]
    for name in stale:
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)

    try:
        return trim(args.shunt_error_pct, os.path.abspath(args.params), folder, args.words,
                    os.path.abspath(args.model), args.swapped_terminals)
    except TrimError as error:
        print(f"trim: {error}; no word written", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
