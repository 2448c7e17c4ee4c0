Design review
=============

The plan was reviewed before design work by reading and hand calculation, and reviewed a second
time later for the cases R13 to R16. The first landed circuit was then read with its netlists and
waveforms for the cases L1 to L8, and the release with the whole specification built for L11 and
L13. D1 records conditions that the documents stated beyond their benches. Each block was run
at the crossed corners (X1 to X3), and four faults were planted (F1 to F4). Each row names the
failing case, how bad it is, the fix taken into the design, and the bench or run that now
covers it. "Not built yet" marks a part that does not exist in this release; its row stands
in ``signoff/pending``.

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
     - ``model`` runs the model at +50 and -50 mV with codes 0 and 63 (row
       ``model_overload_tracking``) and from +-60 mV back to +25 mV (row
       ``model_overload_recovery``). The model has no output clipping, so the recovery figure
       measures only the loop's memory.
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
     - The charge runs of ``bench/model.py`` give the input gain and offset at the same corner,
       and ``modulator`` prints ``model_gap_pct_fs`` at every corner (row ``model_agreement``, met
       at tt and ss_cold, open at ff_hot with 0.309% FS).
   * - R10
     - BS launched and captured on the same CLK edge, about 1 ns of hold at ff_hot.
     - Fails at integration
     - The decimator samples BS on the falling edge of CLK.
     - ``rtl/sinc3_decimator.sv`` registers bs on the falling edge. ``decimator`` checks every
       word against a sinc3 computed in the testbench, and ``flow`` times the routed decimator
       at the slow and fast corners with a 5% derate (rows ``decimator_bench``,
       ``decimator_setup_slack``, ``decimator_hold_slack``). The modulator bench samples BS on
       the falling edge too.
   * - R11
     - HV gate lines switching in step with the choppers couple into INP1/INN1 and are demodulated
       into offset.
     - Offset budget on the drawn core
     - At most 40 aF differential, no HV line over the array or beside INP1/INN1, shields where
       lines cross.
     - ``hv_coupling`` on the extracted front end (row ``hv_gate_coupling`` of
       ``signoff/front_end.toml``), and ``offset`` on the extracted front end.
   * - R12
     - The whole check needs about 60 runs, and a clock generator of standard cells makes a
       280-cycle run slow.
     - CI time
     - clock_gen of hand-sized gates, at most 300 MOSFETs, bench minutes set from measured times;
       ``trtol=20`` in the long decks, device bypass in the chopper-slip deck.
     - Run times in the README, from the last clean-clone CI run: 123.0 CPU minutes against about 114
       scaled for that machine, open as ``run_time`` in ``signoff/pending``.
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
     - ``layout/front_end.tcl`` draws them as the one cell ``front_end``, and every bench that
       holds it simulates its capacitance extraction, ``offset`` among them.
   * - R15
     - A gain bench that trims again at each supply point hides supply drift that a production
       part, trimmed once, shows.
     - Optimistic ``gain_error``
     - Trim once for each process corner at 27 C, VDD = 1.8 V and VBAT = 3.7 V, and keep that word
       at every temperature and supply point.
     - ``model`` trims on decimated words at 27 C, 1.8 V and 3.7 V for each process corner and
       keeps that word at each of the eight points of row ``gain_error``.
   * - R16
     - Start-up shown only with a 1 us supply ramp, whose displacement current can start the
       constant-gm reference by itself.
     - Dead part after a slow power-up
     - Start-up branch that leaves the zero-current state at any ramp rate.
     - ``startup_slow`` (1 ms ramp) and ``startup_zero`` (full VDD from the zero-current state),
       rows ``bias_startup_slow_ramp``, ``ready_slow_ramp``, ``bias_startup_zero_state`` and
       ``ready_zero_state``.
   * - L1
     - clock_gen's Fs/2 toggle, two transmission gates clocked by P1 and P1B from different
       stages, conducted through both gates at one P1 rise in an ff_hot mismatch sample, so CH,
       CHD, HA and HB toggled twice. That one slip was the whole 83.8 uV ``offset_shift`` miss.
     - Breaks the main figure at random
     - A master-slave toggle of clocked inverters, the master open only while P1E and a delayed
       P1 are both high and the slave only while both are low, so one is shut at least 1.9 ns
       before the other opens.
     - ``chop_slip`` (row ``chop_slips``, 301 cycles, six samples at every corner) and
       ``clock_gen`` (row ``toggle_dead_time``).
   * - L2
     - The CMFB sink replica of both OTAs ran at another current density and drain voltage than
       the sinks, so the output common mode settled 10 mV (ota1, tt) to 2% (ota2) off VCMO.
     - Misses both CMFB start-up rows
     - Sinks, cascodes and sources built of units equal to their replica, the replica's drain
       set to the mean drain voltage of the sources it copies, and a dummy switch on the sense
       node that cancels the phase-to-phase ripple.
     - ``startup``, 20 us at every corner (rows ``ota1_cmfb_startup`` and ``ota2_cmfb_startup``).
   * - L3
     - ``ota1_loop`` and ``ota2_loop`` loaded the OTAs with ideal resistors and capacitors.
     - Binding rows judged on a stand-in
     - Phase networks built of the project's cells (the front end, both integrators, the
       comparator), switches held by each phase's gate levels, both chop states. The real load
       showed ota2's common-mode margin at 57.3 to 58.6 deg, which 0.25 pF on each output mended.
     - ``ota1_loop`` and ``ota2_loop`` (the phase-margin rows).
   * - L4
     - The offset window opened while the zero-input slope still settled from an operating point
       with READY high.
     - A few uV of false offset
     - Each common mode starts from a 1 us supply ramp, and the window runs from cycle 8, where
       the slope has settled. The deck prints ``settle_uv``.
     - ``offset``, and ``tests/test_offset_bench.py``, which reads back a planted 100 uV.
   * - L5
     - VCMI near 0.42 V and ota1's input common mode near 0.38 V in the whole modulator.
     - Headroom not shown at the real levels
     - The low levels came from runs that start at an operating point. From a supply ramp VCMI
       is 0.45 to 0.55 V, and the thin switches have at least 0.38 V of overdrive.
     - ``input_cm`` (rows ``thin_switch_overdrive`` and ``ota1_tail_headroom``) and
       ``make crossed``.
   * - L6
     - At the whole modulator's operating point the comparator's latch sits at D = DB = 0.86 V,
       and both reference switches of each DAC capacitor conduct (1.5 mA).
     - Minor, until the first strobe
     - The comparator's outputs are both low while the latch is unresolved, each waits for the
       other to fall, and clock_gen's DAC phases are AND-OR gates held low until READY. Since
       L11 the latch moves only inside the strobe pulse, while both DAC phases are low.
     - ``dac_phases`` (row ``dac_exclusive``) and ``startup`` (row ``dac_exclusive_startup``).
   * - L7
     - With VBAT up 1 us before VDD, each level shifter's low node floats: its output driver
       draws 50 to 500 uA from VBAT with the core off, and at ff_hot both DPH and DNH start high
       and join VREFP to VREFN.
     - Battery drain with the core off; reference current during power-up
     - HV NMOS keepers on both latch nodes, and a second pull-up of equal gate area at a quarter
       of the current, so the latch powers up at the rails with OUT low. A 0.14 ns overlap at
       READY remains at ff_hot, because READY is not synchronised to CLK.
     - ``startup`` (rows ``vbat_current_vdd_off`` and ``dac_exclusive_startup``, the second
       open in ``signoff/pending``).
   * - L8
     - ota2's switched-capacitor CMFB switches are driven from VBAT, and their dummy on CMC was
       sized at VBAT 3.7 V. At ff_hot with VBAT 5.0 V the output common mode sits 7 to 9 mV
       above VCMO against a 9.9 mV band; with VBAT 3.0 V, within 0.6 mV.
     - Margin of a specification row at VBAT 5.0 V
     - Not fixed yet: larger sense capacitors, or switches whose injection cancels at every VBAT.
     - ``startup`` (row ``ota2_cmfb_startup``, met by 0.6 mV at ff_hot).
   * - L11
     - The comparator held D and DB both low while its latch was unresolved, and the DAC phases
       followed them while BS followed the latch. At ss, -40 C, VDD 1.98 V, VBAT 5.0 V and
       -40 mV, 5 of 279 judged cycles had BS change after CLK fell with no DAC charge to match, and the
       reading was -40.48 mV. In the loop BS changed up to 64 ns after CLK rose, and 50 fF on the
       latch nodes slowed regeneration to hide a solver flip.
     - Gain error at random, a false datasheet figure
     - One decision a cycle. clock_gen's STROBE is a pulse of 9 to 16 ns from P2 falling, the
       NOR latch can change only while it is high, and BS, D and DB all come from that latch.
       The gap after phase 2 grew to 31 to 52 ns, so P1 rises at least 25 ns after the latest
       decision. The latch-node capacitors went, and the gated NOR's threshold sits below the
       StrongARM's metastable level. The whole-modulator decks run at reltol 1e-5 around each
       CLK rise and each P2 rise, where the solver no longer flips the latches (7 disagreeing
       cycles at 1e-3, none at 1e-5), and at 1e-4 over the rest of the cycle.
     - ``comparator`` at 1 uV from each sample's trip point and exactly at it, every corner,
       six samples (rows ``comparator_before_p1``, ``bs_delay``, ``comparator_agreement``,
       ``comparator_decisions`` and their ``_mismatch`` twins), ``comparator_levels`` (row
       ``comparator_nor_metastable``), ``modulator`` (rows ``dac_bs_agreement`` and
       ``bs_delay_modulator``) and ``make dac-agreement`` at the point above.
   * - L13
     - ``ota2_loop`` took the phase-1 margin with the comparator metastable (SP 0.875086 V,
       SN 0.875294 V, D = DB = 2.3 mV at tt), though its comment said D was high.
     - Bench does not measure what it states
     - 10 kohm to the rails hold QD high, and SP low while strobed. The deck prints each copy's
       latch, and ``loop_post.py --latch`` prints no figure and fails when SP and SN, QD and QDB
       or D and DB lie within 50 mV. Four networks: phase 1 and phase 2 in reset, phase 1
       strobed, and the gap after phase 2 strobed, where the comparator now decides.
     - ``ota2_loop`` (rows ``ota2_phase_margin`` and ``ota2_cm_phase_margin``).
   * - D1
     - With VDD first, ota1's CMFB settles past 5 us. READY just before a CLK edge overlaps DAC
       switches. The offset deck's fixed load understates the offset.
     - Datasheet beyond its conditions
     - Supply order stated, rows narrowed
     - ``startup``, ``offset``, ``linearity``
   * - X1
     - At slow process and 85 C with VDD 1.62 V and VBAT 3.0 V, the integrators' g5v0d10v5
       switches reached 1.086 kohm against 1 kohm.
     - Gain and settling off the corners
     - Those switches went from 6 to 8 um.
     - ``switches`` at the slow corner and 85 C (row ``switch_on_resistance_hot``), and
       ``make crossed``.
   * - X2
     - ota2's common-mode margin fell to 57.8 to 59.6 deg at three crossings.
     - Stability off the corners
     - The common-mode load of L3.
     - ``make crossed``.
   * - X3
     - Process and resistor or capacitor crossings cannot be rows without new corners for every
       row.
     - Coverage
     - Each block's shortest bench runs at six crossings outside CI.
     - ``make crossed``, with its table in ``doc/crossed_corners.rst``.
   * - F1
     - clock_gen's chop_out delay left out, so chop_out switches with chop_in.
     - Planted circuit fault
     - None, a planted fault.
     - ``tests/faults/no_chop_out_delay.patch``, caught by row ``chop_lag``.
   * - F2
     - An HV gate line routed over the array and beside INP1 in the layout.
     - Planted layout fault
     - None, a planted fault.
     - ``tests/faults/hv_line_beside_inp1.patch``, caught by row ``hv_gate_coupling``.
   * - F3
     - ota1's input pair drawn 1 um wide instead of 100 um, which raises its input-referred noise
       and slows the first integrator.
     - Planted circuit fault, seen by the model
     - None, a planted fault.
     - ``tests/faults/ota1_narrow_input_pair.patch``, caught by row ``sndr`` (77.8 dB at tt,
       ``signoff sim`` of ``model`` on a patched copy).
   * - F4
     - The decimator's third comb stores the first comb's output instead of the second's.
     - Planted logic fault
     - None, a planted fault.
     - ``tests/faults/comb_delay_slip.patch``, caught by row ``decimator_bench`` (255 failed
       checks).
   * - L9
     - The model's charge deck runs with xmu = 0.45, while bench/model.py sums the saved ammeter
       current by the plain trapezoidal rule, so the input-to-DAC ratio reads below the simulator's
       own charge.
     - Gain and model figures
     - Not built yet: the charge is not yet integrated inside the simulator.
     - Stands in ``signoff/pending`` (``L9``), and is the cause given in rows ``gain_error`` and
       ``model_agreement``.
   * - L10
     - The charge deck holds the summing nodes and OUT1 with ideal sources, and at ff_hot a run stalls
       at the first clock edge.
     - CPU budget, time-outs
     - Not built yet: no series resistance in the holding sources.
     - Stands in ``signoff/pending`` (``L10``).
   * - L12
     - No transistor figure is shown converged: the whole modulator moves with reltol, and the offset
       deck's zero-input slope still changes through its window.
     - Figures not the circuit's
     - Whole-modulator decks at reltol 1e-5 around each CLK rise and P2's rise, 1e-4 elsewhere. The offset
       deck is not converged at the default reltol.
     - Whole-modulator gaps at 1e-5 and with the split (``model_agreement`` in
       ``signoff/pending``); the offset part stands in ``signoff/pending``
       (``offset_convergence``).
   * - L14
     - Under twice the usual load the model and modulator benches at ff_hot passed their time-outs.
     - CI fails on a busy or smaller machine
     - Not built yet: the whole-modulator runs took up to 26 of their 120 minutes in the
       clean-clone run at 89317c9, and would take about 67 on the machine of the run at 5c2e2ed,
       about 2.6 times slower.
     - Stands in ``signoff/pending`` (``run_time``, ``L14``).
   * - L15
     - The model takes ota1's leak from its .ac gain, which differs from the closed loop's.
     - Small, after L9
     - Not built yet: no check of the leak at each corner.
     - Stands in ``signoff/pending`` (``L15``).
   * - L16
     - Near full scale at ff_hot the second integrator leaves its range.
     - Function near full scale
     - Not built yet: no full-scale table at each corner is in the project.
     - Stands in ``signoff/pending`` (``L16``).
