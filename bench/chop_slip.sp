drum-gauge chopper toggle over 300 cycles

* supplies
VDD vdd 0 {vdd}
VBAT vbat 0 {vbat}

* clock, READY and decisions through 50 ohm, 2 ns edges
VCLK clks 0 pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
RCLK clks clk 50
VRDY rdys 0 pwl(0 0 1u 0 1.002u {vdd})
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

* The step limit, the damped trapezoidal rule and trtol are those of the offset and modulator
* decks, where a slip spoils the figures. Device bypass, which skips transistors whose
* terminals have not moved, runs this deck a third faster and moved the toggle delay at ff_hot
* by 0.3 ps. Those decks cannot use it: it moved the whole modulator's reading at zero input by
* 0.34 mV and the offset deck's gain spread to 0.05%.
.options klu xmu=0.45 trtol=20 bypass=1
.tran 10n 302.5u 0 50n
.save v(clk) v(ready) v(ch) v(ha) v(hb)

.control
set num_threads=1
set wr_singlescale
run
wrdata chop_slip.txt v(clk) v(ready) v(ch) v(ha) v(hb)
echo "chop_slip record written"
.endc
.end
