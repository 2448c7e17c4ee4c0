drum-gauge model parameters: signs of the second integrator's input and DAC charge

* integrator2 with its summing nodes held at VCMI behind zero-volt ammeters, OUT2 at VCMO,
* and OUT1 held 50 mV apart about VCMO. The comparator's decisions are replaced by the
* pattern 1 0 then 1 0 0 1 0 1 1 0, as in the first integrator's charge deck, and the charge
* of each cycle gives the signs of the input and DAC terms. Their sizes come from ota2's
* closed loop. point.spice holds the corner and the cells.
.include point.spice

* supplies
VDD vdd 0 {vdd}
VBAT vbat 0 {vbat}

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

* reference through 50 ohm
VREFP reference_p 0 1.15
VREFN reference_n 0 0.65
RREFP reference_p vrefp 50
RREFN reference_n vrefn 50

* blocks
Xbias vdd 0 ib1 ib2 vcmi vcmo ready bias
Xclock clk ready d db p1 p1b p1e p1eb p2 p2b p2e p2eb ch chb chd chdb ha hb strobe dacp dacn vdd 0 clock_gen
Xls_p1 p1 p1h p1hb vdd vbat 0 level_shifter
Xls_p2 p2 p2h p2hb vdd vbat 0 level_shifter
Xls_dp dacp dph dphb vdd vbat 0 level_shifter
Xls_dn dacn dnh dnhb vdd vbat 0 level_shifter
Xls_rdy ready rdyh rdyhb vdd vbat 0 level_shifter
Xintegrator2 out1p out1n inp2 inn2 out2p out2n vrefp vrefn dph dnh p1h p2h p1e p2e vcmi rdyhb vdd vbat 0 integrator2
Xwclock p1 p2 p1e p2e ch chb chd ha hb strobe dacp dacn 0 wires_clock_gen
Xwls p1h p2h dph dnh rdyh rdyhb 0 wires_level_shifter
Xwint2 inp2 inn2 out2p out2n 0 wires_integrator2

* summing nodes at VCMI, OUT2 at VCMO, OUT1 50 mV apart
EVG vg 0 vcmi 0 1
VA2P vg inp2 0
VA2N vg inn2 0
EVO vo 0 vcmo 0 1
VOUTP vop out1p 0
VOUTN von out1n 0
VSTEPP vop vo 25m
VSTEPN vo von 25m
VOUT2P vo out2p 0
VOUT2N vo out2n 0

* temperature probe
RTEMP vdd 0 1meg

* The ammeter currents are integrated afterwards, so the step is capped to keep every
* switching edge in the record. Only the signs are used, so the default reltol serves, and
* device bypass skips the transistors whose terminals have not moved.
.options klu xmu=0.45 trtol=20 bypass=1
.save i(VA2P) i(VA2N) v(out1p) v(out1n)
.tran 10n {cycles * 1u + 0.5u} 0 50n

.control
set num_threads=1
run
let charge = i(VA2P) - i(VA2N)
let out1d = v(out1p) - v(out1n)
wrdata second.txt charge out1d
let temp_c = @rtemp[temp]
echo "temp_c = $&temp_c"
echo "second run done"
.endc
.end
