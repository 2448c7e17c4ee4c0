drum-gauge first-integrator settling

* Chopped first integrator at +40 mV, common mode VBAT/2, driven into its worst step: the
* DAC code opposes the input, OUT1 is taken to its peak, and phase 2 of cycles 22 and 31
* (opposite chop states) lasts 3 us so that OUT1 reaches its final value.

* supplies
VDD vdd 0 {vdd}
VBAT vbat 0 {vbat}

* shunt terminals through 10 ohm, 100 nF across the pins
VSHP shunt_p 0 {vbat/2 + 20m}
VSHN shunt_n 0 {vbat/2 - 20m}
RSHP shunt_p vshp 10
RSHN shunt_n vshn 10
CSHUNT vshp vshn 100n

* clock through 50 ohm, 2 ns edges, two long phase-2 intervals
VCLK clock 0 PWL(
+ 0 0 0.500u 0 0.502u {vdd} 1.000u {vdd} 1.002u 0 1.500u 0
+ 1.502u {vdd} 2.000u {vdd} 2.002u 0 2.500u 0 2.502u {vdd} 3.000u {vdd}
+ 3.002u 0 3.500u 0 3.502u {vdd} 4.000u {vdd} 4.002u 0 4.500u 0
+ 4.502u {vdd} 5.000u {vdd} 5.002u 0 5.500u 0 5.502u {vdd} 6.000u {vdd}
+ 6.002u 0 6.500u 0 6.502u {vdd} 7.000u {vdd} 7.002u 0 7.500u 0
+ 7.502u {vdd} 8.000u {vdd} 8.002u 0 8.500u 0 8.502u {vdd} 9.000u {vdd}
+ 9.002u 0 9.500u 0 9.502u {vdd} 10.000u {vdd} 10.002u 0 10.500u 0
+ 10.502u {vdd} 11.000u {vdd} 11.002u 0 11.500u 0 11.502u {vdd} 12.000u {vdd}
+ 12.002u 0 12.500u 0 12.502u {vdd} 13.000u {vdd} 13.002u 0 13.500u 0
+ 13.502u {vdd} 14.000u {vdd} 14.002u 0 14.500u 0 14.502u {vdd} 15.000u {vdd}
+ 15.002u 0 15.500u 0 15.502u {vdd} 16.000u {vdd} 16.002u 0 16.500u 0
+ 16.502u {vdd} 17.000u {vdd} 17.002u 0 17.500u 0 17.502u {vdd} 18.000u {vdd}
+ 18.002u 0 18.500u 0 18.502u {vdd} 19.000u {vdd} 19.002u 0 19.500u 0
+ 19.502u {vdd} 20.000u {vdd} 20.002u 0 20.500u 0 20.502u {vdd} 21.000u {vdd}
+ 21.002u 0 21.500u 0 21.502u {vdd} 22.000u {vdd} 22.002u 0 22.500u 0
+ 22.502u {vdd} 23.000u {vdd} 23.002u 0 26.000u 0 26.002u {vdd} 26.500u {vdd}
+ 26.502u 0 27.000u 0 27.002u {vdd} 27.500u {vdd} 27.502u 0 28.000u 0
+ 28.002u {vdd} 28.500u {vdd} 28.502u 0 29.000u 0 29.002u {vdd} 29.500u {vdd}
+ 29.502u 0 30.000u 0 30.002u {vdd} 30.500u {vdd} 30.502u 0 31.000u 0
+ 31.002u {vdd} 31.500u {vdd} 31.502u 0 32.000u 0 32.002u {vdd} 32.500u {vdd}
+ 32.502u 0 33.000u 0 33.002u {vdd} 33.500u {vdd} 33.502u 0 34.000u 0
+ 34.002u {vdd} 34.500u {vdd} 34.502u 0 37.500u 0 37.502u {vdd} 38.000u {vdd}
+ 38.002u 0 38.500u 0 38.502u {vdd} 39.000u {vdd} 39.002u 0 39.500u 0
+ 39.502u {vdd} 40.000u {vdd} 40.002u 0 40.500u 0 40.502u {vdd} 41.000u {vdd}
+ 41.002u 0 )
RCLK clock clk 50

* decision pattern in place of the comparator, changing just after CLK rises
VD code 0 PWL(
+ 0 0 0.505u 0 0.507u {vdd} 3.505u {vdd} 3.507u 0 4.505u 0
+ 4.507u {vdd} 7.505u {vdd} 7.507u 0 8.505u 0 8.507u {vdd} 11.505u {vdd}
+ 11.507u 0 12.505u 0 12.507u {vdd} 15.505u {vdd} 15.507u 0 16.505u 0
+ 16.507u {vdd} 19.505u {vdd} 19.507u 0 20.505u 0 20.507u {vdd} 21.505u {vdd}
+ 21.507u 0 26.005u 0 26.007u {vdd} 33.005u {vdd} 33.007u 0 37.505u 0
+ 37.507u {vdd} )
RD code d 50
XDB code db_drive vdd 0 inverter_drive
RDB db_drive db 50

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

* bench inverter for the complementary decision line
.subckt inverter_drive in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends inverter_drive

* blocks
Xbias vdd 0 ib1 ib2 vcmi vcmo ready bias
Xclock clk ready d db p1 p1b p1e p1eb p2 p2b p2e p2eb ch chb chd chdb ha hb strobe dacp dacn vdd 0 clock_gen
Xls_p1 p1 p1h p1hb vdd vbat 0 level_shifter
Xls_p2 p2 p2h p2hb vdd vbat 0 level_shifter
Xls_dp dacp dph dphb vdd vbat 0 level_shifter
Xls_dn dacn dnh dnhb vdd vbat 0 level_shifter
Xls_rdy ready rdyh rdyhb vdd vbat 0 level_shifter
Xfront vshp vshn ha hb chd ch chb p1e p2e trim0 trim1 trim2 trim3 trim4 trim5 vcmi inp1 inn1
+ sump sumn o1p o1n out1p out1n vbat vdd 0 front_end
Xota1 inp1 inn1 o1p o1n vcmo ib1 p1h p2h rdyh rdyhb vdd 0 ota1
Xintegrator1 sump sumn out1p out1n vrefp vrefn dph dnh p1e p2e vcmi rdyhb vdd vbat 0 integrator1
Xintegrator2 out1p out1n inp2 inn2 out2p out2n vrefp vrefn dph dnh p1h p2h p1e p2e vcmi rdyhb vdd vbat 0 integrator2
Xota2 inp2 inn2 out2n out2p vcmo ib2 p1h p2h rdyh rdyhb vdd 0 ota2
Xwclock p1 p2 p1e p2e ch chb chd ha hb strobe dacp dacn 0 wires_clock_gen
Xwls p1h p2h dph dnh rdyh rdyhb 0 wires_level_shifter
Xwfront inp1 inn1 vcmi 0 wires_front_end
Xwint1 sump sumn o1p o1n out1p out1n 0 wires_integrator1
Xwint2 inp2 inn2 out2p out2n 0 wires_integrator2

.include circuit/wires.sp

.save v(out1p) v(out1n) v(p2e) v(clk)
* Trapezoidal integration rings from point to point at the 20 ns step through the long
* phase 2, by about 0.5 mV on OUT1. Gear integration damps it.
.options method=gear
.tran 1n 38u 0 20n

.control
set num_threads=1
run
let out1d = v(out1p) - v(out1n)
wrdata settling.txt out1d v(p2e) v(clk)
.endc
.end
