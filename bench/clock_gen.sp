clock_gen timing with its real loads

* supplies
VDD vdd 0 {vdd}
VBAT vbat 0 {vbat}

* stimulus through 50 ohm
VCLK clks 0 pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
RCLK clks clk 50
VRDY rdys 0 pulse(0 {vdd} 1u 2n 2n 20u 40u)
RRDY rdys ready 50
VD ds 0 pulse(0 {vdd} 2.255u 2n 2n 1998n 3u)
RD ds d 50
VDB dbs 0 pulse({vdd} 0 2.255u 2n 2n 1998n 3u)
RDB dbs db 50

XDUT clk ready d db p1 p1b p1e p1eb p2 p2b p2e p2eb ch chb chd chdb ha hb strobe dacp dacn vdd 0 clock_gen

* level shifters of the top level
XLHA ha hah hahb vdd vbat 0 level_shifter
XLHB hb hbh hbhb vdd vbat 0 level_shifter
XLCHD chd chdh chdhb vdd vbat 0 level_shifter
XLP1 p1 p1h p1hb vdd vbat 0 level_shifter
XLP2 p2 p2h p2hb vdd vbat 0 level_shifter
XLDP dacp dph dphb vdd vbat 0 level_shifter
XLDN dacn dnh dnhb vdd vbat 0 level_shifter
XLRDY ready rdyh rdyhb vdd vbat 0 level_shifter

* HV gate loads
CHAH hah 0 100f
CHAHB hahb 0 100f
CHBH hbh 0 100f
CHBHB hbhb 0 100f
CCDH chdh 0 100f
CCDHB chdhb 0 100f
CP1H p1h 0 100f
CP1HB p1hb 0 100f
CP2H p2h 0 100f
CP2HB p2hb 0 100f
CDPH dph 0 100f
CDPHB dphb 0 100f
CDNH dnh 0 100f
CDNHB dnhb 0 100f
CRH rdyh 0 100f
CRHB rdyhb 0 100f

* core gate loads: sampler 60 fF, two integrators 30 fF each, chop_in 20 fF, comparator 30 fF
CLP1E p1e 0 120f
CLP2E p2e 0 120f
CLCH ch 0 20f
CLCHB chb 0 20f
CLST strobe 0 30f

* wire estimates
CWP1 p1 0 40f
CWP2 p2 0 40f
CWP1E p1e 0 80f
CWP2E p2e 0 80f
CWCH ch 0 40f
CWCHB chb 0 40f
CWCHD chd 0 20f
CWHA ha 0 20f
CWHB hb 0 20f
CWST strobe 0 20f
CWDP dacp 0 20f
CWDN dacn 0 20f
CWHAH hah 0 40f
CWHAHB hahb 0 40f
CWHBH hbh 0 40f
CWHBHB hbhb 0 40f
CWCDH chdh 0 30f
CWCDHB chdhb 0 30f

.tran 0.5n 10u
.save v(clk) v(ready) v(p1) v(p1e) v(p2) v(p2e) v(ch) v(chd) v(ha) v(hb) v(strobe) v(dacp) v(dacn)
+ v(xdut.m) v(xdut.mb) v(xdut.s) v(xdut.sb)
+ v(hah) v(hahb) v(hbh) v(hbhb) v(chdh) v(chdhb) v(vdd) v(vbat) i(vdd)

.control
set num_threads=1
run
let vh = v(vdd)[0]/2
let bh = v(vbat)[0]/2

* per cycle after READY, CLK falls at 1.75 us + k us
let ncycle = 8
let k = 0
let margin = 1
let lag = 1
let g1 = 1
let g2 = 1
let sd = 0
let dead = 1
let on = 0.2*v(vdd)[0]
let off = 0.8*v(vdd)[0]
while k < ncycle
  let tf = 1.7u + k*1u
  let tr = 2.2u + k*1u
  meas tran tclkf when v(clk)=$&vh fall=1 td=$&tf
  meas tran tclkr when v(clk)=$&vh rise=1 td=$&tr
  meas tran th1 when v(hah)=$&bh cross=1 td=$&tclkf
  meas tran th2 when v(hahb)=$&bh cross=1 td=$&tclkf
  meas tran th3 when v(hbh)=$&bh cross=1 td=$&tclkf
  meas tran th4 when v(hbhb)=$&bh cross=1 td=$&tclkf
  meas tran th5 when v(chdh)=$&bh cross=1 td=$&tclkf
  meas tran th6 when v(chdhb)=$&bh cross=1 td=$&tclkf
  meas tran tp2e when v(p2e)=$&vh rise=1 td=$&tclkf
  meas tran tp1f when v(p1)=$&vh fall=1 td=$&tclkf
  meas tran tp2r when v(p2)=$&vh rise=1 td=$&tclkf
  meas tran tch when v(ch)=$&vh cross=1 td=$&tclkf
  meas tran tchd when v(chd)=$&vh cross=1 td=$&tclkf
  * P2 can fall just before CLK crosses VDD/2 at ff and -40 C, so search from 10 ns earlier
  let tsearch = tclkr - 10n
  meas tran tp2f when v(p2)=$&vh fall=1 td=$&tsearch
  meas tran tp1r when v(p1)=$&vh rise=1 td=$&tclkr
  meas tran tstr when v(strobe)=$&vh rise=1 td=$&tclkr

  * toggle enables, each side of one latch shut before that side of the other opens
  meas tran tmn when v(xdut.m)=$&on fall=1 td=$&tclkf
  meas tran tsn when v(xdut.s)=$&on rise=1 td=$&tclkf
  meas tran tmp when v(xdut.mb)=$&off rise=1 td=$&tclkf
  meas tran tsp when v(xdut.sb)=$&off fall=1 td=$&tclkf
  meas tran rsn when v(xdut.s)=$&on fall=1 td=$&tclkr
  meas tran rmn when v(xdut.m)=$&on rise=1 td=$&tclkr
  meas tran rsp when v(xdut.sb)=$&off rise=1 td=$&tclkr
  meas tran rmp when v(xdut.mb)=$&off fall=1 td=$&tclkr
  compose gaps values tsn-tmn tsp-tmp rmn-rsn rmp-rsp
  let dt = vecmin(gaps)
  compose hv values th1 th2 th3 th4 th5 th6
  let last = vecmax(hv)
  let m = tp2e - last
  let l = tchd - tch
  let a = tp2r - tp1f
  let b = tp1r - tp2f
  let s = tstr - tclkr
  echo "cycle $&k: hv_last $&last p2e $&tp2e margin $&m lag $&l gap1 $&a gap2 $&b strobe $&s"
  if m < margin
    let margin = m
  end
  if l < lag
    let lag = l
  end
  if a < g1
    let g1 = a
  end
  if b < g2
    let g2 = b
  end
  if s > sd
    let sd = s
  end
  if dt < dead
    let dead = dt
  end
  let k = k + 1
end

* overlap after READY
let run = time gt 1.1u
let hab = run * (v(ha) gt vh) * (v(hb) gt vh)
let pab = run * (v(p1) gt vh) * (v(p2) gt vh)
let overlap_ok = 1
if vecmax(hab) > 0
  let overlap_ok = 0
end
if vecmax(pab) > 0
  let overlap_ok = 0
end

let gap_margin_ns = margin*1e9
let chop_lag_ns = lag*1e9
let gap1_ns = g1*1e9
let gap2_ns = g2*1e9
let strobe_delay_ns = sd*1e9
echo "gap_margin_ns = $&gap_margin_ns"
echo "chop_lag_ns = $&chop_lag_ns"
echo "gap1_ns = $&gap1_ns"
echo "gap2_ns = $&gap2_ns"
echo "overlap_ok = $&overlap_ok"
echo "strobe_delay_ns = $&strobe_delay_ns"
let toggle_dead_ns = dead*1e9
echo "toggle_dead_ns = $&toggle_dead_ns"
.endc
.end
