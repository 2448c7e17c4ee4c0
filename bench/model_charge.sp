drum-gauge model parameters: charge of the first integrator's input and DAC each cycle

* The front end and integrator1 with both summing nodes held at VCMI behind zero-volt
* ammeters, and OUT1 held at VCMO, so the charge that each cycle moves into CF1 is the
* ammeters' current integrated over the cycle. The comparator's decisions are replaced by
* the pattern 1 0 then 1 0 0 1 0 1 1 0, applied just after each CLK rise. Over the last
* eight cycles the pattern carries no net DAC charge, spans both chop states equally and
* cancels a drift that is linear in time. An .ac run then gives CF1 on each side.
* point.spice holds the corner, the cells, vin, the common mode and the cycle count.
.include point.spice

* supplies
VDD vdd 0 {vdd}
VBAT vbat 0 {vbat}

* shunt terminals through 10 ohm, 100 nF across the pins
VSHP shunt_p 0 {vcm + vin/2}
VSHN shunt_n 0 {vcm - vin/2}
RSHP shunt_p vshp 10
RSHN shunt_n vshn 10
CSHUNT vshp vshn 100n

* 1 MHz clock through 50 ohm, 2 ns edges
VCLK clock 0 PULSE(0 {vdd} 0.5u 2n 2n 498n 1u)
RCLK clock clk 50

* decision pattern through 50 ohm, both low for 4 ns at each change as the comparator leaves them
VD dpat 0 PWL(0 0 0.506u 0 0.507u {vdd} 1.500u {vdd} 1.501u 0 2.506u 0 2.507u {vdd} 3.500u {vdd}
+ 3.501u 0 5.506u 0 5.507u {vdd} 6.500u {vdd} 6.501u 0 7.506u 0 7.507u {vdd} 9.500u {vdd} 9.501u 0)
VDB dbpat 0 PWL(0 0 1.506u 0 1.507u {vdd} 2.500u {vdd} 2.501u 0 3.506u 0 3.507u {vdd} 5.500u {vdd}
+ 5.501u 0 6.506u 0 6.507u {vdd} 7.500u {vdd} 7.501u 0 9.506u 0 9.507u {vdd})
RD dpat d 50
RDB dbpat db 50

* trim word 32, reference through 50 ohm
RTRIM0 trim0 0 1k
RTRIM1 trim1 0 1k
RTRIM2 trim2 0 1k
RTRIM3 trim3 0 1k
RTRIM4 trim4 0 1k
RTRIM5 trim5 vdd 1k
VREFP reference_p 0 1.15
VREFN reference_n 0 0.65
RREFP reference_p vrefp 50
RREFN reference_n vrefn 50

* blocks
Xbias vdd 0 ib1 ib2 vcmi vcmo ready bias
Xclock clk ready d db p1 p1b p1e p1eb p2 p2b p2e p2eb ch chb chd chdb ha hb strobe dacp dacn vdd 0 clock_gen
Xls_dp dacp dph dphb vdd vbat 0 level_shifter
Xls_dn dacn dnh dnhb vdd vbat 0 level_shifter
Xls_rdy ready rdyh rdyhb vdd vbat 0 level_shifter
Xfront vshp vshn ha hb chd ch chb p1e p2e trim0 trim1 trim2 trim3 trim4 trim5 vcmi inp1 inn1
+ sump sumn o1p o1n out1p out1n vbat vdd 0 front_end
Xintegrator1 sump sumn out1p out1n vrefp vrefn dph dnh p1e p2e vcmi rdyhb vdd vbat 0 integrator1
Xwclock p1 p2 p1e p2e ch chb chd ha hb strobe dacp dacn 0 wires_clock_gen
Xwls 0 0 dph dnh rdyh rdyhb 0 wires_level_shifter
Xwfront inp1 inn1 vcmi 0 wires_front_end
Xwint1 sump sumn o1p o1n out1p out1n 0 wires_integrator1

* summing nodes at VCMI and OUT1 at VCMO, each through an ammeter
EVG vg 0 vcmi 0 1
VAMP vg sump 0
VAMN vg sumn 0
EVO vo 0 vcmo 0 1
VOUTP vo out1p 0 ac 1
VOUTN vo out1n 0 ac 1
RO1P o1p vcmo 100meg
RO1N o1n vcmo 100meg

* temperature probe
RTEMP vdd 0 1meg

* The ammeter currents are integrated afterwards, so the step is capped to keep every
* switching edge in the record. At the default reltol the ratio of input to DAC charge moved by
* up to 2% from point to point, and by 0.06% at 1e-4.
.options klu xmu=0.45 trtol=20 reltol=1e-4
.save i(VAMP) i(VAMN) v(vshp) v(vshn)
.tran 10n {cycles * 1u + 0.5u} 0 50n

.control
set num_threads=1
run
let charge = i(VAMP) - i(VAMN)
let vind = v(vshp) - v(vshn)
wrdata charge.txt charge vind
ac lin 1 100k 100k
let cf_p = abs(imag(i(VAMP))) / (2 * pi * 100e3)
let cf_n = abs(imag(i(VAMN))) / (2 * pi * 100e3)
echo "cf1 $&cf_p $&cf_n"
let temp_c = @rtemp[temp]
echo "temp_c = $&temp_c"
echo "charge run done"
.endc
.end
