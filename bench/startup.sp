start-up of bias, ota1 and ota2 on a 1 us supply ramp
.csparam vdd_final = {vdd}

* supplies
VSRC vsrc 0 pwl(0 0 1u {vdd})
RSRC vsrc vdd 1
VBSRC vbsrc 0 {vbat}
RBSRC vbsrc vbat 1

* clock and comparator decision
VCLK clks 0 pulse(0 {vdd} 500n 2n 2n 498n 1u)
RCLK clks clk 50
VDEC dsrc 0 0
RD dsrc d 50
RDB vdd db 50

* bias, clock generator and level shifters
XBIAS vdd 0 ib1s ib2s vcmi vcmo ready bias
XCG clk ready d db p1 p1b p1e p1eb p2 p2b p2e p2eb ch chb chd chdb ha hb strobe dacp dacn vdd 0 clock_gen
XLS1 p1 p1h p1hb vdd vbat 0 level_shifter
XLS2 p2 p2h p2hb vdd vbat 0 level_shifter
XLSR ready rdyh rdyhb vdd vbat 0 level_shifter

* sense resistors in the sink lines
RIB1 ib1s ib1 1k
RIB2 ib2s ib2 1k

* ---- first integrator stand-in: CF1 10 pF, Cs 10 pF switched to VCMI (P1E) and the input (P2E)
XOTA1 inp1 inn1 o1p o1n vcmo ib1 p1h p2h rdyh rdyhb vdd 0 ota1
CF1P o1n inp1 10p
CF1N o1p inn1 10p
CSP1 csp 0 10p
CSN1 csn 0 10p
XS1P csp p1e vcmi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1N csn p1e vcmi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2P csp p2e inp1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2N csn p2e inn1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- second integrator stand-in: Cs2 1.5 pF samples OUT1 on P1H, CF2 3 pF
XOTA2 inp2 inn2 o2p o2n vcmo ib2 p1h p2h rdyh rdyhb vdd 0 ota2
CF2P o2n inp2 3p
CF2N o2p inn2 3p
CS2P l2p r2p 1.5p
CS2N l2n r2n 1.5p
XT1P l2p p1h o1n 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1N l2n p1h o1p 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2 l2p p2h l2n 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1P r2p p1e vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1N r2n p1e vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2P r2p p2e inp2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2N r2n p2e inn2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CCMPP o2p 0 20f
CCMPN o2n 0 20f
* ---- end of integrator stand-ins

.tran 1n 10u 0 2n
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
