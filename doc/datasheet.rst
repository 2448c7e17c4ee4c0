drum-gauge datasheet
====================

drum-gauge is a SKY130 hard macro that measures the current in a battery shunt. It is a
second-order, single-bit, discrete-time delta-sigma modulator clocked at 1 MHz. The shunt's two
terminals may sit anywhere from 0 V to VBAT, while the loop runs from the 1.8 V core. The
bitstream on BS goes to a sinc3 decimator in your logic, which delivers a 16-bit word every
256 clock cycles (3.906 kS/s).

Design
------

A flying-capacitor sampler of g5v0d10v5 transmission gates reverses the shunt terminals every
cycle onto 10 pF sampling capacitors (Cs) a side. The left plates step from one terminal to the
other, so only the differential charge Cs(VSHP - VSHN) reaches the core, and the common mode
stays on the capacitors. The HV gates are driven from VBAT by level shifters, and they change
state in the non-overlap gap after phase 1, while the core-side plates float.

The first integrator is chopped at Fs/2. Its input chopper (chop_in) reverses in step with the
HV chopper, so each Cs feeds both feedback capacitors in turn and their mismatch averages out.
The output chopper (chop_out) trails chop_in by a few nanoseconds. The offset of the first OTA
and the charge that its switches inject change sign every cycle and cancel over each chop
period. No trim is needed for offset.

When CLK rises, phase 2 ends and the comparator decides on the second integrator within a
strobe pulse of 9 to 16 ns. Its output latch can change only inside that pulse, and BS and both
DACs' phase gates all come from the latch, so the charge fed back in the next phase 1, which
starts 31 to 52 ns after CLK rises, always matches the bit on BS. The DAC level is 75 mV at trim code 32, so the bitstream
mean m gives the reading m x 75 mV, and a 50 mV input stays within 0.71 of the DAC level even
at trim code 63.

::

           VBAT domain             |                 1.8 V core
                                   |
  VSHP --+  HV chopper (Fs/2)      |  bottom-plate     chop_in      chop_out
         +- g5v0d10v5 TGs -- Cs ---+-- switches -- INP1/INN1 -- ota1 -- OUT1 -- integrator2 -- ota2 -- comparator -- BS
  VSHN --+   (10 pF + 6-bit trim)  |                  SUMP/SUMN: CF1, DAC1                 CF2, DAC2
             level_shifter <-------+-- clock_gen <-- CLK (1 MHz)
                                   |      bias --> ota1, ota2, VCMI, VCMO, READY

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 48

   * - Pin
     - Direction
     - Range
     - Use
   * - VSHP, VSHN
     - input
     - 0 V to VBAT, +-50 mV differential
     - Shunt terminals. VSHP above VSHN gives a positive reading.
   * - VBAT
     - supply
     - 3.0 to 5.0 V
     - Level shifters and HV switches
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - Core
   * - CLK
     - input
     - 1 MHz, 1.8 V logic, 50% duty cycle
     - High is phase 1
   * - VREFP, VREFN
     - input
     - 1.15 V and 0.65 V
     - Reference, 0.5 V differential
   * - TRIM[5:0]
     - input
     - static, 1.8 V logic
     - Gain word, code 32 nominal, about 0.19% of gain a step
   * - BS
     - output
     - 1.8 V logic
     - Bitstream. It changes within 50 ns after CLK rises (at most 8.6 ns measured). Sample it on the falling edge.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Note
   * - Core supply VDD
     - 1.62 to 1.98 V
     -
   * - Battery supply VBAT
     - 3.0 to 5.0 V
     - up no later than VDD, with the shunt
   * - Temperature
     - -40 to 85 C
     -
   * - Input common mode
     - 0 V to VBAT
     -
   * - Differential input, full scale
     - +-50 mV
     -
   * - Clock
     - 1 MHz
     -
   * - Source at each shunt terminal
     - 10 ohm, 100 nF across the pins
     - as in every testbench

With VBAT up and VDD at 0 V the macro draws less than 1 uA from VBAT, and the core-side plates
of Cs stay below 1.98 V at any common mode.

Power-up and operation
----------------------

VBAT and the shunt must be up no later than VDD. Once VDD is up, the bias block raises READY
within about 1 us, the clock generator starts the DAC phases, and the OTAs' common-mode loops
settle within 5 us. Hold rst_n of the decimator low until then and discard its first two
words. CLK must run at 1 MHz with a 50% duty cycle, and VREFP and VREFN must be present. The
TRIM pins are read statically and may be changed between measurements.

READY does not wait for VBAT. With VDD first and VBAT later, the OTAs are released before the
shunt's common mode reaches the core through Cs, and the first-integrator OTA's common mode
was seen to settle later than 5 us after VBAT. READY is not synchronised to CLK either. When it
rises shortly before a CLK rising edge, both reference switches of a DAC capacitor can conduct
together for a few nanoseconds, which joins VREFP to VREFN.

The reading is the bitstream mean m times 75 mV at trim code 32. Each trim step scales the
sampling capacitance by about 0.19%, so the reading at code c is m x 75 mV x Cs(32)/Cs(c),
with the table of Cs(c)/Cs(32) in the model's parameter file (``cs_trim_NN``).

Decimator
---------

``rtl/sinc3_decimator.sv`` is a sinc3 filter at an oversampling ratio of 256 for
sky130_fd_sc_hd. It registers BS on the falling edge of CLK, half a period after the
comparator has launched it. BS settles at most 8.6 ns after CLK rises, so the capture has about
490 ns of margin for setup and for hold.
Clock it from the macro's own CLK.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - The macro's CLK, 1 MHz
   * - rst_n
     - input
     - Synchronous reset, active low
   * - bs
     - input
     - The macro's BS pin
   * - dout[15:0]
     - output
     - Two's complement word, held between strobes
   * - dout_valid
     - output
     - High for one clk cycle when a new word is on dout, every 256 cycles

The word is the sinc3 sum of the bits, each counted as +1 or -1, divided by 2^9 and rounded
toward minus infinity. A bitstream of all ones saturates to +32767. The bitstream mean is
m = dout/32768, and the reading in millivolts is m x 75 at trim code 32. One count is 2.29 uV at
the input. Discard the first two words after reset, because the filter is still filling. BS must
be driven from the release of rst_n on, which the macro does once its READY is high (about 1 us
after VDD).

The decimator was taken through the kit's stock OpenROAD flow on sky130_fd_sc_hd with a 1 MHz
clock and a 5% derate (``make flow``, ``flow/run_flow.py``). It holds 176 flip-flops on a die
of 29,608 um² at 51% utilisation, with 297.3 ns of setup slack and 0.184 ns of hold slack, the
worse of the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, and no
routing, DRC or antenna violation (``signoff sim`` of ``flow`` at tt on 2026-12-20).

Production trim
---------------

The gain word removes the spread of the shunt and of the macro's own gain at one temperature.
Run it at 27 C with VDD = 1.8 V and VBAT = 3.7 V:

#. Set TRIM to 32 and hold rst_n of the decimator low until READY is high.
#. Force a known current through the shunt that gives 0 mV nominal, drop two words, and
   average 16 words.
#. Force the current that gives +40 mV on the nominal shunt, drop two words, and average 16.
#. The measured gain at code 32 is the difference of the two means, in mV (words x 75/32768),
   over 40 mV. Pick the code whose Cs(c)/Cs(32) brings that gain nearest to 1.
#. Write the word to TRIM and keep it. Never trim again at another supply or temperature.

A plus reading below the zero reading means that the shunt's terminals are swapped, and the
procedure stops without a word. ``make trim SHUNT_ERROR_PCT=3`` runs this procedure on the
model and the decimator (``trim/run_trim.py``, arithmetic in ``trim/gain_word.py``) and writes
the word to ``build/trim/gain_word.txt``. On ``model/tt.params`` it gave these words (``make trim SHUNT_ERROR_PCT=E`` on 2026-12-20):

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Shunt error
     - Word
     - Gain error after trim, at +40 mV nominal
   * - -5%
     - 62
     - -0.002%
   * - 0
     - 34
     - -0.034%
   * - +3%
     - 19
     - +0.066%
   * - +5%
     - 9
     - +0.018%

The trim table spans about -6% to +6% of gain, so a shunt within +-5% and the macro's own gain
error of about -0.4% at ss and tt are both covered.

Results
-------

Each figure names its source: schematic (transistor-level blocks with junction areas and
estimated wire loads), extracted (the drawn front end from its Magic extraction with coupling
capacitance, the other blocks schematic), or model (the real-number model with parameters from
block simulations at the same corner). The corners are tt (1.8 V, 27 C, VBAT 3.7 V), ss_cold
(1.62 V, -40 C, VBAT 3.0 V) and ff_hot (1.98 V, 85 C, VBAT 5.0 V). Transistor figures come from
the clean-clone CI run of ``signoff run signoff/drum_gauge.toml`` named in the README, and so
do the model figures.

.. list-table::
   :header-rows: 1
   :widths: 34 10 11 11 11 23

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source, bench
   * - Offset before trim, worst of 6 mismatch samples, CM 0 V to VBAT, DACs idle,
       integrator2 as fixed capacitors
     - 150 uV
     - 24.1 uV
     - 5.9 uV
     - 32.7 uV
     - extracted, ``offset``
   * - Offset shift, 0 V to VBAT, worst of 6 samples, DACs idle, integrator2 as fixed
       capacitors
     - 50 uV
     - 3.0 uV
     - 2.8 uV
     - 0.6 uV
     - extracted, ``offset``
   * - Whole modulator at +25 mV, CM VBAT - 0.1 V, error
     - 1% FS
     - 0.073%
     - 0.055%
     - 0.091%
     - extracted, ``modulator``
   * - Nonlinearity at -40, 0, +40 mV, CM VBAT/2
     - 0.5% FS
     - 0.018%
     -
     -
     - extracted, ``linearity``
   * - Power, VDD and VBAT
     - 1.1 mW
     - 0.494 mW
     - 0.310 mW
     - 0.811 mW
     - extracted, ``modulator``
   * - BS after CLK rises, whole modulator
     - 50 ns
     - 2.8 ns
     - 6.0 ns
     - 2.0 ns
     - extracted, ``modulator``
   * - Cycles whose DAC charge disagrees with BS
     - 0
     - 0
     - 0
     - 0
     - extracted, ``modulator``
   * - Model against transistors at +25 mV
     - 0.2% FS
     - 0.1999%
     - 0.382% (open)
     - 0.145%
     - model and extracted, ``modulator``
   * - Peak SNDR in 1 kHz, estimate
     - 80 dB
     - 87.0 dB
     - 88.5 dB
     - 85.8 dB
     - model, ``model``
   * - Gain error after the 27 C trim, worst of 8 points
     - 0.25%
     - 0.157%
     - 0.356% (open)
     - 0.284% (open)
     - model, ``model``
   * - ota1 phase margin, real load
     - 60 deg
     - 96.4
     - 97.7
     - 95.4
     - extracted, ``ota1_loop``
   * - ota1 settling to 0.01%
     - 400 ns
     - 240 ns
     - 271 ns
     - 193 ns
     - extracted, ``ota1_settling``
   * - ota1 and ota2 CMFB start-up from zero VDD, VBAT up first
     - 5 us
     - 3.0 us
     - 4.0 us
     - 2.0 us
     - extracted, ``startup``
   * - VBAT current with VDD at 0 V
     - 1 uA
     - -0.002 uA
     - 0.000 uA
     - 0.008 uA
     - extracted, ``startup``
   * - Decimator, failed checks around the model
     - 0
     - 0
     -
     -
     - logic, ``decimator``
   * - Decimator, unknown outputs after reset
     - 0
     - 0
     -
     -
     - logic, ``reset``

The offset in operation is the whole modulator's reading at 0 mV in the ``linearity`` run,
about -27 uV (-0.055% FS) at tt with common mode VBAT/2 and no mismatch, as plotted below.

The offset deck runs at ngspice's default tolerance, where its readings are not converged. At
tt, mismatch sample 2, it reads -7.3 uV, and the same run reads +8.8 uV at reltol 1e-4 and
+9.2 uV at 1e-5, so the offset figures above can be about 15 uV off. This is listed as open.

The README holds the full table of the project's own rows. Two rows of the specification are
open. ``gain_error`` misses at ss_cold (0.356% at 85 C, VDD 1.62 V, VBAT 5.0 V) and at ff_hot
(0.284% at -40 C, 1.62 V, 5.0 V). ``model_agreement`` misses at ss_cold, where the model reads
0.38% FS below the transistors at +25 mV. Both rest on the model's gain, which is taken from
input and DAC charge summed outside the simulator by a rule other than its own. They are listed
with their attempts in ``signoff/pending`` and ``doc/failures.rst``.

.. figure:: model_spectrum.png

   Output spectrum of the model at tt and 0 dBFS, 65,536 cycles with a 4-term Blackman-Harris
   window (``make model-params``, estimate). The noise is sampling kT/C (20.0 uV rms a cycle),
   the DAC's kT/C (7.7 uV) and ota1's noise from .noise (35.9 uV), 41.8 uV in all.

.. figure:: linearity_tt.png

   Reading against input on transistors at tt, front end extracted (``linearity`` and
   ``modulator`` at tt in the clean-clone CI run named in the README, plotted by
   ``doc/plot_linearity.py``).

.. figure:: offset_common_mode.png

   Offset against input common mode at each corner without mismatch, with the DACs idle and
   integrator2's sampling capacitors as fixed capacitors on OUT1, front end extracted
   (``signoff sim`` of ``offset`` with ``--samples 0 --at calibrate=0``, plotted by
   ``doc/plot_offset.py``). The signed-off figures above are the worst of six mismatch samples.

Power and area
--------------

The macro draws 0.494 mW at tt from both rails (0.811 mW at ff_hot), and less than 1 uA from
VBAT while VDD is off. The drawn front end (sampler, its level shifters and both choppers)
measures 90,712 um², about 368 by 245 um. The other blocks are not drawn, so the area of the
whole macro is not known.

.. figure:: front_end_layout.png

   The drawn front end (``make layout-png``).

Estimates and limits
--------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so every noise
figure and the SNDR are estimates: the model adds seeded Gaussian noise of the size above at
the input of each cycle. The model has no output clipping, so it shows overload only as the
loop's own behaviour, and its recovery figure after +-60 mV measures the loop's memory and not
an OTA coming out of saturation. An input gain that depends on the decision was seen in an
early parameter fit at 85 C and is not in the model. The model's parameters at tt are in
``model/tt.params``, which ``make model-params`` regenerates, and ``make model`` runs it in
seconds.
