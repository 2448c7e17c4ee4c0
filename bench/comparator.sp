comparator decisions at its own trip point

* Tighten the tolerances well below the smallest input, since the default
* reltol of 1e-3 allows about 1 mV of error at VDD/2.
.option reltol=1e-6 vntol=1e-8 klu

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

* differential input at VDD/2 behind 3 kohm (about 1/gm of ota2)
VIN vin 0 dc 0
VCM cm 0 {vdd/2}
ESP inps cm vin 0 0.5
ESN inns cm vin 0 -0.5
RSP inps inp 3k
RSN inns inn 3k

* comparator, clock_gen and their loads
XDUT inp inn strobe d db bs vdd 0 comparator
Xclock clk ready d db p1 p1b p1e p1eb p2 p2b p2e p2eb ch chb chd chdb ha hb strobe dacp dacn vdd 0 clock_gen

* The DAC phases' level shifters stand as their input capacitance, about
* 10 fF each. Nothing here is timed from DPH or DNH, and the shifters' VBAT
* edges took a third of the run.
CLSP dacp 0 10f
CLSN dacn 0 10f

* wire estimates and pin loads
Xwint2 0 0 inn inp 0 wires_integrator2
Xwcomparator d db bs 0 wires_comparator
Xwclock p1 p2 p1e p2e ch chb chd ha hb strobe dacp dacn 0 wires_clock_gen
CBS bs 0 50f
CP1E p1e 0 120f
CP2E p2e 0 120f

.include circuit/wires.sp

.save v(vdd) v(clk) v(strobe) v(p1) v(d) v(db) v(bs) v(xdut.sp) v(xdut.sn)
* Steps of at most 5 ns between edges, where nothing moves. The edges take
* steps of picoseconds at this reltol anyway.
.tran 0.1n 48.6u 0 5n

.control
set num_threads=1

* The run is one transient, stopped 300 ns before each strobe to set the next
* input. The first three strobes take +50, -50 and +50 mV. A search then finds
* the trip point after either held bit (the history), and each trip point is
* tested 1 uV past it, toward the opposite decision, and exactly at it.

* work plot, SP - SN on a 50 ps grid from each CLK edge
setplot new
set work = $curplot
let grid = 50e-12
let span = 800
let slots = 48
let index = vector(span)
let grid_time = index * grid
setscale grid_time

* search ends when opposite decisions lie within 0.2 uV
let close = 0.2e-6
let nudge = 0.05e-6
let large = 20e-3
let start_input = 50e-3

* cycle records, history 2 after the ramp
* roles: 1 large input, 2 search probe, 3 1 uV past the trip point, 4 at it
let input = vector(slots) * 0
let history = vector(slots) * 0 + 2
let bit = vector(slots) * 0
let role = vector(slots) * 0
let input[0] = start_input
let input[1] = -start_input
let input[2] = start_input
let role[0] = 1
let role[1] = 1
let role[2] = 1

* search state of each history: bracket, last two probes and their SP - SN
foreach hname 0 1
  foreach name lo hi haslo hashi count done trip xa_own xb_own ba_own bb_own
    let {$name}_{$hname} = 0
  end
  foreach name ya_own yb_own
    let {$name}_{$hname} = index * 0
  end
  let tests_{$hname} = 2
end
let y_last = index * 0
let y_before = index * 0
let x_last = 0
let x_before = 0
let broken = 0
alter vin dc = input[0]

let k = 1
let finished = 0
while finished = 0
  * Keep the tight tolerances from the input change to 150 ns after CLK
  * rises, over the strobe, the decision and P1 rising. The reset and CLK's
  * fall run at reltol 1e-4, since nothing is decided or timed there.
  let stop_at = 0.2e-6 + k * 1e-6
  let quiet_at = stop_at - 0.55e-6
  delete all
  stop when time > $&quiet_at
  if k = 1
    run
    set run_plot = $curplot
  else
    resume
  end
  setplot $work
  option reltol=1e-4 vntol=1e-6
  delete all
  stop when time > $&stop_at
  resume
  option reltol=1e-6 vntol=1e-8

  * held bit, SP - SN of the last strobe
  setplot $run_plot
  let n = length(time)
  let vh_now = v(vdd)[n - 1] / 2
  let held_now = v(bs)[n - 1] gt vh_now
  let difference = v(xdut.sp) - v(xdut.sn)
  setplot $work
  let vh = {$run_plot}.vh_now
  let linear = vh / 3
  let held = {$run_plot}.held_now
  let grid_time = index * grid + 0.5e-6 + (k - 1) * 1e-6
  setscale grid_time
  let y = interpolate({$run_plot}.difference)
  let history[k] = held

  * bit of the split, or the held bit without one
  let over = abs(y) gt vh
  let split = vecmin(index + span * (1 - over))
  if split < span
    let decided = y[split] lt 0
  else
    let decided = held
  end
  let cycle = k - 1
  let bit[cycle] = decided
  let x = input[cycle]
  let h = history[cycle]
  let r = role[cycle]
  echo "strobe $&cycle: input $&x V after $&h, bit $&decided"

  * add the decision to its history
  if (h < 2) & (r < 3)
    if h = 1
      set hname = 1
    else
      set hname = 0
    end
    foreach name lo hi haslo hashi count done trip xa_own xb_own ba_own bb_own ya_own yb_own
      let {$name} = {$name}_{$hname}
    end
    let count = count + 1
    let yb_own = ya_own
    let xb_own = xa_own
    let ya_own = y
    let xa_own = x
    let bb_own = ba_own
    let ba_own = decided
    if decided
      if (hashi = 0) | (x < hi)
        let hi = x
        let hashi = 1
      end
    else
      if (haslo = 0) | (x > lo)
        let lo = x
        let haslo = 1
      end
    end
    if haslo & hashi
      if hi <= lo
        let broken = 1
      end
      if (hi - lo < close) & (done = 0)
        let done = 1
        let trip = (lo + hi) / 2
        echo "trip point after a $hname: $&trip V"
      end
    end
    foreach name lo hi haslo hashi count done trip xa_own xb_own ba_own bb_own ya_own yb_own
      let {$name}_{$hname} = {$name}
    end
  end
  let y_before = y_last
  let x_before = x_last
  let y_last = y
  let x_last = x

  * load the held history
  if held
    set hname = 1
    let other_work = (done_0 eq 0) | (tests_0 gt 0)
  else
    set hname = 0
    let other_work = (done_1 eq 0) | (tests_1 gt 0)
  end
  foreach name lo hi haslo hashi count done trip tests xa_own xb_own ba_own bb_own ya_own yb_own
    let {$name} = {$name}_{$hname}
  end

  * choose the next input
  let next = 0
  let next_role = 0
  if (broken = 1) | (k >= slots - 1)
    let finished = 1
  else
    if done = 0
      * Take the secant of SP - SN through this history's last two probes (the
      * last two of either history while it has fewer) at the last grid point
      * where both are still linear. The secant's zero moves toward the trip
      * point for some nanoseconds after the strobe, so a closer pair, which
      * stays linear longer, estimates better.
      if count >= 2
        let ya = ya_own
        let yb = yb_own
        let xa = xa_own
        let xb = xb_own
      else
        let ya = y_last
        let yb = y_before
        let xa = x_last
        let xb = x_before
      end
      let both = (abs(ya) lt linear) * (abs(yb) lt linear)
      let reach = vecmin(index + span * both) - 1
      let next = (lo + hi) / 2
      let secant = 0
      if reach >= 0
        let gap = yb[reach] - ya[reach]
        if abs(gap) > 1e-9
          let next = xa - ya[reach] * (xb - xa) / gap
          let secant = 1
        end
      end
      if haslo & hashi
        * Where the last two probes fell on one side, their estimate falls
        * short on that side too, so go past it by a twentieth of the older
        * probe's distance. Otherwise go 0.05 uV past it toward the far end of
        * the bracket, so that the next decision can close it. Keep 1/32 of
        * the bracket from either end, so that every decision shrinks it.
        let width = hi - lo
        if secant = 0
          let next = (lo + hi) / 2
        end
        if (count >= 2) & (ba_own = bb_own)
          let next = next + (1 - 2 * ba_own) * abs(xb_own - next) / 20
        else
          let next = next + nudge * (1 - 2 * ((next - lo) gt (hi - next)))
        end
        if next < lo + width / 32
          let next = lo + width / 32
        end
        if next > hi - width / 32
          let next = hi - width / 32
        end
      else
        if haslo & ((secant = 0) | (next <= lo))
          let next = lo + large
        end
        if hashi & ((secant = 0) | (next >= hi))
          let next = hi - large
        end
      end
      let next_role = 2
    else
      if tests > 0
        if tests = 2
          let next = trip + 1e-6 * (1 - 2 * held)
          let next_role = 3
        else
          let next = trip
          let next_role = 4
        end
        let tests_{$hname} = tests - 1
      else
        if other_work
          let next = trip + large * (1 - 2 * held)
          let next_role = 1
        else
          let finished = 1
        end
      end
    end
  end

  if finished = 0
    if k > 2
      let input[k] = next
      let role[k] = next_role
    end
    alter vin dc = input[k]
    let k = k + 1
  end
end

* finish the last cycle, up to the next strobe
let cycles = k
let last_cycle = k - 1
let stop_at = 0.5e-6 + cycles * 1e-6 + 1e-9
delete all
stop when time > $&stop_at
resume
echo "search ended after $&cycles strobes"

* Each cycle runs from one CLK rise to the next. The split is the first time
* after STROBE rises at which |SP - SN| exceeds VDD/2. D, DB and BS are timed
* by their last crossing of VDD/2 in the cycle, and sampled 20 ns before each
* phase ends. comparator_post.py takes a decision as complete at the later of
* the split and those crossings, its margin as P1 rising through VDD/2 less
* that time, and BS delay from CLK rising through VDD/2 to BS crossing VDD/2
* for a changed bit, or to the split for a kept one.
setplot $run_plot
let n = length(time)
let vh = {$work}.vh
let points = vector(n)
let pairs = vector(n - 1)
let gap = time[1, n - 1] - time[0, n - 2]
let magnitude = abs(v(xdut.sp) - v(xdut.sn))
let cycles = {$work}.cycles
let t_clk = vector(cycles) * 0
let t_strobe = vector(cycles) * 0
let t_p1 = vector(cycles) * 0
let t_split = vector(cycles) * 0
let split_bit = vector(cycles) * 0
let t_d = vector(cycles) * 0
let t_db = vector(cycles) * 0
let t_bs = vector(cycles) * 0
let d_p1 = vector(cycles) * 0
let db_p1 = vector(cycles) * 0
let bs_p1 = vector(cycles) * 0
let d_p2 = vector(cycles) * 0
let db_p2 = vector(cycles) * 0
let bs_p2 = vector(cycles) * 0
let c = 0
while c < cycles
  let begin = 0.5e-6 + c * 1e-6
  let inside = (time ge begin) * (time lt begin + 1e-6)

  * first rise of CLK, STROBE and P1 through VDD/2, -1 where there is none
  foreach signal clk strobe p1
    let s = v($signal)
    let at = vecmin(points + n * (1 - inside * (s ge vh)))
    let crossed = -1
    if (at > 0) & (at < n)
      let crossed = time[at - 1] + (vh - s[at - 1]) * gap[at - 1] / (s[at] - s[at - 1])
    end
    let t_{$signal}[c] = crossed
  end

  * split after STROBE
  let from = vecmin(points + n * (1 - inside * (v(strobe) ge vh)))
  let at = vecmin(points + n * (1 - inside * (points ge from) * (magnitude gt vh)))
  let t_split[c] = -1
  let split_bit[c] = -1
  if (at > 0) & (at < n)
    let t_split[c] = time[at - 1] + (vh - magnitude[at - 1]) * gap[at - 1] / (magnitude[at] - magnitude[at - 1])
    let split_bit[c] = v(xdut.sp)[at] lt v(xdut.sn)[at]
  end

  * last crossing of D, DB and BS, and their levels late in each phase
  let early = vecmax(points * (time le begin + 480e-9))
  let late = vecmax(points * (time le begin + 980e-9))
  foreach signal d db bs
    let s = v($signal)
    let high = s ge vh
    let change = (high[1, n - 1] ne high[0, n - 2]) * inside[1, n - 1] * inside[0, n - 2]
    let at = vecmax((pairs + 1) * change) - 1
    let crossed = -1
    if at >= 0
      let crossed = time[at] + (vh - s[at]) * gap[at] / (s[at + 1] - s[at])
    end
    let t_{$signal}[c] = crossed
    let {$signal}_p1[c] = high[early]
    let {$signal}_p2[c] = high[late]
  end
  let c = c + 1
end

* one row a cycle, and one a history
set wr_singlescale
set wr_vecnames
setplot new
let cycle = vector({$run_plot}.cycles)
setscale cycle
let last_cycle = {$work}.last_cycle
foreach name input history bit role
  let {$name} = {$work}.{$name}[0, last_cycle]
end
foreach name t_clk t_strobe t_split split_bit t_p1 t_d t_db t_bs d_p1 db_p1 bs_p1 d_p2 db_p2 bs_p2
  let {$name} = {$run_plot}.{$name}
end
wrdata cycles.dat input history bit role t_clk t_strobe t_split split_bit t_p1 t_d t_db t_bs d_p1 db_p1 bs_p1 d_p2 db_p2 bs_p2
setplot new
let held = vector(2)
setscale held
let lo = vector(2)
let hi = vector(2)
let found = vector(2)
let lo[0] = {$work}.lo_0
let hi[0] = {$work}.hi_0
let found[0] = {$work}.haslo_0 * {$work}.hashi_0 * (1 - {$work}.broken)
let lo[1] = {$work}.lo_1
let hi[1] = {$work}.hi_1
let found[1] = {$work}.haslo_1 * {$work}.hashi_1 * (1 - {$work}.broken)
wrdata trip.dat lo hi found
echo "cycle table written"
rusage time
.endc
.end
