drum-gauge input offset from net charge

* Front end of the first integrator with the DACs idle, integrator2 as its sampling
* capacitors. One transient at each common mode (0 V, VBAT/2, 1.8 V, VBAT), each from a
* 1 us supply ramp, so that READY releases the references and clamps at their working
* points as in a real power-up. For the offset, 24 cycles at zero input, then in the first
* run 8 cycles at +vstep and 8 at -vstep for the gain. With calibrate=1, the gain alone at
* every common mode, with the steps from cycle 8. vplant is a known offset in series with
* VSHP, for the bench's own test.
.param vplant=0 vstep=0.15m calibrate=0 cmsel=0
.param cm={cmsel < 0.5 ? 0 : cmsel < 1.5 ? vbat/2 : cmsel < 2.5 ? 1.8 : vbat}
.param steps={cmsel < 0.5 ? 1 : calibrate}
* The gain-only steps start in the middle of phase 2: a step on the clock edge at 8.5 us made
* the solver take 17,854 steps within 10 ns of the next edge at ff_hot with the common mode at VBAT.
.param plus_at={calibrate > 0.5 ? 8.25u : 24.5u}
.csparam calibrate_all = {calibrate}

* supplies, core ramped from 0 V
VDD vdd 0 PWL(0 0 1u {vdd})
VBAT vbat 0 {vbat}

* shunt terminals through 10 ohm, 100 nF across the pins
VCM cm 0 {cm}
VDIFF diff 0 PWL(0 0 {plus_at} 0 {plus_at + 10n} {vstep*steps} {plus_at + 8u} {vstep*steps}
+ {plus_at + 8.01u} {-vstep*steps} {plus_at + 17.1u} {-vstep*steps})
ESHP shunt_p cm diff 0 0.5
ESHN shunt_n cm diff 0 -0.5
VPLANT shunt_p planted {-vplant}
RSHP planted vshp 10
RSHN shunt_n vshn 10
CSHUNT vshp vshn 100n

* 1 MHz clock through 50 ohm, 2 ns edges
VCLK clock 0 PULSE(0 {vdd} 0.5u 2n 2n 498n 1u)
RCLK clock clk 50

* DACs idle: the DAC level shifters' inputs are held low, and clock_gen's DAC outputs
* see a shifter input's load. D and DB stay complementary, because clock_gen's DAC mux
* shorts P1 to P2 when both are low.
VLOW low 0 0
VHIGH high 0 {vdd}
RD high d 50
RDB low db 50
RDACP low dac_idle_p 50
RDACN low dac_idle_n 50
CDACP dacp 0 10f
CDACN dacn 0 10f
* trim word 32, reference
RTRIM0 trim0 0 1k
RTRIM1 trim1 0 1k
RTRIM2 trim2 0 1k
RTRIM3 trim3 0 1k
RTRIM4 trim4 0 1k
RTRIM5 trim5 vdd 1k
VREFP vrefp 0 1.15
VREFN vrefn 0 0.65

* blocks
Xbias vdd 0 ib1 ib2 vcmi vcmo ready bias
Xclock clk ready d db p1 p1b p1e p1eb p2 p2b p2e p2eb ch chb chd chdb ha hb strobe dacp dacn vdd 0 clock_gen
Xls_p1 p1 p1h p1hb vdd vbat 0 level_shifter
Xls_p2 p2 p2h p2hb vdd vbat 0 level_shifter
Xls_dp dac_idle_p dph dphb vdd vbat 0 level_shifter
Xls_dn dac_idle_n dnh dnhb vdd vbat 0 level_shifter
Xls_rdy ready rdyh rdyhb vdd vbat 0 level_shifter
Xfront vshp vshn ha hb chd ch chb p1e p2e trim0 trim1 trim2 trim3 trim4 trim5 vcmi inp1 inn1
+ sump sumn o1p o1n out1p out1n vbat vdd 0 front_end
Xota1 inp1 inn1 o1p o1n vcmo ib1 p1h p2h rdyh rdyhb vdd 0 ota1
Xintegrator1 sump sumn out1p out1n vrefp vrefn dph dnh p1e p2e vcmi rdyhb vdd vbat 0 integrator1
Xwclock p1 p2 p1e p2e ch chb chd ha hb strobe dacp dacn 0 wires_clock_gen
Xwls p1h p2h dph dnh rdyh rdyhb 0 wires_level_shifter
Xwfront inp1 inn1 vcmi 0 wires_front_end
Xwint1 sump sumn o1p o1n out1p out1n 0 wires_integrator1

* integrator2's sampling capacitors as the OUT1 load
XCLOADP out1p 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=3
XCLOADN out1n 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=3

.include circuit/wires.sp

* Trapezoidal integration rings on the extracted front end at ss_cold and scatters the
* per-cycle charge by several uV. A little damping removes it and runs faster. trtol = 20
* lets the step grow between edges and halves the time points; the zero-input slope then
* settles as fast and the offsets stay within 150 uV with room to spare.
.options klu xmu=0.45 trtol=20
.save v(out1p) v(out1n) v(vshp) v(vshn)

.control
set num_threads=1

foreach select 0 1 2 3
  alterparam cmsel = $select
  reset

  * tighten the tolerance for the gain spread, whose 0.1% is a few uV a cycle
  if calibrate_all > 0.5
    option reltol=1e-4
  end

  if $select = 0 and calibrate_all < 0.5
    tran 10n 41.6u 0 50n
  else
    tran 10n 25.6u 0 50n
  end
  let out1d = v(out1p) - v(out1n)
  let vind = v(vshp) - v(vshn)
  if calibrate_all > 0.5
    wrdata gain_out1_$select out1d vind
  else
    wrdata offset_out1_$select out1d vind
  end
  echo "offset run $select done"
  destroy all
end
.endc
.end
