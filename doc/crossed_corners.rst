Crossed corners
===============

The sign-off corners pair slow process with cold and a low supply, and fast process with hot
and a high supply. The operating ranges allow other crossings, and some of them are harder for
one block or another: a level shifter is weakest with VDD at 1.62 V and VBAT at 5.0 V, a switch
on a mid-rail node is weakest when hot at slow process, and a latch or a gap between phases can
race at fast process and cold. Each block's shortest bench is therefore run once at every such
crossing. The run takes about 20 minutes on two cores and stays outside CI.

Running it
----------

The crossings, benches and rows are in ``crossed/crossed.toml``, which lies outside
``signoff/`` so that CI does not run it. Run it from the project's root with::

    make crossed

The target runs ``signoff run crossed/crossed.toml -j 2 --out build/crossed`` and prints
signoff's table from ``build/crossed/spec/table.md``. Each row of that table holds one figure
at one crossing, so every crossing is judged on its own line. The target fails when any row is
missed, after printing the table.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - VDD
     - VBAT
     - Resistors and capacitors
     - Blocks
   * - ss_cold_vbat5
     - ss
     - -40 C
     - 1.62 V
     - 5.0 V
     - low
     - all
   * - ff_hot_vdd162
     - ff
     - 85 C
     - 1.62 V
     - 3.0 V
     - high
     - all
   * - ss_hot
     - ss
     - 85 C
     - 1.62 V
     - 3.0 V
     - typical
     - all
   * - ff_cold
     - ff
     - -40 C
     - 1.98 V
     - 5.0 V
     - typical
     - all
   * - sf, fs
     - sf, fs
     - 27 C
     - 1.8 V
     - 3.7 V
     - typical
     - switches, comparator, clock_gen, level shifters

The level shifter bench sets every VDD and VBAT pair itself, and the on-resistance bench of the
HV gates holds VBAT at 3.0 V, so only process and temperature come from the crossing there.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figures
   * - bias
     - startup_zero, startup_slow
     - bias current and READY from the zero-current state and after a 1 ms supply ramp
   * - clock_gen
     - clock_gen
     - gap after phase 1 less the HV chopper delay, chop_out lag, gap after phase 2
   * - level_shifter
     - level_shifter
     - delay over every VDD and VBAT pair
   * - sampler
     - tg_ron, sampler_stress
     - HV gate on-resistance, core-side plate stress
   * - integrator switches
     - switches
     - largest on-resistance over each node's range
   * - ota1, ota2
     - ota1_loop, ota2_loop
     - smallest differential and common-mode phase margin over the phase and chop networks,
       with the real load
   * - comparator
     - comparator
     - wrong decisions at inputs of 1 mV and more, decision settled before P1 rises, BS after
       CLK rises

The comparator bench strobes the comparator from clock_gen at 1 MHz with its inputs at VDD/2,
the common mode that the second integrator holds, behind 3 kohm. The input changes sign every
cycle and shrinks from 20 mV to 10 uV, so every decision follows an opposite one. It also prints
the largest input that resolved wrongly (``wrong_max_uv``) and the slowest resolve time from
STROBE (``resolve_ns``). Its tolerances are tightened to ``reltol=1e-6``, because the default
allows about 1 mV of error at VDD/2 and then decides inputs below 1 mV at random.

Results
-------

The table below was made on 2026-12-20 by ``make crossed`` on the schematic of every block,
with the circuit as it stood that day. Missed rows are marked.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figure
     - Limit
     - ss_cold_vbat5
     - ff_hot_vdd162
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - bias
     - startup_zero
     - bias_us
     - ≤ 5 us
     - 0.309
     - 0.354
     - 0.275
     - 0.217
     -
     -
   * - bias
     - startup_zero
     - ready_us
     - ≤ 5 us
     - 0.749
     - 1.2
     - 0.942
     - 1.25
     -
     -
   * - bias
     - startup_slow
     - bias_us
     - ≤ 5 us
     - 0
     - 0
     - 0
     - 0
     -
     -
   * - bias
     - startup_slow
     - ready_us
     - ≤ 5 us
     - 0
     - 0
     - 0
     - 0
     -
     -
   * - clock_gen
     - clock_gen
     - gap_margin_ns
     - ≥ 5 ns
     - 22.3
     - 42.1
     - 30.8
     - 23.3
     - 22.5
     - 30.6
   * - clock_gen
     - clock_gen
     - chop_lag_ns
     - ≥ 3 ns
     - 7.37
     - 10.3
     - 8.44
     - 7.1
     - 7.06
     - 7.21
   * - clock_gen
     - clock_gen
     - gap2_ns
     - ≥ 10 ns
     - 19.1
     - 31.2
     - 25.6
     - -467 (missed)
     - 19.6
     - 23.3
   * - level_shifter
     - level_shifter
     - delay_ns
     - ≤ 20 ns
     - 3.7
     - 3.43
     - 4.53
     - 2.83
     - 3.46
     - 3.82
   * - sampler
     - tg_ron
     - ron_kohm
     - ≤ 2 kohm
     - 0.504
     - 0.433
     - 0.576
     - 0.34
     - 0.428
     - 0.494
   * - sampler
     - sampler_stress
     - plate_max_v
     - ≤ 1.98 V
     - 0.864
     - 0.631
     - 0.72
     - 0.849
     -
     -
   * - integrator switches
     - switches
     - ron_max_kohm
     - ≤ 1 kohm
     - 0.573
     - 0.879
     - 1.09 (missed)
     - 0.27
     - 0.466
     - 0.534
   * - ota1
     - ota1_loop
     - pm_deg
     - ≥ 60 deg
     - 95
     - 97.2
     - 98.8
     - 92.8
     -
     -
   * - ota1
     - ota1_loop
     - cm_pm_deg
     - ≥ 60 deg
     - 76.2
     - 81.3
     - 88.8
     - 71.5
     -
     -
   * - ota2
     - ota2_loop
     - pm_deg
     - ≥ 60 deg
     - 90.4
     - 90.6
     - 91.5
     - 89.6
     -
     -
   * - ota2
     - ota2_loop
     - cm_pm_deg
     - ≥ 60 deg
     - 58.2 (missed)
     - 59.6 (missed)
     - 60.8
     - 57.8 (missed)
     -
     -
   * - comparator
     - comparator
     - wrong_decisions
     - ≤ 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator
     - comparator
     - p1_margin_ns
     - ≥ 0 ns
     - 12
     - 26.7
     - 18.9
     - 16
     - 16.3
     - 19.1
   * - comparator
     - comparator
     - bs_delay_ns
     - ≤ 50 ns
     - 11.4
     - 5.47
     - 8.41
     - 2.76
     - 4.1
     - 5.31

Misses
------

The figures below are those of the run above.

- clock_gen, gap after phase 2 at ff_cold reads -467.3 ns. The waveform of the same bench at
  ff_cold shows P2 falling within 0.5 ns of CLK crossing VDD/2 and P1 rising 18.0 ns later in
  every cycle, so the gap itself is met and the figure is wrong. The bench searches for the falling
  edge of P2 only from the moment CLK crosses VDD/2, on the 0.5 ns grid of ``option interp``,
  which is the likely reason it misses an edge this close. Its search must start before the
  clock edge.
- The integrator switches reach 1.086 kohm at ss_hot: integrator2's input switch (1.086 kohm),
  its shorting switch (1.076 kohm) and the DAC switches (1.012 kohm), all g5v0d10v5 NMOS with
  6 um gates at VBAT 3.0 V. Mobility falls when hot at slow process. These switches need a
  wider gate.
- ota2's common-mode loop has 58.2, 59.6 and 57.8 deg of phase margin at ss_cold_vbat5,
  ff_hot_vdd162 and ff_cold, all in the phase-1 network. It also misses at the sign-off corners
  (58.6 deg at tt and 57.3 deg at ss_cold, 60.3 deg at ff_hot). In phase 1 the second
  integrator's feedback capacitor sees only the small capacitance of INP2 to ground, so the
  outputs carry almost no common-mode load and the common-mode loop crosses over between 68 and
  103 MHz.
