Design review
=============

The plan was reviewed before design work by reading and hand calculation, and reviewed a second
time later for the cases R13 to R16. Each row names the failing case, how bad it is, the fix taken
into the design, and the bench or run that now covers it. "Not built yet" marks a part that does
not exist in this release; its row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Full scale equal to the DAC level overloads a single-bit second-order loop near +-50 mV,
       worst at trim code 63.
     - Function, top of range
     - DAC level 75 mV at code 32 (DAC1 1.5 pF a side against Cs 10 pF). The reading is the
       bitstream mean times 75 mV.
     - Not built yet: model runs at +-50 mV with codes 0 and 63 and an overload recovery.
   * - R2
     - HV transmission gates at common mode VBAT/2 with VBAT = 3.0 V at ss_cold: the PMOS with its
       well at VBAT is off and the NMOS has 0.25 V of overdrive.
     - Offset and gain at a legal input
     - PMOS n-wells tied to the capacitor's left plate. On-resistance held within 2 kohm there.
     - ``tg_ron`` (row ``tg_on_resistance``), ``offset`` at VBAT/2 with the gain printed at each
       common mode, ``linearity`` at VBAT/2.
   * - R3
     - 1.8 V switches at mid-rail are off at ss_cold with VDD = 1.62 V, so chop_out, the second
       integrator's input and the CMFB stop.
     - Function at ss_cold
     - VCMI near 0.5 V with thin NMOS switches there. Switches between 0.6 and 1.2 V are
       g5v0d10v5 NMOS gated from VBAT through level shifters.
     - ``switches`` (row ``switch_on_resistance``), ``ota1_settling`` and ``modulator`` at
       ss_cold.
   * - R4
     - Level shifter stuck at VDD 1.62 V with VBAT 5.0 V at ss, -40 C, a pair that is in no
       corner.
     - HV chopper stops off the corners
     - Current-limited pull-ups sized for that pair.
     - ``level_shifter`` sweeps every VDD and VBAT pair at each corner (row
       ``level_shifter_delay``).
   * - R5
     - A switched-capacitor CMFB that starts from empty capacitors needs many refreshes, so
       5 us from zero supply is missed.
     - Misses ``ota1_cmfb_startup``
     - CMFB capacitors held at their working voltage until the bias block's READY.
     - ``startup`` (rows ``ota1_cmfb_startup`` and ``ota2_cmfb_startup``).
   * - R6
     - Phase margin taken only in the phase-2 network. In phase 1 the feedback factor is near
       0.9 and the margin can fall to about 30 deg. The CM loops were not shown.
     - Binding row judged on the easy case
     - Loop gain in both phase networks, the smaller margin counts, plus the CM loop.
     - ``ota1_loop`` and ``ota2_loop`` (rows ``ota1_phase_margin``, ``ota2_phase_margin`` and the
       CM margin rows).
   * - R7
     - Settling measured with a smaller step than operation gives. Each chop_out swap reverses
       ota1's output by the integrator state.
     - Binding row optimistic
     - Settling deck in the chopped integrator at +40 mV, DAC code against the input, OUT1 driven
       to its peak, TGs at VBAT/2, both chop states.
     - ``ota1_settling``.
   * - R8
     - The offset deck started from a clipped OTA and ran without feedback, so the integrator
       state leaked back as a false offset of about 0.5 mV.
     - False figure on binding rows
     - Each common-mode run starts from .ic, and a run whose OUT1 leaves +-20 mV prints no figure.
     - ``offset``, with a planted 100 uV input offset read back by ``tests/test_offset_bench.py``.
   * - R9
     - The model left out the transistors' input offset and gain.
     - Little margin on ``model_agreement``
     - The model's parameter file carries offset and gain from block runs at the same corner.
     - Not built yet: ``modulator`` prints ``model_gap_pct_fs`` once the model exists.
   * - R10
     - BS launched and captured on the same CLK edge, about 1 ns of hold at ff_hot.
     - Fails at integration
     - The decimator samples BS on the falling edge of CLK.
     - Not built yet: decimator bench and flow timing. The modulator bench samples BS on the
       falling edge.
   * - R11
     - HV gate lines switching in step with the choppers couple into INP1/INN1 and are demodulated
       into offset.
     - Offset budget on the drawn core
     - At most 40 aF differential, no HV line over the array or beside INP1/INN1, shields where
       lines cross.
     - Not built yet: ``offset`` on the extracted core.
   * - R12
     - The whole check needs about 60 runs, and a clock generator of standard cells makes a
       280-cycle run slow.
     - CI time
     - clock_gen of hand-sized gates, at most 300 MOSFETs, bench minutes set from measured times.
     - Run times in the README.
   * - R13
     - Core-side plates float before VDD is up, or at trim code 0, and follow the shunt through
       the MIM capacitance and the PMOS well junctions to over 4 V on thin-oxide switches.
     - Device stress, not seen by ngspice
     - Unselected trim plates tied to VCMI through complementary switches, clamp diodes from the
       right plates to VDD.
     - ``sampler_stress`` (row ``sampler_plate_stress``): VBAT and the common mode up with VDD at
       0 V, and a common-mode sweep at trim code 0.
   * - R14
     - Separately extracted sampler, shifters and choppers miss the coupling of the wires that run
       between them, which can add about 150 uV of offset.
     - Main figure on the drawn core
     - The sampler, its level shifters and both choppers are drawn as one cell with their
       interconnect and extracted whole with coupling capacitance, and both offset rows use that
       netlist.
     - Not built yet: layout.
   * - R15
     - A gain bench that trims again at each supply point hides supply drift that a production
       part, trimmed once, shows.
     - Optimistic ``gain_error``
     - Trim once for each process corner at 27 C, VDD = 1.8 V and VBAT = 3.7 V, and keep that word
       at every temperature and supply point.
     - Not built yet: model.
   * - R16
     - Start-up shown only with a 1 us supply ramp, whose displacement current can start the
       constant-gm reference by itself.
     - Dead part after a slow power-up
     - Start-up branch that leaves the zero-current state at any ramp rate.
     - ``startup_slow`` (1 ms ramp) and ``startup_zero`` (full VDD from the zero-current state),
       rows ``bias_startup_slow_ramp``, ``ready_slow_ramp``, ``bias_startup_zero_state`` and
       ``ready_zero_state``.
