drum-gauge start-up on a 1 us supply ramp
.csparam vdd_final = {vdd}

* VBAT and the shunt come up first, as a battery is there before the core supply, so every
* level shifter's latch starts from its power-up state. Times count from the VDD ramp at t0.
.param t0=2u
.csparam t0 = {t0}

* supplies
VSRC vsrc 0 pwl(0 0 {t0} 0 {t0 + 1u} {vdd})
RSRC vsrc vdd 1
VBSRC vbsrc 0 pwl(0 0 1u {vbat})
RBSRC vbsrc vbat 1

* shunt at zero input, common mode VBAT/2 and rising with VBAT, through 10 ohm with 100 nF across
VSHP shunt_p 0 pwl(0 0 1u {vbat/2})
VSHN shunt_n 0 pwl(0 0 1u {vbat/2})
RSHP shunt_p vshp 10
RSHN shunt_n vshn 10
CSHUNT vshp vshn 100n

* clock through 50 ohm, 2 ns edges
VCLK clks 0 pulse(0 {vdd} {t0 + 500n} 2n 2n 498n 1u)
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

.save v(xdut.xbias.nr) v(xdut.ready) v(xdut.o1p) v(xdut.o1n) v(xdut.out2p) v(xdut.out2n) v(xdut.vcmo)
+ v(xdut.dph) v(xdut.dnh) i(vbsrc)
* Tighten reltol so that the comparator's decisions are the circuit's. At the default 1e-3,
* ota2's output common mode at ff_hot ended 13.9 mV above VCMO; at 1e-4 and 1e-5 it ends
* 5.6 and 5.5 mV above.
.options reltol=1e-4 klu
.tran 1n {t0 + 20u} 0 20n
.control
run

* settle the reference current to 5% of its final value, read across the
* constant-gm resistor, which every sink mirrors
let ib = v(xdut.xbias.nr)
let ifinal = ib[length(ib) - 1]
let err = abs(ib - ifinal) - 0.05 * abs(ifinal)
meas tran tbias when err=0 cross=last
let bias_us = (tbias - t0) * 1e6

* READY
let half = vdd_final / 2
meas tran tready when v(xdut.ready)=half rise=last
let ready_us = (tready - t0) * 1e6

* sample each output common mode at the end of every half period
let nsample = 40
let cm1 = vector(nsample)
let cm2 = vector(nsample)
let ref = vector(nsample)
let ts = vector(nsample)
let k = 0
while k < nsample
  let tk = t0 + (k + 1) * 0.5u - 5n
  meas tran c1 find v(xdut.o1p) at=$&tk
  meas tran c2 find v(xdut.o1n) at=$&tk
  meas tran c3 find v(xdut.out2p) at=$&tk
  meas tran c4 find v(xdut.out2n) at=$&tk
  meas tran c5 find v(xdut.vcmo) at=$&tk
  let cm1[k] = (c1 + c2) / 2
  let cm2[k] = (c3 + c4) / 2
  let ref[k] = c5
  let ts[k] = tk - t0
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
  let v3 = ref[k]
  echo "sample $&t1 us: ota1 $&v1 ota2 $&v2 vcmo $&v3"
  let k = k + 1
end
echo "ready_us = $&ready_us"

* both gates of one DAC capacitor above 0.5 V, from the supply ramp through every strobe
let both = (v(xdut.dph) gt 0.5) * (v(xdut.dnh) gt 0.5)
let tend = t0 + 20u
meas tran overlap integ both from=0 to=$&tend
meas tran overlap_vdd integ both from=$&t0 to=$&tend
let before_vdd_ns = (overlap - overlap_vdd) * 1e9
echo "dac_overlap_before_vdd_ns = $&before_vdd_ns"
let dac_overlap_ns = overlap_vdd * 1e9
echo "dac_overlap_ns = $&dac_overlap_ns"

* current drawn from VBAT while VDD is still at 0 V, over the last 0.5 us before the VDD ramp
let tfrom = t0 - 0.5u
meas tran ivbat_off avg i(vbsrc) from=$&tfrom to=$&t0
let vbat_off_ua = -ivbat_off * 1e6
echo "vbat_off_ua = $&vbat_off_ua"
.endc
.end
