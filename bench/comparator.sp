comparator decisions at small inputs

* The comparator is strobed by clock_gen on a 1 MHz clock and drives clock_gen's
* DAC gates and the BS pin load. Its inputs sit at VDD/2, where the second
* integrator's common-mode feedback holds them, behind 3 kohm (about 1/gm of
* ota2) and the wire estimate. The input changes sign every cycle and shrinks
* from 20 mV to 10 uV, so each decision follows an opposite one.

* Tighten the tolerances well below the smallest input, since the default
* reltol of 1e-3 allows about 1 mV of error at VDD/2.
.option reltol=1e-6 vntol=1e-8

* Ramp the supply up before the first strobe rather than start from an operating
* point, which finds the latch only through ngspice's transient fallback.
VSRC vsrc 0 PWL(0 0 0.3u {vdd})
RSRC vsrc vdd 1
VBAT vbat 0 {vbat}

* 1 MHz clock through 50 ohm, 2 ns edges, READY held high
VCLK clock 0 PULSE(0 {vdd} 0.5u 2n 2n 498n 1u)
RCLK clock clk 50
VRDY rdys 0 PWL(0 0 0.3u {vdd})
RRDY rdys ready 50

* differential input, each value set 300 ns before its strobe
VIN vin 0 PWL(0 20m 0.2u 20m 0.201u 20m
+ 1.2u 20m 1.201u -20m 2.2u -20m 2.201u 10m 3.2u 10m 3.201u -10m
+ 4.2u -10m 4.201u 3m 5.2u 3m 5.201u -3m 6.2u -3m 6.201u 1m 7.2u 1m 7.201u -1m
+ 8.2u -1m 8.201u 0.3m 9.2u 0.3m 9.201u -0.3m 10.2u -0.3m 10.201u 0.1m 11.2u 0.1m 11.201u -0.1m
+ 12.2u -0.1m 12.201u 30u 13.2u 30u 13.201u -30u 14.2u -30u 14.201u 10u 15.2u 10u 15.201u -10u)
VCM cm 0 {vdd/2}
ESP inps cm vin 0 0.5
ESN inns cm vin 0 -0.5
RSP inps inp 3k
RSN inns inn 3k

* comparator, clock_gen and their loads
XDUT inp inn strobe d db bs vdd 0 comparator
Xclock clk ready d db p1 p1b p1e p1eb p2 p2b p2e p2eb ch chb chd chdb ha hb strobe dacp dacn vdd 0 clock_gen
Xls_dp dacp dph dphb vdd vbat 0 level_shifter
Xls_dn dacn dnh dnhb vdd vbat 0 level_shifter
Xwint2 0 0 inn inp 0 wires_integrator2
Xwcomparator d db bs 0 wires_comparator
Xwclock p1 p2 p1e p2e ch chb chd ha hb strobe dacp dacn 0 wires_clock_gen
CBS bs 0 50f
CP1E p1e 0 120f
CP2E p2e 0 120f

.include circuit/wires.sp

.save v(vdd) v(clk) v(strobe) v(d) v(db) v(bs) v(p1) v(vin)
.tran 0.1n 16u 0 2n

.control
set num_threads=1
run
let vh = v(vdd)[length(v(vdd)) - 1] / 2
let count = 16

* judge every decision from D 300 ns after its strobe
let wrong = 0
let wrong_max = 0
let resolve_max = 0
let bs_max = 0
let p1_margin = 1000
let previous = 0
let k = 0
while k < count
  let tk = 0.5u + k * 1u
  let tsample = tk + 300n
  let tstart = tk - 50n
  let tinput = tk - 10n
  meas tran vink find v(vin) at=$&tinput
  meas tran dk find v(d) at=$&tsample
  meas tran dbk find v(db) at=$&tsample
  let decided = dk gt vh
  let expected = vink gt 0
  let flipped = decided ne previous

  * times of the strobe, the clock, the decision, BS and P1 from the samples
  let late = time gt tstart
  let tclk = vecmin(time + 1 - late * (v(clk) gt vh))
  let tstrobe = vecmin(time + 1 - late * (v(strobe) gt vh))
  let tp1 = vecmin(time + 1 - late * (v(p1) gt vh))
  if decided
    let tout = vecmin(time + 1 - late * (v(d) gt vh))
    let tbs = vecmin(time + 1 - late * (v(bs) gt vh))
  else
    let tout = vecmin(time + 1 - late * (v(db) gt vh))
    let tbs = vecmin(time + 1 - late * (v(bs) lt vh))
  end
  let resolve = (tout - tstrobe) * 1e9
  let bs_delay = (tbs - tclk) * 1e9
  let margin = (tp1 - tout) * 1e9

  * only a decision that changed state has an edge to time
  if decided ne expected
    let wrong_uv = abs(vink) * 1e6
    if abs(vink) ge 1e-3
      let wrong = wrong + 1
    end
    if wrong_uv > wrong_max
      let wrong_max = wrong_uv
    end
    echo "decision $&k: input $&vink V, D $&dk DB $&dbk, wrong"
  else
    if flipped * (k > 0)
      if resolve > resolve_max
        let resolve_max = resolve
      end
      if bs_delay > bs_max
        let bs_max = bs_delay
      end
      if margin < p1_margin
        let p1_margin = margin
      end
      echo "decision $&k: input $&vink V, D $&dk DB $&dbk, resolved in $&resolve ns, BS after $&bs_delay ns, $&margin ns before P1"
    else
      echo "decision $&k: input $&vink V, D $&dk DB $&dbk, right but unchanged, not timed"
    end
  end
  let previous = decided
  let k = k + 1
end

echo "wrong_decisions = $&wrong"
echo "wrong_max_uv = $&wrong_max"
echo "resolve_ns = $&resolve_max"
echo "bs_delay_ns = $&bs_max"
echo "p1_margin_ns = $&p1_margin"
.endc
.end
