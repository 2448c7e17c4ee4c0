# drum-gauge

drum-gauge is a SKY130 hard macro that digitises the voltage across a battery shunt for a
Bluetooth earbud radio SoC. It is a second-order, single-bit, discrete-time delta-sigma
modulator. A flying-capacitor sampler of g5v0d10v5 transmission gates reverses the shunt
terminals every cycle onto 10 pF sampling capacitors, so the shunt's common mode may sit anywhere
from 0 V to VBAT while the loop runs from the 1.8 V core. Only differential charge reaches the
core, and the first integrator is chopped at Fs/2 to remove its offset and the capacitor
mismatch. The bitstream leaves on one pin, and the reading is the bitstream mean times 75 mV.

```
          VBAT domain             |                 1.8 V core
                                  |
 VSHP --+  HV chopper (Fs/2)      |  bottom-plate     chop_in      chop_out
        +- g5v0d10v5 TGs -- Cs ---+-- switches -- INP1/INN1 -- ota1 -- OUT1 -- integrator2 -- ota2 -- comparator -- BS
 VSHN --+   (10 pF + 6-bit trim)  |                  SUMP/SUMN: CF1, DAC1                 CF2, DAC2
            level_shifter <-------+-- clock_gen <-- CLK (1 MHz)
                                  |      bias --> ota1, ota2, VCMI, VCMO, READY
```

## Results

The transistor-level figures below are ngspice 45 simulations from the clean-clone CI run of
commit a41082e on 2026-12-22 (`signoff run signoff/drum_gauge.toml`, verdict SIGNOFF OPEN:
every row that failed is on the pending list, and the measured misses are `gain_error` and
`model_agreement` at ss_cold). The front end (sampler, HA, HB and CHD level shifters, chop_in
and chop_out) is drawn, and every bench whose deck holds it simulates its Magic extraction
with coupling capacitance: `offset`, `modulator`, `linearity`, `input_cm`, `startup`,
`ota1_loop`, `ota1_settling` and `dac_phases`. Those figures are marked extracted;
the other blocks in them, and every other bench, are schematic with junction areas and the
estimated wire loads of `circuit/wires.sp`. Figures marked model come from the real-number
model (`model/drum_gauge_model.sv`) with parameters that `bench/model.py` takes from block
simulations at the same corner, and figures marked logic from the decimator's own benches.
A row over 6 samples takes the worst of the samples and the run without mismatch.
The datasheet, `doc/datasheet.rst`, describes the macro for its user.

| Figure | Limit | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|---|
| Offset before trim, worst of 6 mismatch samples, CM 0 V to VBAT, DACs idle, integrator2 as fixed capacitors | 150 uV | 24.1 uV | 5.9 uV | 32.7 uV | extracted, `offset` |
| Offset shift, 0 V to VBAT, worst of 6 samples, DACs idle, integrator2 as fixed capacitors | 50 uV | 3.0 uV | 2.8 uV | 0.6 uV | extracted, `offset` |
| Gain spread over common mode, no mismatch, DACs idle, integrator2 as fixed capacitors | 0.1% | 0.009% | 0.044% | 0.013% | extracted, `offset` (calibrate = 1) |
| Whole modulator at +25 mV, CM VBAT - 0.1 V, error | 1% FS | 0.073% | 0.055% | 0.091% | extracted, `modulator` |
| Linearity at -40, 0, +40 mV, CM VBAT/2 | 0.5% FS | 0.018% | | | extracted, `linearity` |
| Model against transistors at +25 mV | 0.2% FS | 0.1999% | 0.382% (open) | 0.145% | model and extracted, `modulator` |
| Peak SNDR in 1 kHz, estimate | 80 dB | 87.0 dB | 88.5 dB | 85.8 dB | model, `model` |
| Gain error after the 27 C trim, worst of 8 points | 0.25% | 0.157% | 0.356% (open) | 0.284% (open) | model, `model` |
| Reading error at +-50 mV, codes 0 and 63, against the model's own gain | 0.5% FS | 0.044% | 0.009% | 0.025% | model, `model` |
| Cycles to recover from +-60 mV (no output clipping in the model) | 256 | 0 | 0 | 0 | model, `model` |
| Decimator failed checks around the model | 0 | 0 | | | logic, `decimator` |
| Decimator unknown outputs after reset | 0 | 0 | | | logic, `reset` |
| Decimator setup and hold slack, slow and fast Liberty, 5% derate | 0 ns | 297.3 / 0.184 ns | | | logic, `flow` |
| Decimator routing, DRC and antenna violations | 0 | 0 | | | logic, `flow` |
| Power, VDD and VBAT | 1.1 mW | 0.494 mW | 0.310 mW | 0.811 mW | extracted, `modulator` |
| Whole modulator, cycles whose DAC charge disagrees with BS | 0 | 0 | 0 | 0 | extracted, `modulator` |
| Whole modulator, BS after CLK rises | 50 ns | 2.8 ns | 6.0 ns | 2.0 ns | extracted, `modulator` |
| ota1 phase margin, real load | 60 deg | 96.4 | 97.7 | 95.4 | extracted, `ota1_loop` |
| ota1 CM-loop phase margin, real load | 60 deg | 74.1 | 75.9 | 72.4 | extracted, `ota1_loop` |
| ota1 settling to 0.01% | 400 ns | 240 ns | 271 ns | 193 ns | extracted, `ota1_settling` |
| ota1 CMFB start-up, VBAT up first | 5 us | 3.0 us | 4.0 us | 2.0 us | extracted, `startup` |
| ota2 phase margin, real load | 60 deg | 84.2 | 84.5 | 83.8 | schematic, `ota2_loop` |
| ota2 CM-loop phase margin, real load | 60 deg | 68.6 | 67.7 | 69.6 | schematic, `ota2_loop` |
| ota2 CMFB start-up, VBAT up first | 5 us | 2.0 us | 4.0 us | 2.0 us | extracted, `startup` |
| Bias start-up, 1 us ramp | 5 us | 1.04 us | 1.25 us | 0.75 us | extracted, `startup` |
| VBAT current with VDD at 0 V | 1 uA | -0.002 uA | 0.000 uA | 0.008 uA | extracted, `startup` |
| Both DAC reference switches on, VBAT up first, CLK from 0.5 us after the start of a 1 us VDD ramp (fails when READY rises shortly before a CLK rising edge, see below) | 0 ns | 0 | 0 | 0 | extracted, `startup` |
| Both DAC reference switches on, from the operating point | 0 ns | 0 | 0 | 0 | extracted, `dac_phases` |
| Bias and READY after a 1 ms ramp, from VDD at 1.62 V | 5 us | 0 (settled) | 0 (settled) | 0 (settled) | schematic, `startup_slow` |
| READY from the zero-current state | 5 us | 1.07 us | 1.02 us | 1.01 us | schematic, `startup_zero` |
| Level shifter delay, every VDD and VBAT pair | 20 ns | 6.3 ns | 6.1 ns | 6.3 ns | schematic, `level_shifter` |
| HV TG on-resistance at 1.5 V, VBAT 3.0 V | 2 kohm | 0.46 kohm | 0.50 kohm | 0.43 kohm | schematic, `tg_ron` |
| Core-side plate stress | 1.98 V | 0.70 V | 0.81 V | 0.59 V | schematic, `sampler_stress` |
| Gap after phase 1 less the shifter delay | 5 ns | 22.2 ns | 27.4 ns | 16.8 ns | schematic, `clock_gen` |
| chop_out lag behind chop_in | 3 ns | 8.2 ns | 11.8 ns | 6.2 ns | schematic, `clock_gen` |
| Gap after phase 2 | 10 ns | 38.6 ns | 52.5 ns | 30.9 ns | schematic, `clock_gen` |
| Fs/2 toggle dead time | 1 ns | 2.3 ns | 3.4 ns | 2.1 ns | schematic, `clock_gen` |
| Chopper slips over 300 cycles, 6 samples | 0 | 0 | 0 | 0 | schematic, `chop_slip` |
| Integrator switch on-resistance | 1 kohm | 0.40 kohm | 0.57 kohm (0.81 at 85 C) | 0.34 kohm | schematic, `switches` |
| Thin right-plate switch overdrive | 0.15 V | 0.63 V | 0.39 V | 0.88 V | extracted, `input_cm` |
| ota1 tail headroom | 0 V | 0.57 V | 0.35 V | 0.73 V | extracted, `input_cm` |
| Comparator wrong bits, 1 uV or more past the trip point, 6 samples | 0 | 0 | 0 | 0 | schematic, `comparator` |
| Comparator trip point after either bit, no mismatch | 1000 uV | 0.011 uV | 0.050 uV | 0.015 uV | schematic, `comparator` |
| Comparator trip-point search bracket, 6 samples | 0.25 uV | 0.195 uV | 0.198 uV | 0.178 uV | schematic, `comparator` |
| Comparator decision complete before P1 rises, 6 samples | 10 ns | 33.2 ns | 40.4 ns | 27.0 ns | schematic, `comparator` |
| BS after CLK rises, comparator alone, 6 samples | 50 ns | 3.4 ns | 8.6 ns | 2.5 ns | schematic, `comparator` |
| Comparator outputs disagreeing with its latch, 6 samples | 0 | 0 | 0 | 0 | schematic, `comparator` |
| Gated NOR output, StrongARM held metastable | 0.1 V | 0.8 mV | 0.4 mV | 2.6 mV | schematic, `comparator_levels` |

The start-up rows come from `startup`, which holds VBAT and the shunt up before VDD ramps from
0 V in 1 us, and starts CLK 0.5 us after the start of the ramp. That is one alignment of READY
against CLK, and READY is not synchronised to CLK. When READY rises shortly before a CLK rising
edge, both reference switches of a DAC capacitor were seen on together for a few nanoseconds,
so the row of both DAC reference switches from the supply ramp fails there. The supply order
that the start-up rows need is given in the datasheet's power-up section.

The offset deck runs at ngspice's default reltol, where its figures are not converged. At tt,
mismatch sample 2, it reads -7.3 uV where the same run reads +8.8 uV at reltol 1e-4, so the
offset rows above can be about 15 uV off. `signoff/pending` lists this as `offset_convergence`.

The sign-off corners are tt (1.8 V, 27 C, VBAT 3.7 V), ss_cold (1.62 V, -40 C, VBAT 3.0 V)
and ff_hot (1.98 V, 85 C, VBAT 5.0 V). Rows that are not met, and parts of the specification
that are not built, stand in `signoff/pending` with their figures and reasons. CI prints that
list on every run.

The front end alone is signed off by `signoff run signoff/front_end.toml` (SIGNOFF PASS in the
same CI run): DRC clean in Magic and KLayout, LVS matched, and the HV gate coupling at the
summing nodes, referred to the input, at 0.004 to 0.012 uV against 20 uV (`hv_coupling`,
extracted). Its cell is 90,712 um² (about 368 by 245 um); `doc/front_end_layout.png` shows it,
drawn by `make layout-png`. Each block's shortest bench also ran at six crossed corners outside
CI (`make crossed`), all rows met; the table is in `doc/crossed_corners.rst`.

## Quick start

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45, Python 3 with numpy and pytest, and the
sign-off command `signoff`, which the project needs as a tool but does not contain. On a fresh
machine:

```
make layout  # draws the front end into build/layout/front_end.gds (every target below builds it first)
make sim     # the whole modulator at tt, +25 mV at common mode VBAT - 0.1 V, prints the reading (about 20 minutes)
make test    # unit tests, then signoff run on every configuration in signoff/
make crossed # each block's shortest bench at six crossed corners, outside CI (about 15 minutes on 2 cores)
make model   # the real-number model alone from model/tt.params at +25 mV (seconds)
make trim SHUNT_ERROR_PCT=3   # production trim on the model and decimator, word in build/trim/gain_word.txt
make decimator   # the decimator's bench around the model and its reset test in Icarus (seconds)
make flow    # the decimator through the stock OpenROAD flow (about 3 minutes on 2 cores)
make model-params   # regenerate model/tt.params and doc/model_spectrum.png from block simulations at tt
```

`make sim` prints the cycles done every 20 cycles while ngspice runs. The model and the
decimator need Icarus Verilog (`iverilog`, `vvp`), the flow needs Yosys, OpenROAD and the
OpenROAD flow scripts under `$FLOW_HOME`, and the plot scripts need matplotlib.

`make bench BENCH=offset CORNER=ss_cold` runs one bench at one corner. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Pins

| Pin | Direction | Range | Note |
|---|---|---|---|
| VSHP, VSHN | input | 0 V to VBAT, +-50 mV differential | Shunt terminals, full scale +-50 mV |
| VBAT | supply | 3.0 to 5.0 V | Level shifters and HV switches |
| VDD, VSS | supply | 1.62 to 1.98 V | Core |
| CLK | input | 1 MHz, 1.8 V logic | High is phase 1 |
| VREFP, VREFN | input | 1.15 V and 0.65 V | Reference from the chip |
| TRIM[5:0] | input | static, 1.8 V logic | Gain word, code 32 nominal, 0.19% a step |
| BS | output | 1.8 V logic | Bitstream, changes within 50 ns after CLK rises (at most 8.6 ns in the comparator bench, 6.0 ns in the whole modulator); sample it on the falling edge |

## Blocks

Each block is one hand-written SPICE subcircuit in `circuit/`, and `circuit/drum_gauge.sp` holds
only instances.

| Cell | Contents |
|---|---|
| bias | Constant-gm reference on res_high_po with a start-up branch, sinks for both OTAs, VCMI (0.5 V) and VCMO (0.9 V), READY |
| clock_gen | Non-overlapping phases from RC delays (40 ns gap after phase 1, 39 ns after phase 2 at tt), Fs/2 toggle of clocked inverters whose master and slave enables never overlap, chopper phases, DAC gating held low until READY, a comparator strobe pulse of 9 to 16 ns from the end of phase 2, 97 MOSFETs |
| level_shifter | Cross-coupled 1.8 V to VBAT shifter with current-limited pull-ups and keepers that hold it at the rails with VDD off, eight instances |
| front_end | The drawn cell: sampler, the HA, HB and CHD level shifters, chop_in and chop_out (`layout/front_end.tcl`) |
| sampler | Four g5v0d10v5 TGs with PMOS wells on the left plates, Cs of 18 unit MIMs plus a 6-bit trim, trim plates tied to VCMI when unselected, clamps to VDD |
| chop_in, chop_out | Thin-NMOS chopper at VCMI, VBAT-gated g5v0d10v5 chopper at VCMO |
| ota1, ota2 | Folded cascode with lvt PMOS input pair and switched-capacitor CMFB held at its working point until READY |
| integrator1 | CF1 10 pF a side, DAC1 1.5 pF a side, summing nodes held at VCMI until READY |
| integrator2 | Cs2 1.5 pF, CF2 3 pF, DAC2 0.5 pF a side |
| comparator | StrongARM with a gated NOR latch that can change only inside the strobe pulse; BS, D and DB all come from that latch |

## Run times

`.ci/run` on a clean clone with an empty HOME, on 2026-12-22 on 8 cores at commit 89317c9,
took 32.1 minutes of wall time and 232.4 CPU minutes summed over its processes (user 230.3, sys
2.1): the whole of `make test`, with the extracted front end, the model, the decimator and its
flow. Nothing else ran on the machine. In the same run the whole-modulator run at tt
(`modulator`, +25 mV) took 17.5 CPU minutes and 24.3 minutes of wall time, against its bench's
time-out of 120. Its circuit and benches are those of commit a41082e, whose run, with `make
dac-agreement` beside it on one core for 35 minutes, took 41.3 minutes and 271.4 CPU minutes;
that run gave the results above, and this one the same readings. Both are over the 200 CPU
minutes allowed on any machine and over the 30 minutes that CI aims at, and a 2-core machine as
fast would take about 116 minutes, close to CI's limit of 120. `signoff/pending` lists this as
`run_time`, and the attempts are in `doc/failures.rst` (Run time over its budget).

Where the CPU minutes went in the run at 89317c9: the six whole-modulator runs 106.2, from the
benches' own reports (`modulator` 17.5, 19.1 and 18.6 at tt, ss_cold and ff_hot, `linearity`
17.1, 16.9 and 16.9 at -40, 0 and +40 mV). Their decks run at `reltol=1e-5` from 10 ns before
each CLK rise to 30 ns after it, where the comparator is strobed, and from 20 to 80 ns after
each CLK fall, where P2 rises, and at 1e-4 over the rest of the cycle; at the default reltol the
solver flipped the comparator's latches (`doc/failures.rst`, Comparator latches flipped by the
whole-modulator deck's tolerances). Side by side under the same load, 1e-5 around the strobe
alone took about 30% less CPU than 1e-5 throughout over 80 cycles with the window to 70 ns,
and about 10% less again with the window to 30 ns. The model bench took 39.1
(27 runs, each simulating its blocks at the point and, away from the corner's own point, again
at the 27 C trim point). The rest, about 87, is the offset, chopper-slip, comparator and
settling benches, the decimator's flow, the planted faults and the unit tests, and was not
split further.

Machines of this kind differ in speed. With the decks at 1e-5 throughout, the clean-clone run
at commit 5c2e2ed on 2026-12-21 took 829.9 CPU minutes and 122.2 minutes on another 8-core
machine, 76.8 CPU minutes of them in the tt modulator run, about 2.6 times what the same deck
takes on the machine above; the one at cbe5ef0 took 442.5 CPU minutes and 71.2 minutes, 44.7 in
the tt modulator run.

The circuit has 440 MOSFETs.

## Files

| Folder | Contents |
|---|---|
| circuit/ | Block subcircuits, the top level and the estimated wire loads |
| bench/ | ngspice decks, the whole-modulator commands and the scripts that compute figures |
| signoff/ | The sign-off configuration, the copy of the locked limits, and the pending list |
| layout/ | The Magic Tcl script that draws the front end from the kit's device generators, and the script of its picture |
| crossed/ | The crossed-corner configuration, outside CI, and the converter of its table |
| model/ | The real-number model, its run harness, the generated parameters at tt and the spectrum plot script |
| rtl/ | The sinc3 decimator |
| tb/ | The decimator's testbench around the model, its reset test and their runner |
| flow/ | The decimator's OpenROAD flow configuration, constraints and script |
| trim/ | The production trim on the model and decimator, and its arithmetic |
| tests/ | Unit tests of the figure scripts, the fits, the trim and the flow reader, the offset bench's known-offset test, and the planted faults |
| doc/ | Datasheet, design review table, failure notes, crossed-corner results, plots and their scripts |

The design review and how each finding is covered are in `doc/design_review.rst`, the design
failures met so far, with their causes and fixes, in `doc/failures.rst`, and the crossed corners
in `doc/crossed_corners.rst`. GDS, extraction and waveforms are built into `build/` and are not
kept in git.
