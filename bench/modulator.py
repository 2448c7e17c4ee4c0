#!/usr/bin/env python3
"""Whole drum-gauge modulator on transistors"""

import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import model  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CYCLES = measure.START_CYCLES + measure.WINDOW
PERIOD = 1e-6
FIRST_RISE = 0.5e-6
PROGRESS_CYCLES = 20
# reltol in two windows of each cycle, where the comparator is strobed and where P2 rises, and
# over the rest of the cycle; each window's start and end from CLK's rise
TIGHT_RELTOL = 1e-5
LOOSE_RELTOL = 1e-4
STROBE_WINDOW = (-10e-9, 30e-9)
P2_WINDOW = (520e-9, 580e-9)
POLL_SECONDS = 2.0
# ngspice's reference-value lines are left on, so that the log shows how far the run is.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set numdgt=10
set ngbehavior=hsa
"""
REFERENCE = re.compile(rb"Reference value\s*:\s*([0-9.eE+-]+)")

DECK = """drum-gauge whole modulator, {vin_mv} mV at {vcm} V common mode
.include {header}
.include {netlist}
.include {root}/circuit/wires.sp
.include {root}/circuit/drum_gauge.sp

* supplies
VDD vdd 0 {vdd}
VBAT vbat 0 {vbat}

* shunt terminals through 10 ohm, 100 nF across the pins
VSHP shunt_p 0 {vshp}
VSHN shunt_n 0 {vshn}
RSHP shunt_p vshp 10
RSHN shunt_n vshn 10
CSHUNT vshp vshn 100n

* 1 MHz clock through 50 ohm, 2 ns edges
VCLK clock 0 PULSE(0 {vdd} {first_rise} 2n 2n 498n 1u)
RCLK clock clk 50

* reference through 50 ohm
VREFP reference_p 0 1.15
VREFN reference_n 0 0.65
RREFP reference_p vrefp 50
RREFN reference_n vrefn 50

* trim word
{trim}

* bitstream pin load
CBS bs 0 50f

XDUT vshp vshn vbat vdd 0 clk vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 bs drum_gauge

* damped trapezoidal rule, and trtol = 20 to let the step grow between edges, as in the offset
* deck. Device bypass is not used: it ran a third faster but read 0.34 mV at zero input.
* The comparator's strobe ends within about 20 ns after CLK rises, and P2 rises about 45 ns
* after CLK falls. There reltol is 1e-5, so that the decisions are the circuit's: at the
* default 1e-3 the step control does not see the latch nodes, whose charge lies below chgtol,
* so steps of 1 to 9 ns cross the strobe's and P1's edges and Newton lands the StrongARM or the
* held latch in its other state (7 cycles of 280 whose DAC disagreed with BS at ss, -40 C,
* 1.98 V, 5.0 V and -40 mV). At 1e-4 the held latch still changed as the strobe fell, and, with
* 1e-4 outside the strobe's window, in a step of 1.6 ns just before P2 rose (2 cycles of 280 at
* that point). The .control block below sets reltol 1e-5 from 10 ns before each CLK rise to
* 30 ns after it and from 20 to 80 ns after each CLK fall, and 1e-4 over the rest of the cycle.
.options klu xmu=0.45 trtol=20 reltol=1e-4
.save v(bs) v(clk) v(xdut.dph) v(xdut.dnh) i(VDD) i(VBAT) {probes}
.tran 10n {stop} 0 50n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* reltol 1e-4 up to the first window, then in each cycle 1e-5 inside the two windows and 1e-4
* outside them; the last CLK rise, after the judged cycles, has its strobe's window alone. The
* transient stops at the first step past each bound.
let cycle = 0
let bound = {first_rise} + {strobe_start}
stop when time > $&bound
run
while cycle <= {cycles}
  let rise = {first_rise} + cycle * {period}
  let bound = rise + {strobe_end}
  option reltol={tight_reltol}
  delete all
  stop when time > $&bound
  resume
  option reltol={loose_reltol}
  delete all
  if cycle < {cycles}
    let bound = rise + {p2_start}
    stop when time > $&bound
    resume
    let bound = rise + {p2_end}
    option reltol={tight_reltol}
    delete all
    stop when time > $&bound
    resume
    let bound = rise + {period} + {strobe_start}
    option reltol={loose_reltol}
    delete all
    stop when time > $&bound
  end
  resume
  let cycle = cycle + 1
end
meas tran vdd_current avg i(VDD) from={window_start} to={window_stop}
meas tran vbat_current avg i(VBAT) from={window_start} to={window_stop}
echo "vdd_current_a = $&vdd_current"
echo "vbat_current_a = $&vbat_current"
wrdata {waves} {waves_columns}
.endc
.end
"""

PROBES = "v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) v(xdut.ready)"
WAVES = ["v(bs)", "v(clk)", "v(xdut.dph)", "v(xdut.dnh)"]

# The first cycle follows the operating point, where the comparator's latch sits at mid-rail.
JUDGED_FROM = 1


def trim_lines(code, vdd):
    lines = []
    for bit in range(6):
        level = "vdd" if code >> bit & 1 else "0"
        lines.append(f"RTRIM{bit} trim{bit} {level} 1k")
    return "\n".join(lines)


def environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VBAT"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"modulator: {', '.join(missing)} not set; run through signoff")
    return {name: os.environ[name] for name in needed}


def simulated_time(path):
    """Last reference value (simulated time) that ngspice has written to its log, or None."""
    try:
        with open(path, "rb") as handle:
            handle.seek(max(0, os.path.getsize(path) - 4096))
            found = REFERENCE.findall(handle.read())
    except OSError:
        return None
    for text in reversed(found):
        try:
            return float(text)
        except ValueError:
            continue
    return None


def wait_with_progress(child, log_path, tag):
    """Wait for ngspice, printing the cycles done every PROGRESS_CYCLES."""
    reported = 0
    while True:
        pid, status, usage = os.wait4(child.pid, os.WNOHANG)
        if pid:
            return status, usage
        time.sleep(POLL_SECONDS)
        now = simulated_time(log_path)
        if now is None:
            continue
        done = int((now - FIRST_RISE) / PERIOD)
        if done >= reported + PROGRESS_CYCLES:
            reported = done - done % PROGRESS_CYCLES
            print(f"modulator {tag}: {min(done, CYCLES)} of {CYCLES} cycles", flush=True)


def simulate(tag, vin_mv, vcm, trim_code=32, env=None):
    """Run one whole-modulator transient and return its bits and supply figures."""
    env = env or environment()
    folder = os.path.join(env["SIGNOFF_DIR"], tag)
    os.makedirs(folder, exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])
    vbat = float(env["SIGNOFF_VBAT"])
    deck = DECK.format(
        vin_mv=vin_mv, vcm=vcm, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
        root=ROOT, vdd=vdd, vbat=vbat, vshp=vcm + vin_mv * 5e-4, vshn=vcm - vin_mv * 5e-4,
        first_rise=FIRST_RISE, cycles=CYCLES, period=PERIOD, strobe_start=STROBE_WINDOW[0],
        strobe_end=STROBE_WINDOW[1], p2_start=P2_WINDOW[0], p2_end=P2_WINDOW[1],
        tight_reltol=TIGHT_RELTOL, loose_reltol=LOOSE_RELTOL,
        trim=trim_lines(trim_code, vdd), probes=PROBES,
        stop=FIRST_RISE + CYCLES * PERIOD + 0.1e-6,
        window_start=FIRST_RISE + measure.START_CYCLES * PERIOD,
        window_stop=FIRST_RISE + CYCLES * PERIOD, waves="waves.txt",
        waves_columns=" ".join(WAVES + PROBES.split()))
    with open(os.path.join(folder, "modulator.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    print(f"modulator {tag}: {vin_mv} mV at {vcm:.3f} V, trim {trim_code}, {CYCLES} cycles", flush=True)
    started = time.monotonic()
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        child = subprocess.Popen(["ngspice", "-b", "modulator.sp"], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT)
        status, usage = wait_with_progress(child, os.path.join(folder, "ngspice.log"), tag)
        status = os.waitstatus_to_exitcode(status)
    cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60
    wall_minutes = (time.monotonic() - started) / 60
    print(f"modulator {tag}: ngspice took {cpu_minutes:.2f} CPU minutes, {wall_minutes:.2f} minutes of wall time",
          flush=True)
    text = open(os.path.join(folder, "ngspice.log")).read()
    if status != 0 or "vdd_current_a = " not in text:
        raise SystemExit(f"modulator {tag}: ngspice failed (status {status}), see {folder}/ngspice.log")
    figures = {}
    for line in text.splitlines():
        if line.startswith(("vdd_current_a = ", "vbat_current_a = ")):
            name, value = line.split(" = ")
            try:
                figures[name] = float(value)
            except ValueError:
                raise SystemExit(f"modulator {tag}: measure {name} failed, see {folder}/ngspice.log")
    try:
        figures.update(waveform_figures(os.path.join(folder, "waves.txt"), vdd, vbat))
    except measure.MeasureError as error:
        raise SystemExit(f"modulator {tag}: {error}")
    figures["power_mw"] = -(vdd * figures["vdd_current_a"] + vbat * figures["vbat_current_a"]) * 1e3
    figures["mean"] = measure.sinc2_mean(figures["bits"])
    figures["cpu_minutes"] = cpu_minutes
    return figures


def waveform_figures(path, vdd, vbat):
    """Bits, DAC/BS disagreements, gate delays and BS delays from a run's waves file."""
    waves = measure.read_named_columns(path, WAVES)
    times, clock, bs = waves["time"], waves["v(clk)"], waves["v(bs)"]

    # BS moves just after CLK rises, so sample it where CLK falls.
    bits = measure.sample_bits(times, bs, FIRST_RISE + PERIOD / 2, PERIOD, CYCLES, vdd / 2)

    # DAC gates against BS, and BS timing
    disagreements, gate_delays = measure.dac_disagreements(
        times, clock, bs, waves["v(xdut.dph)"], waves["v(xdut.dnh)"], vdd, vbat, first=JUDGED_FROM)
    if {phase for _, phase, _ in gate_delays} != {"phase 1", "phase 2"}:
        raise measure.MeasureError("no DAC gate rises before its window in one phase, so its window is not checked")
    latest = {}
    for cycle, phase, delay in gate_delays:
        if phase not in latest or delay > latest[phase][1]:
            latest[phase] = (cycle, delay)
    return {"bits": bits, "disagreements": disagreements, "gate_delays": latest,
            "bs_delays": measure.bs_delays(times, clock, bs, vdd, first=JUDGED_FROM)}


def model_reading(vin_mv, cycles=CYCLES):
    """Block simulations at this corner, then the model at the same input, weighted as the transistors."""
    env = model.environment()
    folder = os.path.join(env["SIGNOFF_DIR"], "model")
    point = model.point_of(env)
    params, table, _, cpu = model.block_parameters(env, point, os.path.join(folder, "blocks"), "modulator model")
    params_path = os.path.join(folder, "point.params")
    model.write_params(params_path, params, table, f"corner {os.environ.get('SIGNOFF_CORNER', '?')} at "
                       f"{point['temp']:g} C, VDD {point['vdd']:g} V, VBAT {point['vbat']:g} V")
    image, compile_cpu = model.compile_model(os.path.join(folder, "build"))
    runs = [{"name": "plus25", "cycles": cycles, "vin_mv": vin_mv}]
    bits, run_cpu = model.run_model(image, params_path, os.path.join(folder, "runs"), runs, "modulator model")
    return measure.sinc2_mean(bits["plus25"]), cpu + compile_cpu + run_cpu


def report_timing(result, tag):
    """Print the DAC/BS disagreements and the longest BS delays; return the count and the worst delay in ns."""
    for cycle, reason in result["disagreements"]:
        print(f"{tag}: disagreement in cycle {cycle}, {reason}")
    longest = sorted(result["bs_delays"], key=lambda item: item[1], reverse=True)[:5]
    listed = ", ".join(f"{delay * 1e9:.2f} ns (cycle {cycle})" for cycle, delay in longest)
    print(f"{tag}: {len(result['bs_delays'])} changes of BS, the longest after CLK rose {listed}")
    for phase, edge in (("phase 1", "rose"), ("phase 2", "fell")):
        cycle, delay = result["gate_delays"][phase]
        print(f"{tag}: latest {phase} DAC gate {delay * 1e9:.2f} ns after CLK {edge} (cycle {cycle})")
    _, delay = measure.worst_delay(result["bs_delays"])
    return len(result["disagreements"]), delay * 1e9


def main():
    env = environment()
    vbat = float(env["SIGNOFF_VBAT"])
    vin_mv = float(os.environ.get("DRUM_GAUGE_VIN_MV", "25"))
    result = simulate("plus25", vin_mv, vbat - 0.1, env=env)
    print("bits: " + "".join(str(bit) for bit in result["bits"]))
    print(f"mean = {result['mean']:.5f}")
    print(f"reading_mv = {measure.reading_mv(result['mean']):.4f}")
    print(f"error_pct_fs = {abs(measure.error_pct_fs(result['mean'], vin_mv)):.4f}")
    print(f"power_mw = {result['power_mw']:.4f}")
    print(f"cpu_minutes = {result['cpu_minutes']:.2f}")
    disagreements, delay_ns = report_timing(result, f"modulator at {vin_mv:+g} mV")
    print(f"dac_disagreements = {disagreements}")
    print(f"bs_delay_ns = {delay_ns:.2f}")

    # Model at the same input
    try:
        model_mean, model_cpu = model_reading(vin_mv)
    except (model.BenchError, measure.MeasureError) as error:
        raise SystemExit(f"modulator: model comparison failed: {error}")
    gap = abs(measure.reading_mv(model_mean) - measure.reading_mv(result["mean"])) / measure.FULL_SCALE_MV * 100
    print(f"model_reading_mv = {measure.reading_mv(model_mean):.4f}")
    print(f"model_gap_pct_fs = {gap:.4f}")
    print(f"model_cpu_seconds = {model_cpu:.1f}")


if __name__ == "__main__":
    main()
