Crossed corners
===============

The sign-off corners pair slow process with cold and a low supply, and fast process with hot
and a high supply. The operating ranges allow other crossings, and some of them are harder for
one block or another: a level shifter is weakest with VDD at 1.62 V and VBAT at 5.0 V, a switch
on a mid-rail node is weakest when hot at slow process, and a latch or a gap between phases can
race at fast process and cold. Each block's shortest bench is therefore run once at every such
crossing. The run took 15.4 minutes on two cores on 2026-12-21, with other simulations sharing
the machine, and stays outside CI.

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
     - wrong bits at inputs 1 uV or more past the trip point, decision complete before P1
       rises, BS after CLK rises

The comparator bench strobes the comparator from clock_gen at 1 MHz with its inputs at VDD/2,
the common mode that the second integrator holds, behind 3 kohm. The input changes sign every
cycle and shrinks from 20 mV, so every decision follows an opposite one. After each bit the
bench searches the trip point that this history leaves, then applies inputs 1 uV past it and
exactly at it. Every decision is timed from the split of SP and SN, whether or not it changed
the bit. Its tolerances are tightened to ``reltol=1e-6``, because the default allows about 1 mV
of error at VDD/2 and then decides inputs below 1 mV at random.

Results
-------

The table below was made on 2026-12-21 by ``make crossed`` (``signoff run
crossed/crossed.toml``, verdict SIGNOFF PASS) on the schematic of every block and the extracted
front end, with the circuit as it stands in this release, and converted from
``build/crossed/spec/table.md`` by ``crossed/table_rst.py``. Every row is met at every crossing.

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
     - bias current settled from the zero-current state
     - ≤ 5 us
     - 0.3285
     - 0.35391
     - 0.27459
     - 0.21661
     -
     -
   * - bias
     - startup_zero
     - READY from the zero-current state
     - ≤ 5 us
     - 0.74864
     - 1.196
     - 0.94179
     - 1.2473
     -
     -
   * - bias
     - startup_slow
     - bias current settled after a 1 ms ramp
     - ≤ 5 us
     - 0
     - 0
     - 0
     - 0
     -
     -
   * - bias
     - startup_slow
     - READY after a 1 ms ramp
     - ≤ 5 us
     - 0
     - 0
     - 0
     - 0
     -
     -
   * - clock_gen
     - clock_gen
     - gap after phase 1 less the HV chopper delay
     - ≥ 5 ns
     - 16.209
     - 35.227
     - 22.565
     - 20.158
     - 17.183
     - 25.678
   * - clock_gen
     - clock_gen
     - chop_out trailing chop_in
     - ≥ 3 ns
     - 7.36
     - 10.26
     - 8.422
     - 7.175
     - 7.067
     - 7.266
   * - clock_gen
     - clock_gen
     - gap after phase 2
     - ≥ 10 ns
     - 33.632
     - 56.476
     - 45.786
     - 33.186
     - 35.171
     - 42.362
   * - level_shifter
     - level_shifter
     - delay, worst VDD and VBAT pair
     - ≤ 20 ns
     - 6.1294
     - 6.274
     - 8.1189
     - 4.7508
     - 6.1191
     - 6.5858
   * - sampler
     - tg_ron
     - HV gate on-resistance at 1.5 V, VBAT 3.0 V
     - ≤ 2 kohm
     - 0.50394
     - 0.43283
     - 0.57554
     - 0.33961
     - 0.42805
     - 0.49408
   * - sampler
     - sampler_stress
     - core-side plate stress
     - ≤ 1.98 V
     - 0.82559
     - 0.63094
     - 0.71988
     - 0.8154
     -
     -
   * - integrator switches
     - switches
     - largest on-resistance
     - ≤ 1 kohm
     - 0.57302
     - 0.65467
     - 0.80841
     - 0.23032
     - 0.37147
     - 0.44426
   * - ota1
     - ota1_loop
     - differential phase margin, real load
     - ≥ 60 deg
     - 95.04
     - 97.54
     - 97.07
     - 92.76
     -
     -
   * - ota1
     - ota1_loop
     - common-mode phase margin, real load
     - ≥ 60 deg
     - 70.71
     - 77.05
     - 85.78
     - 65.28
     -
     -
   * - ota2
     - ota2_loop
     - differential phase margin, real load
     - ≥ 60 deg
     - 83.3
     - 84.9
     - 84.08
     - 84.08
     -
     -
   * - ota2
     - ota2_loop
     - common-mode phase margin, real load
     - ≥ 60 deg
     - 68.23
     - 69.1
     - 69.67
     - 67.97
     -
     -
   * - comparator
     - comparator
     - wrong bits at inputs 1 uV or more past the trip point of their history
     - ≤ 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator
     - comparator
     - decision complete 10 ns before P1 rises, every input down to the trip point
     - ≥ 10 ns
     - 23.2
     - 51.311
     - 38.991
     - 29.425
     - 30.109
     - 37.77
   * - comparator
     - comparator
     - BS after CLK rises
     - ≤ 50 ns
     - 12.964
     - 3.5507
     - 5.7364
     - 2.1965
     - 3.172
     - 3.5755

Misses
------

The run above misses nothing. A run on 2026-12-20, before the fixes below, missed
three rows, and each fix is in the design:

- clock_gen, gap after phase 2 at ff_cold read -467.3 ns while the waveform showed an 18.0 ns
  gap: the bench searched for the falling edge of P2 only from the moment CLK crossed VDD/2 and
  missed an edge that close. Its search now starts 10 ns before the clock edge (18.1 ns at
  ff_cold).
- The integrator switches reached 1.086 kohm at ss_hot (g5v0d10v5 NMOS with 6 um gates at VBAT
  3.0 V, mobility falling when hot at slow process). They are now 8 um (0.81 kohm), and the
  sign-off configuration keeps that crossing as the row ``switch_on_resistance_hot`` at the slow
  corner with temp = 85.
- ota2's common-mode loop had 57.8 to 59.6 deg of phase margin at ss_cold_vbat5, ff_hot_vdd162
  and ff_cold, in the phase-1 network, where the outputs carry almost no common-mode load. A
  0.25 pF MIM from each output to VSS brings it to 68.0 deg or more.
