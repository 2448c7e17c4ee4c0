drum-gauge input offset from net charge

* Front end of the first integrator with the DACs idle, integrator2 as its sampling
* capacitors. One transient at each common mode (0 V, VBAT/2, 1.8 V, VBAT), each
* from .ic: 28 cycles at zero input, 20 at +vstep and 20 at -vstep. vplant is a known
* offset in series with VSHP, for the bench's own test.
.param vplant=0 vstep=0.15m cmsel=0
.param cm={cmsel < 0.5 ? 0 : cmsel < 1.5 ? vbat/2 : cmsel < 2.5 ? 1.8 : vbat}

* supplies
VDD vdd 0 {vdd}
VBAT vbat 0 {vbat}

* shunt terminals through 10 ohm, 100 nF across the pins
VCM cm 0 {cm}
VDIFF diff 0 PWL(0 0 28.5u 0 28.51u {vstep} 48.5u {vstep} 48.51u {-vstep} 68.5u {-vstep})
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
Xls_ha ha hah hahb vdd vbat 0 level_shifter
Xls_hb hb hbh hbhb vdd vbat 0 level_shifter
Xls_chd chd chdh chdhb vdd vbat 0 level_shifter
Xls_p1 p1 p1h p1hb vdd vbat 0 level_shifter
Xls_p2 p2 p2h p2hb vdd vbat 0 level_shifter
Xls_dp dac_idle_p dph dphb vdd vbat 0 level_shifter
Xls_dn dac_idle_n dnh dnhb vdd vbat 0 level_shifter
Xls_rdy ready rdyh rdyhb vdd vbat 0 level_shifter
Xsampler vshp vshn hah hahb hbh hbhb p1e p2e trim0 trim1 trim2 trim3 trim4 trim5 vcmi inp1 inn1 vbat vdd 0 sampler
Xchop_in inp1 inn1 sump sumn ch chb vdd 0 chop_in
Xota1 inp1 inn1 o1p o1n vcmo ib1 p1h p2h rdyh rdyhb vdd 0 ota1
Xchop_out o1n o1p out1p out1n chdh chdhb vdd 0 chop_out
Xintegrator1 sump sumn out1p out1n vrefp vrefn dph dnh p1e p2e vcmi rdyhb vdd vbat 0 integrator1
Xwclock p1 p2 p1e p2e ch chb chd ha hb strobe dacp dacn 0 wires_clock_gen
Xwls hah hahb hbh hbhb chdh chdhb p1h p2h dph dnh rdyh rdyhb 0 wires_level_shifter
Xwsampler vshp vshn inp1 inn1 vcmi 0 wires_sampler
Xwint1 sump sumn o1p o1n out1p out1n 0 wires_integrator1

* integrator2 sampling capacitors as the OUT1 load
CLOADP out1p 0 1.6p
CLOADN out1n 0 1.6p

.include circuit/wires.sp

.ic v(sump)=0.5 v(sumn)=0.5 v(inp1)=0.5 v(inn1)=0.5 v(out1p)=0.9 v(out1n)=0.9
.save v(out1p) v(out1n)

.control
set num_threads=1
foreach select 0 1 2 3
  alterparam cmsel = $select
  reset
  tran 10n 69.6u 0 50n
  let out1d = v(out1p) - v(out1n)
  wrdata offset_out1_$select out1d
  echo "offset run $select done"
  destroy all
end
.endc
.end
