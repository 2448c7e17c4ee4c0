bias start-up on a 1 ms supply ramp
.csparam vdd_final = {vdd}

* supplies
VSRC vsrc 0 pwl(0 0 1m {vdd})
RSRC vsrc vdd 1

* bias block and its loads
XBIAS vdd 0 ib1 ib2 vcmi vcmo ready bias

* diode loads as in ota1 and ota2, with a sense resistor
* Read the current from the resistor's drop, since the branch current of a
* source ammeter rings under trapezoidal integration.
RSENSE ibd ib1 1k
XMD1 ibd ibd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
CRDY ready 0 20f

.tran 20n 1.02m 0 50n
.control
run

* find when VDD crosses 1.62 V on the source ramp
let t162 = 1m * 1.62 / vdd_final

* settle the sink current to 5% of its final value
let ib = (v(ibd) - v(ib1)) / 1k
let ifinal = ib[length(ib) - 1]
let err = abs(ib - ifinal) - 0.05 * abs(ifinal)
meas tran tbias when err=0 cross=last
let half = vdd_final / 2
meas tran tready when v(ready)=half rise=last
let bias_us = (tbias - t162) * 1e6
let ready_us = (tready - t162) * 1e6
if bias_us < 0
  let bias_us = 0
end
if ready_us < 0
  let ready_us = 0
end
let ib1_ua = ifinal * 1e6
echo "ib1_final_ua = $&ib1_ua"
echo "bias_us = $&bias_us"
echo "ready_us = $&ready_us"
.endc
.end
