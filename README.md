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

Every figure below is a transistor-level schematic simulation in ngspice 45 with junction areas
and the estimated wire loads of `circuit/wires.sp`. None is from an extracted layout yet, and
the model, decimator and trim do not exist yet. The run that made each figure is named in the
last column.

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Whole modulator at +25 mV, CM VBAT - 0.1 V, error | 1% FS | 0.055% | 0.055% | 0.018% | `modulator`, schematic |
| Linearity at -40, 0, +40 mV, CM VBAT/2 | 0.5% FS | 0.24% | | | `linearity`, schematic |
| Power, VDD and VBAT | 1.1 mW | 0.485 mW | | | `modulator`, schematic |
| Offset before trim, worst of 6 mismatch samples | 150 uV | 13.2 uV | 7.4 uV | 87.0 uV | `offset`, schematic |
| Offset shift, 0 V to VBAT | 50 uV | 1.0 uV | 1.0 uV | 83.8 uV (missed) | `offset`, schematic |
| Gain spread over common mode, no mismatch | 0.1% | 0.009% | 0.003% | 0.004% | `offset`, schematic |
| ota1 phase margin, smaller network | 60 deg | 87.7 | 88.0 | 87.3 | `ota1_loop`, schematic |
| ota1 CM-loop phase margin | 60 deg | 92.5 | 89.4 | 95.6 | `ota1_loop`, schematic |
| ota1 settling to 0.01% | 400 ns | 185 ns | 268 ns | 141 ns | `ota1_settling`, schematic |
| ota1 CMFB start-up | 5 us | 10.0 us (missed) | 7.5 us (missed) | never (missed) | `startup`, schematic |
| ota2 phase margin | 60 deg | 89.7 | 89.7 | 89.8 | `ota2_loop`, schematic |
| ota2 CMFB start-up | 5 us | 3.5 us | never (missed) | never (missed) | `startup`, schematic |
| Bias start-up, 1 us ramp | 5 us | 0.99 us | 1.34 us | 0.88 us | `startup`, schematic |
| Bias and READY after a 1 ms ramp, from VDD at 1.62 V | 5 us | 0 (settled) | 0 (settled) | 0 (settled) | `startup_slow`, schematic |
| READY from the zero-current state | 5 us | 1.07 us | 1.02 us | 1.01 us | `startup_zero`, schematic |
| Level shifter delay, every VDD and VBAT pair | 20 ns | 3.6 ns | 3.7 ns | 3.4 ns | `level_shifter`, schematic |
| HV TG on-resistance at 1.5 V, VBAT 3.0 V | 2 kohm | 0.46 kohm | 0.50 kohm | 0.43 kohm | `tg_ron`, schematic |
| Core-side plate stress | 1.98 V | 0.73 V | 0.85 V | 0.62 V | `sampler_stress`, schematic |
| Gap after phase 1 less the shifter delay | 5 ns | 30.8 ns | 39.7 ns | 23.7 ns | `clock_gen`, schematic |
| chop_out lag behind chop_in | 3 ns | 5.2 ns | 7.4 ns | 3.8 ns | `clock_gen`, schematic |
| Integrator switch on-resistance | 1 kohm | 0.50 kohm | 0.71 kohm | 0.40 kohm | `switches`, schematic |

The figures are from the `signoff run signoff/drum_gauge.toml` inside the clean-clone CI run
described under Run times, on the schematic at all three corners, with six fixed-seed mismatch
samples for the offset rows. The sign-off corners are tt (1.8 V, 27 C, VBAT 3.7 V), ss_cold (1.62 V, -40 C, VBAT 3.0 V)
and ff_hot (1.98 V, 85 C, VBAT 5.0 V).

Rows that are not met, and parts of the specification that are not built, stand in
`signoff/pending` with their figures and reasons. CI prints that list on every run.

## Quick start

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45, Python 3 with numpy and pytest, and the
sign-off command `signoff`, which the project needs as a tool but does not contain. On a fresh
machine:

```
make sim     # the whole modulator at tt, +25 mV at common mode VBAT - 0.1 V, prints the reading (about 15 minutes)
make test    # unit tests, then signoff run on every configuration in signoff/
```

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
| BS | output | 1.8 V logic | Bitstream, changes within 50 ns after CLK rises; sample it on the falling edge |

## Blocks

Each block is one hand-written SPICE subcircuit in `circuit/`, and `circuit/drum_gauge.sp` holds
only instances.

| Cell | Contents |
|---|---|
| bias | Constant-gm reference on res_high_po with a start-up branch, sinks for both OTAs, VCMI (0.5 V) and VCMO (0.9 V), READY |
| clock_gen | Non-overlapping phases from RC delays (40 ns gap after phase 1, 20 ns after phase 2), Fs/2 toggle, chopper phases, DAC gating, comparator strobe, 59 MOSFETs |
| level_shifter | Cross-coupled 1.8 V to VBAT shifter with current-limited pull-ups, eight instances |
| sampler | Four g5v0d10v5 TGs with PMOS wells on the left plates, Cs of 18 unit MIMs plus a 6-bit trim, trim plates tied to VCMI when unselected, clamps to VDD |
| chop_in, chop_out | Thin-NMOS chopper at VCMI, VBAT-gated g5v0d10v5 chopper at VCMO |
| ota1, ota2 | Folded cascode with lvt PMOS input pair and switched-capacitor CMFB held at its working point until READY |
| integrator1 | CF1 10 pF a side, DAC1 1.5 pF a side, summing nodes held at VCMI until READY |
| integrator2 | Cs2 1.5 pF, CF2 3 pF, DAC2 0.5 pF a side |
| comparator | StrongARM with a gated NOR latch and a BS buffer |

## Run times

One 280-cycle whole-modulator transient took 14.2 to 15.3 CPU minutes in the first full sign-off
run and 20.2 to 21.0 CPU minutes (24 to 25 minutes of wall time) in the clean-clone CI run below,
where every core was busy. The plan allowed 10 minutes, and the bench limit is set at 45 minutes
from these figures. The circuit has 371 MOSFETs. One offset sample, four 70-cycle transients of
the front end, takes about 7 CPU minutes.

`.ci/run` on a clean clone with an empty HOME took 40.6 minutes of wall time on 8 cores: 4.5
minutes of unit tests (most of it the offset bench's known-offset test) and 36 minutes of
`signoff run`. This is above the 30 minutes that CI aims at. An earlier `signoff run` alone, before
the offset bench's DAC idling was corrected, took 32.6 minutes of wall time and 250 CPU minutes.

## Files

| Folder | Contents |
|---|---|
| circuit/ | Block subcircuits, the top level and the estimated wire loads |
| bench/ | ngspice decks, the whole-modulator commands and the scripts that compute figures |
| signoff/ | The sign-off configuration, the copy of the locked limits, and the pending list |
| tests/ | Unit tests of the figure scripts, and the offset bench's known-offset test |
| doc/ | Design review table and failure notes |

The design review and how each finding is covered are in `doc/design_review.rst`, and the design
failures met so far, with their causes and fixes, in `doc/failures.rst`.
