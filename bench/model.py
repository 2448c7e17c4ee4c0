#!/usr/bin/env python3
"""drum-gauge real-number model and its parameter bench"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = [os.path.join(ROOT, "model", "drum_gauge_model.sv"), os.path.join(ROOT, "model", "drum_gauge_run.sv")]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
PROCESSES = 2

# operating points
TRIM_POINT = {"temp": 27.0, "vdd": 1.8, "vbat": 3.7}
COMMON_MODE_BELOW_VBAT = 0.1
CHARGE_VIN = 5e-3
CHARGE_LEAD = 2
CHARGE_WINDOW = 8
VREF_DIFF = 0.5

# spectrum
CLOCK_HZ = 1e6
BAND_HZ = 1e3
SPECTRUM_CYCLES = 1 << 16
SPECTRUM_SETTLE = 1024
SIGNAL_BIN = 13
SIGNAL_HALF_WIDTH = 4
SWEEP_DBFS = (-6.0, -3.0, -2.0, -1.0, 0.0)

# trim and gain error
OSR = 256
WORD_SHIFT = 9
START_WORDS = 2
TRIM_WORDS = 24
TRIM_APPLIED_MV = 40.0
TRIM_CODE = 32

# overload
OVERLOAD_MV = 50.0
OVERLOAD_CODES = (0, 63)
OVERLOAD_WORDS = 16
RECOVERY_MV = 60.0
RECOVERY_TARGET_MV = 25.0
RECOVERY_OVERLOAD_CYCLES = 2000
RECOVERY_BAND_PCT_FS = 0.1
RECOVERY_HOLD = 256
RECOVERY_SPAN = 1536

NAMES = ("vref_diff_v", "gain1", "offset_in_v", "dac1_v", "gain2", "dac2_v", "cs_f", "cs1_over_cf1",
         "cd1_over_cf1", "cs2_over_cf2", "cd2_over_cf2", "ota1_gain", "ota1_tau_s", "ota1_slew_v_per_s",
         "ota1_noise_v", "ota2_gain", "ota2_tau_s", "ota2_slew_v_per_s",
         "comparator_offset_v", "comparator_hysteresis_v", "temp_c")


class BenchError(RuntimeError):
    pass


# block simulations

def environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VBAT", "SIGNOFF_TEMP"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"model: {', '.join(missing)} not set; run through signoff")
    return {name: os.environ[name] for name in needed}


def nominal_point(corner):
    """Temperature and supplies of a corner of the locked file, or None for an unknown corner."""
    import tomllib
    path = os.path.join(ROOT, "signoff", "drum_gauge.limits.toml")
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for entry in corners:
        if entry.get("name") == corner:
            return {"temp": float(entry["temp"]), "vdd": float(entry["vdd"]),
                    "vbat": float(entry["params"]["vbat"])}
    return None


def point_of(env):
    return {"temp": float(env["SIGNOFF_TEMP"]), "vdd": float(env["SIGNOFF_VDD"]),
            "vbat": float(env["SIGNOFF_VBAT"])}


def header_at(header_path, point):
    """The corner's header with its temperature and supplies set to the point."""
    text = open(header_path).read()
    replaced = {}
    lines = []
    for line in text.splitlines():
        stripped = line.strip().lower()
        if stripped.startswith(".temp"):
            line, replaced["temp"] = f".temp {point['temp']:g}", True
        elif re.fullmatch(r"\.param\s+vdd\s*=.*", stripped):
            line, replaced["vdd"] = f".param vdd={point['vdd']:g}", True
        elif re.fullmatch(r"\.param\s+vbat\s*=.*", stripped):
            line, replaced["vbat"] = f".param vbat={point['vbat']:g}", True
        lines.append(line)
    missing = [name for name in ("temp", "vdd", "vbat") if name not in replaced]
    if missing:
        raise BenchError(f"{header_path}: no line sets {', '.join(missing)}, so the point cannot be placed")
    return "\n".join(lines) + "\n"


def write_point(folder, header_text, netlist, params):
    os.makedirs(folder, exist_ok=True)
    lines = [header_text, f".include {netlist}", f".include {ROOT}/circuit/wires.sp"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    with open(os.path.join(folder, "point.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)


def run_jobs(jobs, label):
    """Run (name, folder, argv) jobs, PROCESSES at a time; return CPU seconds and exit codes."""
    pending = list(jobs)
    running = {}
    status = {}
    cpu = 0.0
    while pending or running:
        while pending and len(running) < PROCESSES:
            name, folder, argv = pending.pop(0)
            log = open(os.path.join(folder, f"{name}.log"), "w")
            child = subprocess.Popen(argv, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            running[child.pid] = (name, log, child)
        # Keep each Popen object until its child is reaped here. A dropped one is polled by the
        # next Popen call, which can reap the child first and leave this wait with no child.
        pid, code, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, log, child = running.pop(pid)
        log.close()
        status[name] = os.waitstatus_to_exitcode(code)
        child.returncode = status[name]
        cpu += usage.ru_utime + usage.ru_stime
        print(f"{label}: {name} done ({len(status)} of {len(jobs)})", flush=True)
    return cpu, status


def read_log(folder, name, expected_temp):
    path = os.path.join(folder, f"{name}.log")
    text = open(path, errors="replace").read()
    if f"{name.split('_')[0]} run done" not in text:
        raise BenchError(f"{name} deck did not finish, see {path}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "rshunt" not in line:
            raise BenchError(f"{name} deck reported '{line.strip()}', see {path}")
    temps = re.findall(r"^temp_c = (\S+)", text, re.MULTILINE)
    if not temps or abs(float(temps[-1]) - expected_temp) > 1e-6:
        raise BenchError(f"{name} deck ran at {temps[-1] if temps else 'no reported'} C, "
                         f"not {expected_temp:g} C, see {path}")
    return text


def log_figure(text, name, path):
    found = re.findall(rf"^{re.escape(name)} = (\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{path}: expected one '{name} = value' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{path}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{path}: {name} is {value}")
    return value


def sample(times, values, at):
    if at < times[0] or at > times[-1]:
        raise BenchError(f"sample time {at:.4g} s lies outside the record")
    return float(np.interp(at, times, values))


def cycle_charges(times, current, cycles):
    """Charge of each cycle, from one CLK rise to the next, by the trapezoidal rule."""
    charges = []
    for k in range(cycles):
        begin, finish = 0.5e-6 + k * 1e-6, 1.5e-6 + k * 1e-6
        if times[0] > begin or times[-1] < finish - 1e-12:
            raise BenchError(f"cycle {k} lies outside the record")
        inside = (times > begin) & (times < finish)
        span = np.concatenate(([begin], times[inside], [finish]))
        charges.append(float(np.trapezoid(np.interp(span, times, current), span)))
    return np.array(charges)


def charge_record(path):
    """Charge of each cycle into the summing nodes, and the input that each phase 2 integrates."""
    data = np.array(measure.read_columns(path, 4))
    times, charge, vin = data[:, 0], data[:, 1], data[:, 3]
    cycles = CHARGE_LEAD + CHARGE_WINDOW
    # Phase 2 takes the left plates from one pin at the end of phase 1 to the other at its
    # own end, so the input it integrates is the mean of the two.
    inputs = np.array([(sample(times, vin, 0.99e-6 + k * 1e-6) + sample(times, vin, 1.48e-6 + k * 1e-6)) / 2
                       for k in range(cycles)])
    return cycle_charges(times, charge, cycles), inputs


CHARGE_PATTERN = (1, 0, 1, 0, 0, 1, 0, 1, 1, 0)


def decision(cycle):
    return 1.0 if CHARGE_PATTERN[cycle] else -1.0


def window_decisions():
    span = range(CHARGE_LEAD, CHARGE_LEAD + CHARGE_WINDOW)
    d = np.array([decision(k) for k in span])
    chop = np.array([(-1.0) ** k for k in span])
    if abs(d.sum()) > 0 or abs(np.dot(d, np.arange(CHARGE_WINDOW))) > 0 or abs(np.dot(d, chop)) > 0:
        raise BenchError("the decision pattern does not balance over the window")
    return d


def fit_charge(plus_path, minus_path, cf1):
    """Per-cycle gains of the first integrator from the charge runs at +vin and -vin.

    Over the window the pattern carries no net DAC charge and spans both chop states
    equally, so the difference of the two runs' summed charges gives the input term and
    their sum the offset. The DAC charge comes from the pattern-weighted sum, which cancels a
    constant, a linear drift and the chopped offset. The ammeter's charge leaves CF1's plate
    on the summing node, so OUT1 moves by that charge over CF1.
    """
    if not cf1 > 0:
        raise BenchError(f"CF1 of {cf1!r} F is not a capacitance")
    d = window_decisions()
    window = slice(CHARGE_LEAD, CHARGE_LEAD + CHARGE_WINDOW)
    runs = [charge_record(path) for path in (plus_path, minus_path)]
    charges = [q[window] / cf1 for q, _ in runs]
    inputs = [u[window] for _, u in runs]
    swing = inputs[0].sum() - inputs[1].sum()
    if abs(swing) < 0.5 * CHARGE_WINDOW * CHARGE_VIN:
        raise BenchError(f"{plus_path}: the two runs saw nearly the same input")
    gain1 = (charges[0].sum() - charges[1].sum()) / swing
    constant = ((charges[0].sum() + charges[1].sum()) / 2 - gain1 * (inputs[0].sum() + inputs[1].sum()) / 2)
    offset = constant / (CHARGE_WINDOW * gain1)
    dac1 = np.mean([np.dot(d, q - gain1 * u) / CHARGE_WINDOW for q, u in zip(charges, inputs)])
    residual = max(float(np.max(np.abs(q - gain1 * (u + offset) - dac1 * d))) for q, u in zip(charges, inputs))
    return {"gain1": gain1, "offset_in_v": offset, "dac1_v": dac1, "residual1_v": residual}


def second_signs(path):
    """Signs of integrator2's input and DAC terms from its charge with OUT1 held 50 mV apart."""
    data = np.array(measure.read_columns(path, 4))
    times, charge, out1 = data[:, 0], data[:, 1], data[:, 3]
    d = window_decisions()
    window = slice(CHARGE_LEAD, CHARGE_LEAD + CHARGE_WINDOW)
    charges = cycle_charges(times, charge, CHARGE_LEAD + CHARGE_WINDOW)[window]
    level = sample(times, out1, 0.99e-6 + CHARGE_LEAD * 1e-6)
    if abs(level) < 0.025:
        raise BenchError(f"{path}: OUT1 was not held apart ({level:.4g} V)")
    per_volt = charges.sum() / (CHARGE_WINDOW * level)
    dac = np.dot(d, charges) / CHARGE_WINDOW
    if per_volt == 0 or dac == 0:
        raise BenchError(f"{path}: integrator2 moved no charge")
    return math.copysign(1.0, per_volt), math.copysign(1.0, dac)


def fit_trim(text, path):
    """Sampling capacitance at every code from code 0 and each single bit, checked at 32, 63 and 31."""
    found = {}
    for code, plus, minus in re.findall(r"^cs (\d+) (\S+) (\S+)", text, re.MULTILINE):
        try:
            found[int(code)] = abs(float(plus)) + abs(float(minus))
        except ValueError:
            raise BenchError(f"{path}: unreadable capacitance at code {code}") from None
    needed = [0, 1, 2, 4, 8, 16, 32, 63, 31]
    missing = [code for code in needed if code not in found]
    if missing:
        raise BenchError(f"{path}: no capacitance at code {', '.join(map(str, missing))}")
    bits = [found[1 << bit] - found[0] for bit in range(6)]
    if min(bits) <= 0:
        raise BenchError(f"{path}: a trim bit adds no capacitance")
    total = [found[0] + sum(bits[b] for b in range(6) if code >> b & 1) for code in range(64)]
    worst = max(abs(total[code] - found[code]) / found[32] for code in (32, 63, 31))
    # Each Cs is half the differential current over the full differential input.
    return [value / total[32] for value in total], total[32], worst


def cf1_line(text, path):
    found = re.findall(r"^cf1 (\S+) (\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{path}: no single 'cf1' line")
    try:
        return [float(value) for value in found[0]]
    except ValueError:
        raise BenchError(f"{path}: unreadable CF1 {found[0]}") from None


def comparator_thresholds(path):
    rows = np.array(measure.read_columns(path, 4))
    times, bs, vin = rows[:, 0], rows[:, 1], rows[:, 3]
    strobes = 16
    levels, bits = [], []
    for k in range(strobes):
        at = 0.5e-6 + k * 250e-9
        levels.append(sample(times, vin, at))
        bits.append(sample(times, bs, at + 200e-9) > 0.5 * max(bs))
    half = strobes // 2 + 1
    up = [k for k in range(1, half) if bits[k] and not bits[k - 1]]
    down = [k for k in range(half, strobes) if not bits[k] and bits[k - 1]]
    if len(up) != 1 or len(down) != 1:
        raise BenchError(f"{path}: the comparator did not switch once each way on the ramp")
    rising = (levels[up[0]] + levels[up[0] - 1]) / 2
    falling = (levels[down[0]] + levels[down[0] - 1]) / 2
    return (rising + falling) / 2, rising - falling


def block_parameters(env, point, folder, label="model"):
    """Simulate the blocks at one point and return the model's parameters and the CPU seconds."""
    header = header_at(env["SIGNOFF_HEADER"], point)
    vcm = point["vbat"] - COMMON_MODE_BELOW_VBAT
    decks = {
        "charge_plus": ("model_charge.sp", {"vin": CHARGE_VIN, "vcm": vcm, "cycles": CHARGE_LEAD + CHARGE_WINDOW}),
        "charge_minus": ("model_charge.sp", {"vin": -CHARGE_VIN, "vcm": vcm,
                                              "cycles": CHARGE_LEAD + CHARGE_WINDOW}),
        "second": ("model_second.sp", {"cycles": CHARGE_LEAD + CHARGE_WINDOW}),
        "ota": ("model_ota.sp", {}),
        "slew": ("model_slew.sp", {}),
        "comparator": ("model_comparator.sp", {}),
        "trim": ("model_trim.sp", {"vcm": vcm}),
    }
    # Start the long charge runs first, so that the short decks fill in beside them.
    jobs = []
    for name, (deck, params) in decks.items():
        where = os.path.join(folder, name)
        write_point(where, header, env["SIGNOFF_NETLIST"], params)
        with open(os.path.join(ROOT, "bench", deck)) as source, open(os.path.join(where, deck), "w") as copy:
            copy.write(source.read())
        jobs.append((name, where, ["ngspice", "-b", deck]))
    print(f"{label}: block simulations at {point['temp']:g} C, VDD {point['vdd']:g} V, VBAT {point['vbat']:g} V",
          flush=True)
    cpu, status = run_jobs(jobs, label)
    for name, code in status.items():
        if code != 0:
            raise BenchError(f"{name} deck failed (status {code}), see {os.path.join(folder, name)}")

    texts = {name: read_log(os.path.join(folder, name), name, point["temp"]) for name in decks}
    table, cs, superposition = fit_trim(texts["trim"], os.path.join(folder, "trim", "trim.log"))
    offset, hysteresis = comparator_thresholds(os.path.join(folder, "comparator", "comparator.txt"))
    ota_path = os.path.join(folder, "ota", "ota.log")
    slew_path = os.path.join(folder, "slew", "slew.log")
    ota = {f"ota{n}_{figure}": log_figure(texts["ota"], f"ota{n} {figure}", ota_path)
           for n in (1, 2) for figure in ("dc_gain", "unity_hz", "noise_v")}
    ota.update({f"ota{n}_{figure}": log_figure(texts["slew"], f"ota{n} {figure}", slew_path)
                for n in (1, 2) for figure in ("tau_s", "slew_v_per_s", "swing_v")})
    ota["ota2_input_gain"] = log_figure(texts["ota"], "ota2 input_gain", ota_path)
    ota["ota2_dac_gain"] = log_figure(texts["ota"], "ota2 dac_gain", ota_path)

    # Fit the first integrator's charge, and take integrator2's signs from its own charge
    # A differential input moves each Cs by the whole input, so gain1 = 2 Cs/CF1.
    charge_path = os.path.join(folder, "charge_plus", "charge_plus.log")
    cf1 = np.mean([float(value) for value in cf1_line(texts["charge_plus"], charge_path)])
    fit = fit_charge(os.path.join(folder, "charge_plus", "charge.txt"),
                      os.path.join(folder, "charge_minus", "charge.txt"), cf1)
    sign2, sign_dac2 = second_signs(os.path.join(folder, "second", "second.txt"))
    cs1_over_cf1 = abs(fit["gain1"]) / 2
    cd1_over_cf1 = abs(fit["dac1_v"]) / (2 * VREF_DIFF)
    cs2_over_cf2 = ota["ota2_input_gain"]
    cd2_over_cf2 = ota["ota2_dac_gain"]
    params = {
        "vref_diff_v": VREF_DIFF, "gain1": fit["gain1"], "offset_in_v": fit["offset_in_v"],
        "dac1_v": fit["dac1_v"], "cs_f": cs,
        # The second integrator's gains come from ota2's closed loop, which uses its own
        # capacitor units, with their signs from its charge run.
        "gain2": sign2 * cs2_over_cf2,
        "dac2_v": sign_dac2 * 2 * VREF_DIFF * cd2_over_cf2,
        "cs1_over_cf1": cs1_over_cf1, "cd1_over_cf1": cd1_over_cf1, "cs2_over_cf2": cs2_over_cf2,
        "cd2_over_cf2": cd2_over_cf2,
        "ota1_gain": ota["ota1_dc_gain"], "ota1_tau_s": ota["ota1_tau_s"],
        "ota1_slew_v_per_s": ota["ota1_slew_v_per_s"],
        "ota1_noise_v": ota["ota1_noise_v"],
        "ota2_gain": ota["ota2_dc_gain"], "ota2_tau_s": ota["ota2_tau_s"],
        "ota2_slew_v_per_s": ota["ota2_slew_v_per_s"],
        "comparator_offset_v": offset, "comparator_hysteresis_v": hysteresis, "temp_c": point["temp"],
    }
    checks = {"trim_superposition_ppm": superposition * 1e6, "charge_residual1_uv": fit["residual1_v"] * 1e6,
              "cf1_pf": cf1 * 1e12, "ota1_swing_v": ota["ota1_swing_v"],
              "ota2_swing_v": ota["ota2_swing_v"],
              "ota1_unity_hz": ota["ota1_unity_hz"], "ota2_unity_hz": ota["ota2_unity_hz"]}
    return params, table, checks, cpu


def write_params(path, params, table, source):
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    lines = [f"# Generated by bench/model.py (signoff sim signoff/drum_gauge.toml model --corner {corner}) "
             f"from block simulations, {source}. Do not edit."]
    for name in NAMES:
        lines.append(f"{name} {params[name]:.10g}")
    for code, value in enumerate(table):
        lines.append(f"cs_trim_{code:02d} {value:.10f}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# model runs

def compile_model(folder):
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "drum_gauge_model.vvp")
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["iverilog", "-g2012", "-o", image] + MODEL_SOURCES, capture_output=True, text=True)
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image, finished.ru_utime - started.ru_utime + finished.ru_stime - started.ru_stime


def model_job(image, params_path, folder, name, cycles, vin_mv=0.0, trim=TRIM_CODE, amplitude_mv=0.0,
              frequency_hz=0.0, step_cycle=None, step_mv=0.0):
    argv = ["vvp", "-n", image, f"+params={params_path}", f"+cycles={cycles}", f"+vin_mv={vin_mv!r}",
            f"+trim={trim}", f"+amplitude_mv={amplitude_mv!r}", f"+frequency_hz={frequency_hz!r}",
            f"+bits={name}.bits"]
    if step_cycle is not None:
        argv += [f"+step_cycle={step_cycle}", f"+step_mv={step_mv!r}"]
    return (name, folder, argv)


def read_bits(path, cycles):
    """Bits of a model run, checked against its end line."""
    if not os.path.exists(path):
        raise BenchError(f"{path}: bit file is missing")
    bits = []
    declared = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if text.startswith("#"):
                match = re.fullmatch(r"# end (\d+) bits", text)
                if match:
                    declared = int(match.group(1))
                continue
            if text not in ("0", "1"):
                raise BenchError(f"{path}:{number}: {text!r} is not a bit")
            bits.append(int(text))
    if declared is None or declared != len(bits) or len(bits) != cycles:
        raise BenchError(f"{path}: holds {len(bits)} bits, expected {cycles} with an end line")
    return bits


def run_model(image, params_path, folder, runs, label="model"):
    """Run several model jobs; return their bits by name and the CPU seconds."""
    os.makedirs(folder, exist_ok=True)
    jobs = [model_job(image, params_path, folder, **run) for run in runs]
    cpu, status = run_jobs(jobs, label)
    results = {}
    for run in runs:
        name = run["name"]
        if status[name] != 0:
            raise BenchError(f"model run {name} failed (status {status[name]}), see {folder}/{name}.log")
        results[name] = read_bits(os.path.join(folder, f"{name}.bits"), run["cycles"])
    return results, cpu


# measurements

def sinc3_words(bits, osr=OSR, shift=WORD_SHIFT):
    """Decimator words of a bitstream: sinc3 sum of +-1, shifted right and saturated."""
    values = np.array([1 if bit else -1 for bit in bits], dtype=np.int64)
    box = np.ones(osr, dtype=np.int64)
    kernel = np.convolve(np.convolve(box, box), box)
    full = np.convolve(values, kernel)
    words = []
    for end in range(osr - 1, len(values), osr):
        total = int(full[end])
        word = total >> shift
        words.append(min(word, 32767))
    return words


def words_mean_mv(words):
    """Mean reading of decimator words at code 32, by the trim's own arithmetic."""
    try:
        return load_gain_word().reading_mv(words)
    except ValueError as error:
        raise measure.MeasureError(str(error)) from None


def blackman_harris(length):
    n = np.arange(length)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    phase = 2 * np.pi * n / length
    return a[0] - a[1] * np.cos(phase) + a[2] * np.cos(2 * phase) - a[3] * np.cos(3 * phase)


def sndr_db(samples, signal_bin, band_bin, half_width=SIGNAL_HALF_WIDTH):
    """SNDR in the band from a 4-term Blackman-Harris spectrum of a coherent sine."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 4 * band_bin:
        raise measure.MeasureError(f"need a record of at least {4 * band_bin} samples")
    if not np.all(np.isfinite(samples)):
        raise measure.MeasureError("record holds a value that is not finite")
    if not half_width < signal_bin < band_bin - half_width:
        raise measure.MeasureError(f"signal bin {signal_bin} does not lie inside the band of {band_bin} bins")
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * blackman_harris(len(samples)))) ** 2
    signal = spectrum[signal_bin - half_width:signal_bin + half_width + 1].sum()
    noise_bins = [b for b in range(half_width + 1, band_bin + 1) if abs(b - signal_bin) > half_width]
    # Fill the bins under the signal and DC with the mean noise bin. A harmonic in the band
    # is then counted a little more than once, which errs low.
    noise = spectrum[noise_bins].sum() * band_bin / len(noise_bins)
    if noise <= 0 or signal <= 0:
        raise measure.MeasureError("spectrum holds no signal or no noise")
    return 10 * math.log10(signal / noise), spectrum


def peak_sndr(points):
    """The (SNDR, level, spectrum) point of highest SNDR."""
    if not points:
        raise measure.MeasureError("no SNDR point")
    return max(points, key=lambda point: point[0])


def worst_error_pct_fs(readings):
    """Largest |reading - ideal| over (reading, ideal) pairs in mV, in per cent of full scale."""
    if not readings:
        raise measure.MeasureError("no reading")
    return max(abs(reading - ideal) for reading, ideal in readings) / measure.FULL_SCALE_MV * 100


def recovery_cycles(bits, release, reference_mv, band_mv, hold=RECOVERY_HOLD):
    """Cycles after release until every later sinc2 reading within hold stays inside the band."""
    window = measure.WINDOW
    last = len(bits) - window
    if release + hold > last:
        raise measure.MeasureError("record ends before the hold after release")
    readings = [measure.reading_mv(measure.sinc2_mean(bits, start, window)) for start in range(release, last + 1)]
    for offset in range(len(readings) - hold):
        if all(abs(value - reference_mv) <= band_mv for value in readings[offset:offset + hold + 1]):
            return offset
    raise measure.MeasureError("the reading never stays inside the band")


def load_gain_word():
    try:
        sys.path.insert(0, os.path.join(ROOT, "trim"))
        import gain_word
    except ImportError as error:
        raise BenchError(f"trim/gain_word.py cannot be imported ({error}), so the gain cannot be trimmed") from None
    return gain_word


def trim_gain_word(zero_words, plus_words, table):
    return load_gain_word().gain_word(zero_words, plus_words, TRIM_APPLIED_MV, table)


# bench

def model_figures(image, params_path, table, folder, spectrum=True):
    """SNDR sweep, overload tracking and recovery on one parameter file."""
    figures = {}
    cpu = 0.0
    runs = []
    frequency = SIGNAL_BIN * CLOCK_HZ / SPECTRUM_CYCLES
    if spectrum:
        for level in SWEEP_DBFS:
            amplitude = measure.FULL_SCALE_MV * 10 ** (level / 20)
            runs.append({"name": f"sine_{-level:g}dbfs", "cycles": SPECTRUM_SETTLE + SPECTRUM_CYCLES,
                         "amplitude_mv": amplitude, "frequency_hz": frequency})
    overload_cycles = (START_WORDS + OVERLOAD_WORDS) * OSR
    for code in OVERLOAD_CODES:
        for sign in (1, -1):
            runs.append({"name": f"overload_{code}_{'plus' if sign > 0 else 'minus'}", "cycles": overload_cycles,
                         "vin_mv": sign * OVERLOAD_MV, "trim": code})
    recovery_total = RECOVERY_OVERLOAD_CYCLES + RECOVERY_SPAN
    for sign in (1, -1):
        runs.append({"name": f"recovery_{'plus' if sign > 0 else 'minus'}", "cycles": recovery_total,
                     "vin_mv": sign * RECOVERY_MV, "step_cycle": RECOVERY_OVERLOAD_CYCLES,
                     "step_mv": RECOVERY_TARGET_MV})
    runs.append({"name": "reference", "cycles": recovery_total, "vin_mv": RECOVERY_TARGET_MV})
    bits, cpu = run_model(image, params_path, folder, runs)

    # Peak SNDR over the amplitude sweep
    if spectrum:
        band_bin = int(BAND_HZ * SPECTRUM_CYCLES / CLOCK_HZ)
        points = []
        for level in SWEEP_DBFS:
            name = f"sine_{-level:g}dbfs"
            samples = [2 * bit - 1 for bit in bits[name][SPECTRUM_SETTLE:]]
            value, power = sndr_db(samples, SIGNAL_BIN, band_bin)
            print(f"model: {level:g} dBFS, SNDR estimate {value:.2f} dB", flush=True)
            points.append((value, level, power))
        best = peak_sndr(points)
        figures["sndr_db"] = best[0]
        figures["sndr_peak_dbfs"] = best[1]
        with open(os.path.join(folder, "spectrum.txt"), "w") as handle:
            corner = os.environ.get("SIGNOFF_CORNER", "?")
            handle.write(f"# model output spectrum, corner {corner}, at {best[1]:g} dBFS, {SPECTRUM_CYCLES} cycles, "
                         f"4-term Blackman-Harris, SNDR estimate {best[0]:.2f} dB in {BAND_HZ:g} Hz\n")
            handle.write("# frequency_hz power_db\n")
            scale = (np.sum(blackman_harris(SPECTRUM_CYCLES)) / 2) ** 2
            for index, value in enumerate(best[2]):
                handle.write(f"{index * CLOCK_HZ / SPECTRUM_CYCLES:.4f} {10 * math.log10(value / scale + 1e-30):.3f}\n")

    # Overload tracking against the model's own gain at +25 mV, scaled to each code
    reference = measure.reading_mv(measure.sinc2_mean(bits["reference"], RECOVERY_OVERLOAD_CYCLES,
                                                      measure.WINDOW))
    gain = reference / RECOVERY_TARGET_MV
    readings = []
    for code in OVERLOAD_CODES:
        for sign in (1, -1):
            name = f"overload_{code}_{'plus' if sign > 0 else 'minus'}"
            reading = words_mean_mv(sinc3_words(bits[name])[START_WORDS:])
            ideal = sign * OVERLOAD_MV * table[code] * gain
            print(f"model: {sign * OVERLOAD_MV:+g} mV at code {code}, reading {reading:.4f} mV against "
                  f"{ideal:.4f} mV", flush=True)
            readings.append((reading, ideal))
    worst = worst_error_pct_fs(readings)
    figures["overload_error_pct_fs"] = worst

    # Recovery after +-60 mV
    band = RECOVERY_BAND_PCT_FS / 100 * measure.FULL_SCALE_MV
    slowest = 0
    for sign in ("plus", "minus"):
        cycles = recovery_cycles(bits[f"recovery_{sign}"], RECOVERY_OVERLOAD_CYCLES, reference, band)
        print(f"model: recovery from {sign} {RECOVERY_MV:g} mV in {cycles} cycles", flush=True)
        slowest = max(slowest, cycles)
    figures["recovery_cycles"] = slowest
    return figures, cpu


def gain_after_trim(image, trim_params, point_params, trim_table, point_table, folder):
    """Trim at the trim point on decimated words, keep the word, and read the gain at the point."""
    cycles = (START_WORDS + TRIM_WORDS) * OSR
    runs = [{"name": "trim_zero", "cycles": cycles, "vin_mv": 0.0},
            {"name": "trim_plus", "cycles": cycles, "vin_mv": TRIM_APPLIED_MV}]
    bits, cpu = run_model(image, trim_params, os.path.join(folder, "trim"), runs)
    zero = sinc3_words(bits["trim_zero"])[START_WORDS:]
    plus = sinc3_words(bits["trim_plus"])[START_WORDS:]
    # A gain beyond the trim's reach is a result rather than a failed run, so keep code 32
    # and let the row judge the untrimmed gain.
    try:
        code = trim_gain_word(zero, plus, trim_table)
        print(f"model: trim word {code} at 27 C, VDD 1.8 V, VBAT 3.7 V", flush=True)
    except load_gain_word().TrimError as error:
        code = TRIM_CODE
        print(f"model: trim refused ({error}), so code {code} is kept", flush=True)

    runs = [{"name": "point_zero", "cycles": cycles, "vin_mv": 0.0, "trim": code},
            {"name": "point_plus", "cycles": cycles, "vin_mv": TRIM_APPLIED_MV, "trim": code}]
    bits, more = run_model(image, point_params, os.path.join(folder, "point"), runs)
    zero_mv = words_mean_mv(sinc3_words(bits["point_zero"])[START_WORDS:])
    plus_mv = words_mean_mv(sinc3_words(bits["point_plus"])[START_WORDS:])
    gain = (plus_mv - zero_mv) / TRIM_APPLIED_MV
    return abs(gain - 1) * 100, code, cpu + more


def quick(params_path, vin_mv, cycles, folder):
    """Run the model alone from a parameter file and print its sinc2-weighted reading."""
    image, _ = compile_model(os.path.join(folder, "build"))
    bits, cpu = run_model(image, os.path.abspath(params_path), folder,
                          [{"name": "quick", "cycles": cycles, "vin_mv": vin_mv}])
    mean = measure.sinc2_mean(bits["quick"])
    print(f"model_reading_mv = {measure.reading_mv(mean):.4f}")
    print(f"error_pct_fs = {measure.error_pct_fs(mean, vin_mv):.4f}")
    print(f"cpu_seconds = {cpu:.2f}")


def main():
    if len(sys.argv) > 1:
        parser = argparse.ArgumentParser(description="Run the drum-gauge model from a parameter file.")
        parser.add_argument("--params", default=os.path.join(ROOT, "model", "tt.params"))
        parser.add_argument("--vin-mv", type=float, default=25.0)
        parser.add_argument("--cycles", type=int, default=measure.START_CYCLES + measure.WINDOW)
        parser.add_argument("--out", default=os.path.join(ROOT, "build", "model"))
        args = parser.parse_args()
        try:
            quick(args.params, args.vin_mv, args.cycles, args.out)
        except (BenchError, measure.MeasureError) as error:
            raise SystemExit(f"model: {error}")
        return

    started = time.monotonic()
    env = environment()
    folder = env["SIGNOFF_DIR"]
    point = point_of(env)
    cpu = 0.0
    try:
        image, compile_cpu = compile_model(os.path.join(folder, "build"))
        cpu += compile_cpu
        params, table, checks, used = block_parameters(env, point, os.path.join(folder, "point_blocks"))
        cpu += used
        point_params = os.path.join(folder, "point.params")
        write_params(point_params, params, table, f"corner {os.environ.get('SIGNOFF_CORNER', '?')} at "
                     f"{point['temp']:g} C, VDD {point['vdd']:g} V, VBAT {point['vbat']:g} V")
        for name, value in checks.items():
            print(f"{name} = {value:.6g}")

        if point == TRIM_POINT:
            trim_params, trim_table = point_params, table
        else:
            tparams, trim_table, _, used = block_parameters(env, TRIM_POINT, os.path.join(folder, "trim_blocks"),
                                                            "model trim point")
            cpu += used
            trim_params = os.path.join(folder, "trim_point.params")
            corner = os.environ.get("SIGNOFF_CORNER", "?")
            write_params(trim_params, tparams, trim_table,
                         f"corner {corner} at the trim point 27 C, VDD 1.8 V, VBAT 3.7 V")

        # Only the gain error is judged away from the corner's own point, so skip the rest there.
        nominal = nominal_point(os.environ.get("SIGNOFF_CORNER", ""))
        figures = {}
        if nominal is None or nominal == point:
            figures, used = model_figures(image, point_params, table, os.path.join(folder, "runs"))
            cpu += used
        else:
            print("model: away from the corner's own point, so only the gain error is measured", flush=True)
        error, code, used = gain_after_trim(image, trim_params, point_params, trim_table, table,
                                            os.path.join(folder, "gain"))
        cpu += used
    except (BenchError, measure.MeasureError) as error:
        raise SystemExit(f"model: {error}")

    figures["gain_error_pct"] = error
    figures["trim_code"] = code
    for name, value in params.items():
        print(f"param {name} = {value:.6g}")
    print("SNDR and noise figures are estimates: the model's noise is sampling kT/C and the OTA's .noise")
    for name in ("sndr_db", "sndr_peak_dbfs", "gain_error_pct", "trim_code", "overload_error_pct_fs",
                 "recovery_cycles"):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    print(f"cpu_seconds = {cpu:.1f}")
    print(f"wall_seconds = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    main()
