Design failures
===============

Each entry names what failed, its cause and the fix. Attempts at a row that stays unmet are listed
with the change made and the figure it gave.

Comparator decision lost at reset
---------------------------------

In the whole modulator at tt the reading came out 25% high (31.3 mV for 25 mV). One cycle in
four carried no DAC charge, because D changed at the falling edge of STROBE and the DAC saw
different codes in its two phases. With the fast STROBE edge of the full circuit, ngspice's
default step control resolved the StrongARM's regeneration wrongly, both at the decision and
at reset. The regenerative pair was made three times the input width, and 50 fF MIM capacitors
were added on SP, SN, FP and FN, which slows the decision to the nanosecond scale where the
step control follows it. A 40-cycle check at tt then showed D constant through every cycle and
no wrong decision outside +-3 mV at the comparator input. Tightening ``trtol`` to 1 also fixed
it but made the 280-cycle run twice as slow.

Comparator hysteresis
---------------------

The first latch was a NAND pair driven directly by SP and SN, and a 1 mV input never flipped it.
The NAND inputs load SP and SN with a gate capacitance that depends on the state held, so the
output that was last high was always the lighter node. Equal inverters now sit between SP/SN and
a NOR latch, which load both nodes the same whatever the latch holds.

Clock generator toggle at mid-rail
----------------------------------

With READY low from t = 0 the toggle's slave node had no driver, so the operating point put it
at 0.98 V and CH at 0.7 V at ff_hot, leaving HA and HB both half on. A PMOS gated by READY now
presets CH high while READY is low.

Level shifter stalled with VDD at 0 V
-------------------------------------

The sampler stress bench stopped with "timestep too small" while the unpowered shifters sat at
their symmetric point as VBAT rose. One cross-coupled PMOS was made twice as wide as the other,
so the latch leaves that point.

Clamp diode model
-----------------

The first right-plate clamps were ``sky130_fd_pr__diode_pd2nw_05v5``. Its model gives a current
quantised in steps of about 1 uA in both directions, which pulled a steady 1 uA out of INP1 and
VCMI and added a common error near -550 fC a cycle. The clamps are now pfet_01v8 drain junctions
(1 pA reverse at tt), and the charge per cycle is +-250 fC with 1.8 fC of common injection.

Bias current three times too high
---------------------------------

The constant-gm resistor had been sized for the wrong sheet resistance and the core ran at
28 uA. Its length was set again from the 325 ohm per square body of res_high_po.

Folded cascode gain of 48 dB
----------------------------

The top PMOS sources sat at the edge of saturation with L = 1 um. The mirror devices went to
L = 2 um, the cascodes to L = 1 um, and the cascode bias was lowered, for about 67 dB.

Unity-gain frequency of ota1 short
----------------------------------

The phase-2 unity-gain frequency was 4.9 MHz against 6 MHz. The tail was raised to 90 uA and
the top sources lowered to 35 uA, which keeps ota1 near 190 uA and gives 6.6 MHz at tt.

Reference dividers pulled by the OTA clamps
-------------------------------------------

Before READY the OTAs' output clamps carried their current imbalance into VCMO, and the
high-value divider sagged by up to 0.3 V. Low-value dividers now hold VCMO and VCMI until a few
hundred nanoseconds after READY, isolated by transmission gates before their ends switch off.
VCMI and VCMO got separate dividers, so the sampler's charge on VCMI no longer moves VCMO.

Summing nodes floating before READY
-----------------------------------

While READY was low the first integrator's summing nodes floated up towards VCMO through CF,
and the first phase 2 then kicked VCMO. HV switches gated by RDYHB now hold the summing nodes of
both integrators at VCMI until READY.

Whole-modulator run time
------------------------

The first 280-cycle run at tt took 15 minutes of CPU, and a 20-cycle piece 5 minutes. The
transient's print step of 2 ns also capped ngspice's largest step, so every flat stretch of a
cycle cost 250 points, and the global ``reltol=1e-4`` doubled the rest. The step limit is now
50 ns and the default ``reltol`` is used, which gives about 180 points a cycle.

Integrator right-plate switch weak at ss_cold
---------------------------------------------

The first thin right-plate switch in the integrators (W = 2 um) reached 0.90 kohm at ss_cold,
too close to the 1 kohm row, and became W = 3 um (0.57 kohm).

Settling figure lost in numerical ringing
-----------------------------------------

The first settling run at tt never entered its 23 uV band: OUT1 alternated by about 0.5 mV
from one 20 ns time step to the next through the whole long phase 2. This was trapezoidal
integration ringing point to point, not the OTA. The settling deck now uses gear integration,
which gives 185 ns at tt (``signoff sim`` of ``ota1_settling``, schematic).

MOSFET count over the plan
--------------------------

The whole circuit has 371 MOSFETs against about 300 planned. The sampler's complementary trim
switches and their inverters take 48, the bias block's start-up and divider switches 38, and the
gated comparator latch 37. A 280-cycle run still takes about 13 CPU minutes at tt.

Common-mode level of the first integrator
-----------------------------------------

In the whole modulator VCMI sits near 0.42 V instead of 0.5 V and the first integrator's input
common mode near 0.38 V. Each phase 1 connects 20 pF of right plates to VCMI, whose divider is
high-valued, and the switches' channel charge pulls the common mode down. The loop works there,
but VCMI needs a lower source impedance or more decoupling. A later bench that starts from a supply
ramp (``input_cm``) found VCMI at 0.501 V at tt and 0.453 V at ss_cold, with 0.38 V of overdrive
on the thin switches at ss_cold, so the low levels came from starting at an operating point where
READY is already high, and VCMI was left as it is.

Offset bench with an illegal DAC code
-------------------------------------

The first offset bench idled the DACs by holding both D and DB low. clock_gen's DAC mux is a
pair of transmission gates that assumes DB = !D, so with both low it joined P1 to P2 through
its PMOS devices, and both DAC level shifters followed. In the first full sign-off run this gave
offset shifts up to 52.8 uV at ff_hot, and in one ff_hot sample the chopper state slipped by a
cycle and voided the run. The bench now holds D high and DB low, and idles the DACs by holding
the inputs of their level shifters low, with clock_gen's DAC outputs loaded as by a shifter.
At tt the largest offset of the six samples fell from 28.6 uV to 13.2 uV with both changes below.

Offset run voided by the chopper ripple
---------------------------------------

With the DACs idle, one tt sample left the +-20 mV window by 0.08 mV. The OTA's own mismatch
offset shows at OUT1 as a ripple of about +-7 mV that alternates with the chop state, and the
+-0.25 mV calibration steps added 10 mV on top. The steps are now +-0.15 mV, which keeps the
calibration within 6 mV.

Offset window opened during start-up
------------------------------------

The offset deck started each common mode from ``.ic`` at an operating point where READY was
already high, so the references and clamps never held the working point. The first phase 1
kicked VCMI to 0.9 V, and the summing-node common mode then crept back through the 155 kohm
VCMI divider with a time constant of about seven cycles. With mismatch at ff_hot the zero-input
slope moved from -12 to -5.6 uV a cycle across cycles 4 to 24, so the window of cycles 12 to 28
carried a few uV of start-up. The deck now ramps VDD from 0 V in 1 us, so READY releases VCMI,
VCMO, the summing nodes and the OTA outputs at their working points. The slope is settled
within 0.2 uV a cycle by cycle 4, and the window runs from cycle 8 to 24. The deck prints
``settle_uv``, the difference of the two halves of the window referred to the input.

Common-mode steps inside one transient
--------------------------------------

One transient with a plateau at each common mode was tried in place of a run from power-up at
each. A 2 us step of the common mode from 0 V to VBAT pushed the summing-node common mode far
out of ota1's input range, and OUT1 came back 18 to 57 mV away from where it was (six samples,
ff_hot), past the 20 mV in which an offset figure is valid, and still drifting 36 cycles later.
The deck keeps one run from power-up at each common mode, which costs 25 cycles each.

Extracted unit capacitors against undrawn ones
----------------------------------------------

The extraction of the drawn front end puts about 23 fF between the plates of each 15.66 um MIM
unit beyond the model, 434 fF on each Cs. CF1 and DAC1 in the schematic of integrator1 lack it,
so Cs/DAC1 rose by 4.3% and the whole-modulator reading with it, 2.1% of full scale at +25 mV,
although a drawn integrator of the same units keeps the ratio. integrator1 now carries the
same fringe as estimated capacitors beside CF1 and DAC1, until it is drawn.

Trapezoidal ringing on the extracted front end
----------------------------------------------

At ss_cold the extracted front end made the per-cycle charge in the offset deck scatter by
about 10 uV at OUT1 from one chop period to the next, between two values, where the schematic
gave 0.5 uV. Gear integration removed the scatter at twice the run time. A little damping of
the trapezoidal rule (``xmu=0.45``) removed it as well and runs 10% faster, so the offset deck
and the whole-modulator command use it. The whole modulator at tt gave the same mean with and
without it.

Gain spread in the noise of the solver
--------------------------------------

On the extracted front end the gain spread over the four common modes read 0.085% at ff_hot and
0.19 to 0.21% at ss_cold against 0.1%, with no mismatch. In the ss_cold runs the same cycle's
OUT1 step differed by up to 8 uV from one common mode to the next, while its neighbours agreed
within 2 uV, which is the solver's tolerance and not the circuit. 8 uV is a fifth of a per cent
of a 4-cycle calibration window. The gain-only runs of the deck now step the input by +-0.5 mV
and run at ``reltol=1e-4``, which gives 0.024% at ss_cold.

Known offset read back on the extraction
----------------------------------------

The bench's own test planted 100 uV and read 88.3 uV at tt on the extracted front end, where
the schematic gives 99.3 uV. The extraction has an offset of its own, -11 uV at tt with no
mismatch, and the test read the sum. The test now runs the deck without and with the planted
offset and reads back the difference.

Integrator switches at slow process and 85 C
--------------------------------------------

At the crossing of slow process with 85 C, VDD 1.62 V and VBAT 3.0 V, integrator2's input
switch reached 1.086 kohm, its shorting switch 1.076 kohm and the DAC switches 1.012 kohm,
against 1 kohm, with 6 um g5v0d10v5 gates (``make crossed``). Mobility falls when hot. All
g5v0d10v5 switches of both integrators are now 8 um wide, which gives 0.81 kohm there, and
the row ``switch_on_resistance_hot`` holds the slow corner at 85 C.

Chopper toggle race
-------------------

In an ff_hot mismatch sample of the offset deck, CH, CHD, HA and HB toggled an extra time just
after one rise of CLK, and that one slip was the whole 83.8 uV offset_shift miss of the first
sign-off run. The toggle was a master and slave of transmission gates clocked by P1 and P1B,
which come from different stages with slow edges, and at that edge both gates conducted (P1 at
0.72 V, P1B at 0.98 V). It is now a master and slave of clocked inverters whose enables come
from P1E and a delayed copy of P1, so one latch is shut at least 1.9 ns before the other opens.

Static toggle flipped by the solver
-----------------------------------

The first replacement, a flip-flop with keepers, gave 135 slips in 301 cycles at tt. A keeper
latch node rang under the trapezoidal rule at the 50 ns steps that the long runs take, and
flipped, while a 5 ns step gave none. The toggle now has no keepers, and each stored node
floats for at most 0.55 us.

Dynamic toggle node leaking at ff_hot
-------------------------------------

Without keepers, a 0.15 um pfet_01v8 in the clocked inverters leaked about 37 nA at ff_hot and
lost a stored low within 0.3 us, so every cycle slipped. The clocked PMOS are 0.5 um long.

CMFB replicas at another current density
----------------------------------------

ota1's output common mode settled about 10 mV above VCMO at tt and ota2's about 2% off at
ss_cold and ff_hot. The sink replica ran at another current density and drain voltage than the
sinks, and the kit's models give a 4 um nfet_01v8 10% less current per width than a 64 um one
at the same gate voltage. Sinks, cascodes and current sources are now built of units equal to
their replicas, a resistor sets the replica's drain at the mean drain voltage of the sources it
copies, and the static error is at most 0.4 mV at every corner. A replica cascode biased from the
top-source bias was tried first and formed a loop through that bias that starved it (NBO at
0.50 V, ota1's common mode 0.77 V off), so it was removed.

DAC reference switches on together
----------------------------------

From the whole modulator's operating point the NOR latch sat at D = DB = 0.86 V, the DAC mux
turned on both reference switches of each DAC capacitor, and VREFP fed VREFN with 1.5 mA until
the first strobe. During the supply ramp P1 and P2 both sat near 1 V, which overlapped DPH and
DNH for 123 ns, and a decision that flipped during P1 overlapped them for 0.7 to 2.7 ns through
the shifters' skew. The comparator's outputs are now both low while its latch is unresolved and
each waits for the other to fall, and clock_gen's DAC phases are AND-OR gates held low until
READY. The price is 5 to 8 ns of the comparator's margin before P1.

ota2's common-mode loop on its real load
----------------------------------------

The stand-in load of the first loop bench put 0.3 pF on each node and showed ota2's
common-mode margin met. With integrator2 and the comparator as the load, the outputs carry
almost no common-mode load in phase 1, and the common-mode loop crossed over at 68 to 103 MHz
with 57.3 to 58.6 deg. A 0.25 pF MIM from each output to VSS brings it to 67.8 deg or more.

Comparator bench decided small inputs at random
-----------------------------------------------

The comparator bench at first decided inputs below 1 mV at random. The default reltol allows
about 1 mV of error at VDD/2, so the bench runs at ``reltol=1e-6`` and ``vntol=1e-8``.

VCMO low at READY at ss_cold
----------------------------

With VBAT up first and VDD ramped 1 us later (``startup`` bench), VCMO sat 20 mV below VDD/2 at
READY at ss_cold, so ota1_cmfb_startup missed. The thin transmission gate from the low-value
divider to VCMO is nearly off at mid-rail at VDD 1.62 V and -40 C (about 50 kohm), and the two
ends of the divider had unequal switches. A first fix that equalised the ends still left VCMO
12 to 14 mV low, because the OTA clamps draw 2.6 uA through that gate. The gate is now one lvt
PMOS (12/0.35 um) with its well on VCMO, about 2 kohm at ss_cold, and the divider is 4 kohm.
Opening both ends of the divider after READY let MO float up to VDD, and the lvt switch then
leaked into VCMO, so only the top end opens and MO falls to VSS, which keeps the switch off. At
L = 0.15 um the 240 um top switch leaked 6 uA at ff_hot through the divider; it is now
L = 0.25 um. The VCMI divider tap stood 8.7 mV high at ff_hot from unequal end switches, which
were resized (40 and 24 um). Both CMFB start-ups are then within 2.5 us at every corner
(``startup`` bench at tt, ss_cold and ff_hot, schematic).

Level shifters drawing current from VBAT with VDD off
-----------------------------------------------------

The start-up deck first ramped VDD and VBAT together. Ramping VBAT 1 us before VDD, as a
battery is there before the core supply, showed both DAC reference switches of a capacitor on
for 45, 97 and 1231 ns before VDD starts at tt, ss_cold and ff_hot, and for 27.5, 0 and 333 ns
after (``startup`` bench). With VDD at 0 V neither pull-down of a level shifter is driven, and a
run of one shifter on its DAC load showed why: the wider pull-up's larger gate couples the other
node up with a fast VBAT ramp, so the latch could come up either way, and its low node was
driven by nothing. That node settled at mid-rail, the output driver conducted from VBAT to VSS,
and each shifter drew 50 to 500 uA from VBAT while the core was off (the shifter alone at seven
corners, VBAT ramps of 1 us and 100 us). Two HV NMOS keepers now hold the low node at VSS, and
the second pull-up has the same gate area as the first at a quarter of its current, so the latch
comes up with OUT low at every corner. VBAT then draws 0.002, 0.000 and 0.009 uA with VDD off at
tt, ss_cold and ff_hot (row ``vbat_current_vdd_off``), the DAC switches no longer start on
together, and the shifter delay rose from 3.6 to 6.3 ns against 20 ns (rising edge of the
second node, through the weaker pull-up). The run of one shifter at ss_cold with a 100 us ramp
first showed the wrong state; with 20 ns time steps instead of 0.5 us it came up right, so the
solver's step, not the circuit, had flipped it.

At ff_hot one overlap of 0.14 ns remains at READY: READY rises at any point of the clock period,
DNH pulsed high for 2 ns and DPH rose as it fell, both gates crossing at 1.2 V. READY is not
synchronised to CLK, and the row ``dac_exclusive_startup`` stays open with that figure.

A DAC enable latch in clock_gen was tried next (six MOSFETs, set by the first comparator
strobe after READY and cleared while READY is low, in place of READY in the DAC gating). The
start-up bench then gave 0 ns at every corner and the whole modulator still met its row, but
ota2's output common mode at ff_hot, which sat 9.3 mV above VCMO against the 9.9 mV band,
moved to 10.9 mV in one phase from 19.5 us on, so ``ota2_cmfb_startup`` missed (19.995 us).
The latch was taken out again, since it traded the project's own row for a row of the
specification. The thin margin itself is ota2's: its switched-capacitor CMFB uses
g5v0d10v5 switches of 0.42/0.5 um driven from VBAT, and their dummy on CMC was sized at tt
(VBAT 3.7 V). The start-up bench at ff_hot with VBAT at 3.0 V in place of 5.0 V put ota2's
output common mode within 0.6 mV of VCMO, against 7 to 9 mV above it at 5.0 V, so the error
grows with the switches' gate swing; charge injection beyond what the dummy cancels is the
likely cause, not yet shown by a run that isolates it. Doubling ota2's four CMFB capacitors
to 0.5 pF was tried (start-up and loop benches at the three corners): the common mode at ff_hot
came within 6.2 mV of VCMO and the common-mode margin stayed at 67.2 deg or more, but ota2's
CMFB start-up at ss_cold slowed to 4.995 us against 5 us, so it was not taken. A wider dummy
on CMC (0.8 and 1.0 um in place of 0.6 um) brought the error at ff_hot to 6.0 mV and moved it
to -1.0 and -2.1 mV at ss_cold, but ota2's CMFB start-up at ss_cold again reached 4.995 us, so
it was not taken either. The CMFB needs switches whose injection cancels at every VBAT and a
faster start-up at ss_cold together.

A third attempt at ``dac_exclusive_startup`` put the DAC enable latch together with the 0.8 um
dummy (start-up and DAC-phase benches at the three corners, schematic): 0 ns at every corner,
ota2's common mode at ff_hot within 7.7 mV of VCMO, but ota2's CMFB start-up at ss_cold at
4.995 us against 5 us, where it reads 3.995 us now. With no margin left at ss_cold it was not
taken, and the row stays open at 0.14 ns until the CMFB is reworked.

Model gain from a decision-pattern loop run
-------------------------------------------

The first parameter bench fitted the first integrator's input gain and DAC step to OUT1 in two
runs of the whole modulator under a fixed decision pattern, at +5 mV and -5 mV. A first fit to
an input swept through the shunt filter confused gain with start-up drift, and moved by 0.2 to
0.5% with the solver tolerance and by up to 2% with the start cycle at 85 C. A pattern with long
runs of one decision took OUT1 to -0.7 V, where ota1 compresses at 85 C and 1.62 V, and the
gain error read 1.7 to 1.9%. With a centred pattern and ``reltol=1e-4`` the fit held, but each
run cost 75 CPU seconds, so one model-bench run took 174 to 237 CPU seconds against a target of
about 37, and the 24 points of ``gain_error`` alone would have taken about 90 CPU minutes. At
ff_hot the gain error after trim read 0.287%, of the same size as the fit's own repeatability
(input-to-DAC ratio 13.35 and 13.37 at tt with two patterns).

The loop runs were replaced by charge runs (``bench/model_charge.sp``): the front end and
integrator1 with both summing nodes held at VCMI behind ammeters and OUT1 held at VCMO, ten
cycles at +5 mV and -5 mV, the charge of each cycle integrated from the ammeter current, and
CF1 from an .ac run of the same deck. OTA compression no longer enters, and the input-to-DAC
ratio is the quantity that sets the modulator's gain. At the default ``reltol`` this ratio
still moved by up to 2% from point to point (12.98 at -40 C, 1.62 V, 3.0 V against 13.29 at
tt), and at ``reltol=1e-4`` it read 13.296 at tt and 13.304 at 85 C, 1.62 V, 3.0 V, so the
charge deck runs at 1e-4 for 22 CPU seconds a run. The signs of integrator2's terms, which
the loop run also gave, come from a short charge run of integrator2 alone
(``bench/model_second.sp``). A model-bench run now costs 61 CPU seconds at tt and about 110 to
140 at a point away from the trim point, where the blocks are simulated twice.

At ff_hot the charge run at +5 mV stalls at the first clock edge after the operating point
(5,210 time points between 0.500 and 0.525 us, 335 CPU seconds against 35 for the run at
-5 mV), so the model bench at that corner takes about 400 CPU seconds. Moving the decision
pattern's edges 10 ns later, or slowing them to 5 ns, moved the stall to other edges and did
not remove it. It stays, and is counted in the run time.

With the charge runs the gain error after trim is met at every point at tt (worst 0.241% at
-40 C, 1.62 V, 3.0 V) and missed at ss_cold (1.79% at -40 C, 1.98 V, 5.0 V) and ff_hot (0.263%
at 85 C, 1.62 V, 5.0 V). In the ss_cold run at VBAT 5.0 V, one cycle's input charge in the
-5 mV run was 1.1% off the cycle with the same decision and chop state, and the fit's residual
was 1,384 uV against about 300 elsewhere, so the worst figures may come from the charge run and
not from the circuit. The row stays open with these figures.

The model against the transistors at +25 mV (row ``model_agreement``) then read 0.145% FS at tt,
0.091% at ss_cold and 0.309% at ff_hot, against 0.2%. The model reads low at every corner, by
0.18% of the reading at ss_cold, 0.29% at tt and 0.62% at ff_hot, so the whole modulator has
more gain than the ratio of the input and DAC charges into held summing nodes, and the
difference grows with temperature. The decision-pattern loop fit had read 0.3% high at tt
(gap 0.109%). What the held summing nodes leave out (ota1's virtual ground at its own common
mode, about 40 mV below VCMI, and the charge that stays on the input parasitics) has not been
measured yet. One run at tt with the summing nodes held 40 mV below VCMI, near ota1's input
common mode in operation, read an input-to-DAC ratio of 3.56 against 13.30, a change far too
large for the shift, so that run did not serve and its cause was not found. The row stays open
at ff_hot.

Other parameter runs
--------------------

- The OTA deck's transient with 1e12 H closing inductors stopped on "timestep too small" at
  85 C and -40 C. With 1 MH it failed again with the planted ota1 fault, so the slew and time
  constant come from their own deck (``bench/model_slew.sp``) closed through 1 Gohm.
- A per-cycle fit of the second integrator left 14 to 27 mV of residual, so its gains come from
  ota2's closed loop at 1 kHz, and only their signs from a transient.
- The output swing read after a saturating step did not repeat (ota1 1.50 V, then 0.64 V at
  ss_cold on the same network). The model therefore has no output clipping, and its recovery
  figure measures only the loop's memory of an input beyond full scale.
- An input gain that depended on the decision fitted 0.2% at 27 C and 2.5 to 3.3% at 85 C in
  the swept-input fit. Put into the model it cut the SNDR to 69 dB at tt. It was left out and
  has not been measured with the charge runs.
- One transient cycle for each trim code differed by 0.9% between two cycles at the same code.
  The trim table comes from .ac currents at code 0, each single bit, and codes 32, 63 and 31
  instead, which add up within 26 ppm at tt.

Decimator hold slack at the fast corner
---------------------------------------

The first flow run left 0.09 ns of hold slack at the fast corner, on the self-loop of
``comb2_delay[24]`` through its enable multiplexer, because the repair stopped at its 0.1 ns
target. ``HOLD_SLACK_MARGIN`` is now 0.2 ns, and the flow gives 0.184 ns of hold slack with
297 ns of setup slack (``signoff sim`` of ``flow`` at tt).

Bitstream unknown after reset release
-------------------------------------

The decimator takes bs at the first falling edge after rst_n rises, and no later reset clears
the integrators. In the first reset test bs was still floating at that edge, and the X stayed in
the integrators until the next reset (3,075 unknown outputs). bs must be driven from the release
on, as BS is by the macro once READY is high. The reset test now drives it from the release, and
the integrators' reset holds while bs is unknown before it.

DAC and BS disagree in the whole modulator
------------------------------------------

The whole-modulator bench counts the cycles in which a DAC gate does not carry the bit that BS
shows at CLK's fall, and times each change of BS from the CLK rise before it. With the first
comparator, at ss, -40 C, VDD 1.98 V, VBAT 5.0 V and -40 mV, 5 of 279 cycles disagreed and the
reading was -40.48 mV. In each of them BS changed 15 to 47 ns after CLK fell, and phase 2
carried no DAC gate or the gate of the other bit. In 5 to 13 cycles a run the latch changed
state just before CLK rose, so BS read about 1000 ns late at every corner. The cause was the
solver (next entry) acting on a comparator whose DAC outputs and BS could part: the outputs
went both low while the latch was unresolved, and the latch could change at any time. The
comparator now takes one decision a cycle in a fixed strobe window, and BS, D and DB come from
that one latch.

Comparator latches flipped by the whole-modulator deck's tolerances
-------------------------------------------------------------------

With the new comparator the deck at its old settings (``xmu=0.45 trtol=20`` and the default
reltol of 1e-3) still gave 7 disagreeing cycles at the point above. The step control does not
see the latch nodes, whose charge lies below chgtol, so steps of 1 to 9 ns crossed the edges of
STROBE, of its timing inverter and of P1, and Newton landed the resolved StrongARM or the held
NOR latch in its other state. Floating stack nodes in the output gates ringing to -2.3 V left
the latch ready to flip again at the next clock breakpoint. Over the first 100 cycles at that
point the held latch changed outside the strobe in 4 cycles and 12 decisions went against inputs
of 12 to 73 mV. Neither trtol 7 or 2, chgtol 1e-16 or 1e-17, xmu 0.3 or 0.5, Gear integration, a
5 ns step limit, a comb of breakpoints every 0.25 ns over the strobe window, nor the default
sparse solver in place of KLU removed both. reltol 1e-5 removed both (0 and 0) for 3.5 times the
CPU time over those cycles. reltol 1e-4 with chgtol 1e-16, and trtol 1 with chgtol 1e-16, did
too at about the same cost. The whole-modulator decks now run at reltol 1e-5. A 280-cycle run
takes 32 to 37 CPU minutes on a loaded machine in place of 5, and the bench time-outs went from
45 to 120 minutes. The start-up deck runs at reltol 1e-4, where ota2's output common mode at
ff_hot ends 5.6 mV above VCMO (5.5 mV at 1e-5) in place of the 13.9 mV that missed its band at
the default tolerance.

Late comparator decisions at the trip point
-------------------------------------------

The comparator bench finds each sample's trip point after each held bit to within 0.2 uV and
times every decision from the split of SP and SN. On the first comparator, with 50 fF on its
latch nodes, decisions at the trip point split up to 21 ns after the strobe at ss_cold and
settled 2.0 to 5.3 ns before P1, against the 10 ns required. The latch-node capacitors went,
and the gap after phase 2 grew from 30 to 52 ns at ss_cold, which leaves 40 ns.

Comparator hysteresis after removing the latch-node capacitors
--------------------------------------------------------------

Without the capacitors the trip point moved 0.42 mV toward the last decision. The stack node
between the two series pull-ups of each gated NOR floated between strobes, at VDD on the side
that had won and near \|Vtp\| on the other, and as SB fell that charge reached SPB and pulled the
winner's StrongARM node down through the pull-up's gate-drain capacitance. A minimum pfet gated
by STROBE now holds both nodes at VDD between strobes, and the trip point is within 0.05 uV of
zero after either bit.

Gated NOR above the StrongARM's metastable level
------------------------------------------------

At ss_cold SP and SN sit at 0.716 V while the StrongARM has not split, just under the gated
NOR's threshold of 0.72 V. Both NOR outputs rose to 1.02 V and cleared the latch to
QD = QDB = 0. An lvt pull-down and 0.5 um pull-ups put the threshold near 0.6 V, and the NOR
outputs at that point are 0.4 to 2.6 mV at every corner (row ``comparator_nor_metastable``).

Slow DB after a decision
------------------------

The break-before-make capacitor (6 by 6 um behind 50 um of poly) loaded DB's three-high
pull-up, so DB rose for 9 ns. The latch now moves only while both DAC phases are low, so a
4 by 4 um capacitor behind 40 um gives enough break-before-make (about 1.3 ns) and DB settles
in 5 ns.

ota2 loop measured on a metastable comparator
---------------------------------------------

The operating point of ``ota2_loop`` needs gmin stepping, which follows the latch's metastable
branch and drops ``.nodeset``, and the 1 mV on VDP pushed toward D low, not high. Resistors of
10 kohm to the rails now hold QD high and, while strobed, SP low. They carry no current once the
latch has resolved, and the margins were the same with 100 kohm.

Run time over its budget
------------------------

``.ci/run`` on a clean clone took 31.4 minutes and 204.8 CPU minutes on 8 cores on 2026-12-20,
with the extracted front end, the chopper-slip row (18 runs of 300 cycles) and the other new
benches in it. On the same machine the landed whole-modulator run took 7.67 CPU minutes alone,
so the machine is of the fast kind, and the budget there is about 100 CPU minutes. The longest
decks spent about 240 time points a cycle, most of them on edges, at five to six Newton
iterations a point; neither KLU against the default solver, nor the damping, nor a longer step
limit changed that, and Gear integration took 40% longer. ``trtol=20`` in the offset,
chopper-slip and whole-modulator decks halved the time points: a chopper-slip run at ff_hot went
from 192 to 106 CPU seconds with the toggle delay within 0.03 ns, the whole modulator at tt from
9.97 to 6.62 CPU minutes with its error 0.09% against 0.05% of full scale, and the offset runs
by a third, with the known-offset test still reading 100 uV within 5 uV. That run of ``.ci/run``
took 148.9 CPU minutes. Three further attempts:

- The three gain-spread runs took 23 CPU minutes, 13.8 of them at ff_hot, where the run at
  common mode VBAT spent 17,854 time points within 10 ns of the clock edge at 9 us, the first
  edge after the +0.5 mV step that the deck applied on the clock edge at 8.5 us. With the step
  in the middle of phase 2 (8.25 us) the three runs took 11.1 CPU minutes and gave 0.034% at
  ss_cold and 0.007% at ff_hot. This is in the deck.
- ``reltol=3e-4`` in place of 1e-4 for the gain-spread runs gave 0.10 to 0.45% against 0.1%, the
  solver's noise again, so they keep 1e-4.
- The damped trapezoidal rule in place of Gear integration in the settling bench took 3.8 in
  place of 9.2 CPU minutes, but the settling time moved from 206 to 280 ns at tt and from 301 to
  338 ns at ss_cold, which is the numerical ringing that Gear integration was chosen to remove,
  so the bench keeps Gear. ``trtol=50`` in the chopper-slip deck took more CPU time than 20.

With the gain steps moved, ``.ci/run`` took 136.1 CPU minutes, against about 114 scaled for this
machine (the landed whole-modulator run took 8.1 CPU minutes here under the same load, against
7.1 on the machine where the budget is 100).

Device bypass (``bypass=1``), which skips the evaluation of transistors whose terminals have not
moved, ran a chopper-slip run at ff_hot in 88 in place of 127 CPU seconds with the toggle delay
within 0.3 ps, and the whole modulator a third faster. In the whole-modulator decks it read
0.336 mV at zero input where the same deck without it reads -0.027 mV, so linearity missed
(0.70% against 0.5% of full scale, clean-clone run); in the offset deck it raised the gain
spread to 0.05% at every corner and the offset shift from 0.1 to up to 2.3 uV; and it cut
the settling time at ff_hot from 187 to 143 ns. It is kept in the chopper-slip deck alone.
With it, ``.ci/run`` took 128.1 CPU minutes (19.1 minutes on 8 cores) and gave the same figures,
and a last run of the same circuit and benches 123.0 CPU minutes (18.4 minutes), about 8% over
the scaled budget. The run time stays open in ``signoff/pending``.
Of the four offset samples run both ways (tt and ss_cold, samples 1 and 2), three agreed within
4 uV. At tt sample 2 the default ``trtol`` gave 60.7 uV, with the zero-input slope still rising
over the first ten cycles and 6.3 uV between the halves of the window, where ``trtol=20`` gave
12.0 uV with the slope flat from the second cycle. The cause of that one difference is not
found; both are within the 150 uV row.

With the real-number model, the decimator and its flow, ``.ci/run`` on a clean clone took 40.9
minutes and 265.0 CPU minutes on 8 cores (commit ea5a1bb), over the 200 CPU minutes that any
machine allows and over the 30 minutes that CI aims at. The model bench took 91.1 CPU minutes
in its 27 runs, 86 to 568 CPU seconds each, and the modulator bench's model part 9.6. Under the load of the whole run a model-bench run took
about 40% more CPU than alone (86 against 61 seconds at tt), and the runs at 85 C with VBAT
5.0 V stalled at the first clock edge of the charge run (314 to 568 CPU seconds). Gear
integration in the charge deck, tried once, read the input-to-DAC ratio 0.5% lower at tt
(13.233 against 13.296), took 35 in place of 22 CPU seconds a run and did not remove the stall
at ff_hot, so it was not taken.


With the whole-modulator decks at ``reltol=1e-5`` (see Comparator latches flipped by the
whole-modulator deck's tolerances), ``.ci/run`` on a clean clone took 71.2 minutes and 442.5 CPU
minutes on 8 cores (commit cbe5ef0, with one other whole-modulator run on the machine). The six
whole-modulator runs took 260.9 of them, 41.4 to 47.5 CPU minutes each under that load, and the
model bench 60.9. Every setting that kept the comparator's decisions in the 100-cycle study cost
about as much as ``reltol=1e-5``, so the decks keep it and the run time stays open.

A second 100-cycle study at the same point (ss, -40 C, 1.98 V, 5.0 V, -40 mV) counted, for each
setting, the decisions that went against a comparator input of more than 1 mV at the strobe's
rise, and the changes of the held latch later than 8 ns after that rise. ``reltol=1e-5`` gave 0
and 0 in 113,344 time points and 21.3 CPU minutes.

- ``reltol=1e-4``: no wrong decision, but the held latch changed in 17 cycles, each as the strobe
  began to fall. A 0.76 ns step across that edge put SP and SN at 0.80 and 0.97 V with the tail
  still on, and the StrongARM left that point the other way.
- ``reltol=1e-4`` with ``chgtol`` 1e-15 or 3e-16: 16 and 11 such changes. With ``chgtol=1e-16``
  none, in 120,040 time points, which is no cheaper than ``reltol=1e-5``.
- ``reltol=3e-4`` with ``chgtol=3e-16``: 30 changes. The default reltol with ``chgtol=1e-16``:
  3 wrong decisions and 9 changes.
- Gear integration at ``reltol=1e-4``: 7 changes in 68,256 time points. ``xmu=0.3`` at 1e-4: 30.
- ``itl4=50`` at the default reltol gave the same waveforms as the default, so no step there is
  cut for want of Newton convergence. The rejected steps come from the truncation error test.
- Copies of ten comparator nodes onto 1 nF through unity-gain sources, so that the step control
  sees their charge: 3 wrong decisions and 8 changes at the default reltol, 19 changes at 3e-4.
- A 200 MHz sine onto 1 nF, scaled by STROBE, which holds the step near 0.5 ns while the
  comparator is strobed, at ``reltol=1e-4``: no change at the strobe's fall, but the held latch
  rang down to mid-rail and changed three times at one rise of P2, in 77,313 time points.
- Device bypass at ``reltol=1e-5``: 0 and 0, and 22% less CPU over 20 cycles at tt. Its first
  decision after the operating point differed, so the two runs part from the first cycle, and
  only whole 280-cycle readings can show whether bypass moves the figures. One such run at tt
  (``signoff sim`` of ``modulator``, 2026-12-22) read 24.9640 mV against 24.9546 mV without
  bypass, 0.019% FS apart, with the model gap at 0.1999% against 0.1817%, in 49.2 CPU minutes.
  Bypass is not in the decks, since one run cannot tell its error from the spread of the bit
  pattern.

The whole-modulator decks keep ``reltol=1e-5``.

``make test`` was then made to run the unit tests and both configurations side by side under one
``make -j 3``. In the clean-clone run of that commit (868d377, 122.5 minutes and 795.7 CPU
minutes, 455.1 of them in the six whole-modulator runs) the decimator's flow failed, because the
job settings of the outer make reached the flow's own make, which then ran its steps out of
order, and the model bench at tt stopped with no child to wait for. The second is a race in the
model bench's job runner: a dropped ``Popen`` object is polled by the next ``Popen`` call, which
can reap its child before the runner's own wait does. ``make test`` is sequential again, and the
runner keeps each ``Popen`` object until it has reaped the child.

The offset and chopper-slip decks were tried with ``itl4=20``, ``abstol=1e-10``, ``trtol`` 30 or
40, ``xmu=0.3`` and a 100 ns step limit. None saved CPU time without moving a figure, and those
runs showed that both decks' figures are not converged at the default reltol. At tt, mismatch
sample 2, the offset deck read -7.32 uV, against +8.80 uV at ``reltol=1e-4`` with the default
``trtol`` and +9.22 uV at 1e-5, and at ff_hot, sample 2, its gain read -1.908 against -1.998 at
1e-4. ``reltol=1e-4`` with ``trtol=20`` read +10.07 uV for about 3.4 times the CPU time. The
chopper-slip deck's toggle delay at tt read 4.852 ns against 5.076 ns at ``reltol=1e-4`` with the
default ``trtol`` and without device bypass, with no slip in either. The offset's convergence
is listed in ``signoff/pending`` as ``offset_convergence``.

A split of each cycle's tolerances was tried on 2026-12-22: reltol 1e-5 from 10 ns before each
CLK rise to 70 ns after it, and 1e-4 over the rest of the cycle, set by stopping and resuming
the transient. Over 100 cycles at ss, -40 C, 1.98 V, 5.0 V, -40 mV it gave no wrong decision,
no change of the held latch and the same bits as ``reltol=1e-5``, in 72,445 accepted time
points against 113,344. In ``signoff sim`` of ``modulator`` (four runs on the machine at once)
it read 24.955, 24.973 and 24.955 mV at tt, ss_cold and ff_hot (24.9546, 24.964 and 24.955 mV
at 1e-5), 0 disagreeing cycles at each. Run side by side under the same load on 2026-12-22
(80 cycles, four runs at once), it took 6.31 CPU minutes against 9.03 at 1e-5 at the point
above, with the same 80 bits, and 5.63 against 7.85 at tt and +25 mV, about 30% less. With
1e-3 in place of 1e-4 over the rest of the cycle the run took 5.03 CPU minutes, but its bits
parted from those at 1e-5 at the point above from cycle 50, so the integrators' settling is not
converged there and that setting was not taken. The whole-modulator decks now use the split
with 1e-4.

The window at 1e-5 was then narrowed to end 30 ns after each CLK rise, so that P1's rise falls
in the part at 1e-4; the study at 1e-4 throughout had seen the held latch change only as the
strobe fell, which ends within about 20 ns of the rise. Over 80 cycles, side by side on
2026-12-22, the narrowed window gave the same bits as the 70 ns window at ss, -40 C, 1.98 V,
5.0 V, -40 mV (and as ``reltol=1e-5`` throughout) and at tt, ss_cold and ff_hot at +25 mV, with
no disagreeing cycle, in about 10% less CPU (5.36 against 5.94 CPU minutes at ss_cold, 6.14
against 6.75 at ff_hot). The decks now end the window there.

``make dac-agreement`` (ss, -40 C, 1.98 V, 5.0 V, -40 mV, 280 cycles) then gave 2 disagreeing
cycles with that deck, 7 and 269, where BS changed 541 ns after CLK rose. The held NOR latch
flipped in one step of 1.6 ns at the end of a run of 2 to 4 ns steps, about 5 ns before P2
rose, with the strobe low and both StrongARM nodes at VDD: the same blindness of the step
control at 1e-4, at another edge. The 80-cycle runs at that point had taken the tt header with
ss transistors alone, so their resistors and capacitors were typical where ``make
dac-agreement`` takes the ss_cold corner's high ones, and did not show the flip. The decks now also run at 1e-5 from 20 to 80 ns after each CLK fall, around P2's rise;
over the first 10 cycles at that point this removed the flip in cycle 7. With it ``make
dac-agreement`` gave 0 disagreeing cycles of 280 and read -40.0164 mV (-40.016 mV at 1e-5
throughout), BS at most 2.66 ns after CLK rose, in 23.6 CPU minutes beside a clean-clone CI run.
In that CI run (a41082e) the six whole-modulator runs took 127.6 CPU minutes, and in the next,
with the same decks and nothing beside it (89317c9), 106.2, against 105.9 without the window
around P2's rise (da19a49); all three read the same at every corner.
