drum-gauge start-up on a 1 us supply ramp
.csparam vdd_final = {vdd}

* supplies
VSRC vsrc 0 pwl(0 0 1u {vdd})
RSRC vsrc vdd 1
VBSRC vbsrc 0 {vbat}
RBSRC vbsrc vbat 1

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

* whole modulator, with sense resistors in the sink lines between bias and the OTAs
XBIAS vdd 0 ib1s ib2s vcmi vcmo ready bias
RIB1 ib1s ib1 1k
RIB2 ib2s ib2 1k
XCG clk ready d db p1 p1b p1e p1eb p2 p2b p2e p2eb ch chb chd chdb ha hb strobe dacp dacn vdd 0 clock_gen
Xls_ha ha hah hahb vdd vbat 0 level_shifter
Xls_hb hb hbh hbhb vdd vbat 0 level_shifter
Xls_chd chd chdh chdhb vdd vbat 0 level_shifter
Xls_p1 p1 p1h p1hb vdd vbat 0 level_shifter
Xls_p2 p2 p2h p2hb vdd vbat 0 level_shifter
Xls_dp dacp dph dphb vdd vbat 0 level_shifter
Xls_dn dacn dnh dnhb vdd vbat 0 level_shifter
Xls_rdy ready rdyh rdyhb vdd vbat 0 level_shifter
Xsampler vshp vshn hah hahb hbh hbhb p1e p2e trim0 trim1 trim2 trim3 trim4 trim5 vcmi inp1 inn1 vbat vdd 0 sampler
Xchop_in inp1 inn1 sump sumn ch chb vdd 0 chop_in
Xota1 inp1 inn1 o1p o1n vcmo ib1 p1h p2h rdyh rdyhb vdd 0 ota1
Xchop_out o1n o1p out1p out1n chdh chdhb vdd 0 chop_out
Xintegrator1 sump sumn out1p out1n vrefp vrefn dph dnh p1e p2e vcmi rdyhb vdd vbat 0 integrator1
Xintegrator2 out1p out1n inp2 inn2 o2n o2p vrefp vrefn dph dnh p1h p2h p1e p2e vcmi rdyhb vdd vbat 0 integrator2
Xota2 inp2 inn2 o2p o2n vcmo ib2 p1h p2h rdyh rdyhb vdd 0 ota2
Xcomparator o2p o2n strobe d db bs vdd 0 comparator
CBS bs 0 50f
Xwclock p1 p2 p1e p2e ch chb chd ha hb strobe dacp dacn 0 wires_clock_gen
Xwls hah hahb hbh hbhb chdh chdhb p1h p2h dph dnh rdyh rdyhb 0 wires_level_shifter
Xwsampler vshp vshn inp1 inn1 vcmi 0 wires_sampler
Xwint1 sump sumn o1p o1n out1p out1n 0 wires_integrator1
Xwint2 inp2 inn2 o2n o2p 0 wires_integrator2
Xwcomparator d db bs 0 wires_comparator

.include circuit/wires.sp

.save v(ib1s) v(ib1) v(ready) v(o1p) v(o1n) v(o2p) v(o2n) v(vcmo)
.tran 1n 10u 0 20n
.control
run

* settle the IB1 sink current to 5% of its final value
let ib = (v(ib1s) - v(ib1)) / 1k
let ifinal = ib[length(ib) - 1]
let err = abs(ib - ifinal) - 0.05 * abs(ifinal)
meas tran tbias when err=0 cross=last
let bias_us = tbias * 1e6

* READY
let half = vdd_final / 2
meas tran tready when v(ready)=half rise=last
let ready_us = tready * 1e6

* sample each output common mode at the end of every half period
let nsample = 20
let cm1 = vector(nsample)
let cm2 = vector(nsample)
let ref = vector(nsample)
let ts = vector(nsample)
let k = 0
while k < nsample
  let tk = (k + 1) * 0.5u - 5n
  meas tran c1 find v(o1p) at=$&tk
  meas tran c2 find v(o1n) at=$&tk
  meas tran c3 find v(o2p) at=$&tk
  meas tran c4 find v(o2n) at=$&tk
  meas tran c5 find v(vcmo) at=$&tk
  let cm1[k] = (c1 + c2) / 2
  let cm2[k] = (c3 + c4) / 2
  let ref[k] = c5
  let ts[k] = tk
  let k = k + 1
end

* the settling time is the first sample after the last one outside 1% of the
* final VCMO, since the clamps hold the outputs on a still-rising VCMO earlier
let vfinal = ref[nsample - 1]
let k = nsample - 1
let cmfb_us = 0
let cmfb2_us = 0
let found1 = 0
let found2 = 0
while k >= 0
  if found1 = 0
    if abs(cm1[k] - vfinal) > 0.01 * vfinal
      let found1 = 1
      if k < nsample - 1
        let cmfb_us = ts[k + 1] * 1e6
      else
        let cmfb_us = 1e3
      end
    end
  end
  if found2 = 0
    if abs(cm2[k] - vfinal) > 0.01 * vfinal
      let found2 = 1
      if k < nsample - 1
        let cmfb2_us = ts[k + 1] * 1e6
      else
        let cmfb2_us = 1e3
      end
    end
  end
  let k = k - 1
end
let cm1_end = cm1[nsample - 1]
let cm2_end = cm2[nsample - 1]
echo "vcmo_end = $&vfinal"
echo "cm1_end = $&cm1_end"
echo "cm2_end = $&cm2_end"
echo "bias_us = $&bias_us"
echo "cmfb_us = $&cmfb_us"
echo "cmfb2_us = $&cmfb2_us"
let k = 0
while k < nsample
  let t1 = ts[k] * 1e6
  let v1 = cm1[k]
  let v2 = cm2[k]
  echo "sample $&t1 us: ota1 $&v1 ota2 $&v2"
  let k = k + 1
end
echo "ready_us = $&ready_us"
.endc
.end
