drum-gauge DAC reference switches from the operating point

* The run starts from the whole modulator's operating point, where the comparator's latch sits
* between its states, and goes on through six strobes. Both supplies are up from the start.

* supplies
VDD vdd 0 {vdd}
VBAT vbat 0 {vbat}

* shunt at zero input, common mode VBAT/2, through 10 ohm with 100 nF across
VSHP shunt_p 0 {vbat/2}
VSHN shunt_n 0 {vbat/2}
RSHP shunt_p vshp 10
RSHN shunt_n vshn 10
CSHUNT vshp vshn 100n

* clock through 50 ohm, 2 ns edges
VCLK clks 0 pulse(0 {vdd} 500n 2n 2n 498n 1u)
RCLK clks clk 50

* reference through 50 ohm, trim word 32
VREFP reference_p 0 1.15
VREFN reference_n 0 0.65
RREFP reference_p vrefp 50
RREFN reference_n vrefn 50
RTRIM0 trim0 0 1k
RTRIM1 trim1 0 1k
RTRIM2 trim2 0 1k
RTRIM3 trim3 0 1k
RTRIM4 trim4 0 1k
RTRIM5 trim5 vdd 1k

* whole modulator
CBS bs 0 50f
XDUT vshp vshn vbat vdd 0 clk vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 bs drum_gauge

.include circuit/wires.sp
.include circuit/drum_gauge.sp

.save v(xdut.dph) v(xdut.dnh) v(xdut.d) v(xdut.db) v(xdut.xcomparator.qd) v(xdut.xcomparator.qdb)
+ i(VREFP) v(bs)
.tran 10n 6.2u 0 50n

.control
set num_threads=1
run

* operating point
let d_op_v = v(xdut.d)[0]
let db_op_v = v(xdut.db)[0]
let latch_op_v = v(xdut.xcomparator.qd)[0]
let vrefp_op_na = -i(VREFP)[0] * 1e9
echo "latch_op_v = $&latch_op_v"
echo "d_op_v = $&d_op_v"
echo "db_op_v = $&db_op_v"
echo "vrefp_op_na = $&vrefp_op_na"

* Both gates of one DAC capacitor above 0.5 V, well below the switches' threshold, counts as
* overlap. The figure is its total time over the run.
let both = (v(xdut.dph) gt 0.5) * (v(xdut.dnh) gt 0.5)
meas tran overlap integ both from=0 to=6.2u
let dac_overlap_ns = overlap * 1e9
let lower = (v(xdut.dph) lt v(xdut.dnh)) * v(xdut.dph) + (v(xdut.dph) ge v(xdut.dnh)) * v(xdut.dnh)
meas tran lower_max max lower
echo "dac_both_max_v = $&lower_max"
echo "dac_overlap_ns = $&dac_overlap_ns"

* decisions, so that the run shows the strobes resolving
let k = 0
while k < 6
  let at = 0.75u + k * 1u
  meas tran dk find v(xdut.d) at=$&at
  meas tran dbk find v(xdut.db) at=$&at
  echo "strobe $&k: D $&dk DB $&dbk"
  let k = k + 1
end
.endc
.end
