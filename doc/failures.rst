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
but VCMI needs a lower source impedance or more decoupling.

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
