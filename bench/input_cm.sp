drum-gauge input common mode and switch headroom

* Both integrators with the front end, clock_gen and bias, at zero input and
* common mode VBAT/2, 40 cycles from a 1 us supply ramp. The DACs are idle with
* their left plates held on VREFP and VREFN, so their right plates still load
* VCMI every phase 1 but move no differential charge. Levels are read over
* cycles 30 to 40.

* Start from the supply ramp rather than from an operating point. The common
* mode of the summing nodes has no DC path, and a guessed one settles with a
* time constant of about ten cycles.
VSRC vsrc 0 PWL(0 0 1u {vdd})
RSRC vsrc vdd 1
VBAT vbat 0 {vbat}

* shunt terminals through 10 ohm, 100 nF across the pins
VCM cm 0 {vbat/2}
RSHP cm vshp 10
RSHN cm vshn 10
CSHUNT vshp vshn 100n

* 1 MHz clock through 50 ohm, 2 ns edges
VCLK clock 0 PULSE(0 {vdd} 0.5u 2n 2n 498n 1u)
RCLK clock clk 50

* idle DACs: DPH held high and DNH low, D and DB held for clock_gen's DAC mux
VLOW low 0 0
VHIGH high 0 {vdd}
RD high d 50
RDB low db 50
RDACP high dac_idle_p 50
RDACN low dac_idle_n 50
CDACP dacp 0 10f
CDACN dacn 0 10f

* trim word 32, reference
RTRIM0 trim0 0 1k
RTRIM1 trim1 0 1k
RTRIM2 trim2 0 1k
RTRIM3 trim3 0 1k
RTRIM4 trim4 0 1k
RTRIM5 trim5 vdd 1k
VREFPS vrefps 0 1.15
VREFNS vrefns 0 0.65
RREFP vrefps vrefp 50
RREFN vrefns vrefn 50

* blocks
Xbias vdd 0 ib1 ib2 vcmi vcmo ready bias
Xclock clk ready d db p1 p1b p1e p1eb p2 p2b p2e p2eb ch chb chd chdb ha hb strobe dacp dacn vdd 0 clock_gen
Xls_p1 p1 p1h p1hb vdd vbat 0 level_shifter
Xls_p2 p2 p2h p2hb vdd vbat 0 level_shifter
Xls_dp dac_idle_p dph dphb vdd vbat 0 level_shifter
Xls_dn dac_idle_n dnh dnhb vdd vbat 0 level_shifter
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

* threshold replicas
* Device names inside the cells are renumbered, so each Vth comes from a kit
* device of the same size and bias placed here. Drain and source are tied, so
* they draw no current from the node that they sit on.
XVT8 vcmi vdd vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XVT3 vcmi vdd vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XVTT vdd ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=180 l=2 ad=52.2 as=52.2 pd=360.58 ps=360.58

.include circuit/wires.sp

.save v(vdd) v(vcmi) v(inp1) v(inn1) v(p1e) v(p2e) v(ib1) v(xota1.tail) v(out1p) v(out1n)
+ @m.xvt8.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xvt3.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xvtt.msky130_fd_pr__pfet_01v8_lvt[vth]

.control
set num_threads=1
tran 2n 40.5u 0 10n
let vh = v(vdd)[length(v(vdd)) - 1] / 2
let icm = (v(inp1) + v(inn1)) / 2

* report the levels every five cycles
let k = 0
while k < 8
  let ta = 0.5u + k * 5u
  let tb = ta + 5u
  meas tran vcmi_k avg v(vcmi) from=$&ta to=$&tb
  meas tran icm_k avg icm from=$&ta to=$&tb
  let cycle = k * 5
  echo "cycles $&cycle to +5: vcmi $&vcmi_k icm $&icm_k"
  let k = k + 1
end

* averages over whole cycles, two windows to show that the levels have settled
meas tran vcmi_early avg v(vcmi) from=20.5u to=30.5u
meas tran vcmi_late avg v(vcmi) from=30.5u to=40.5u
meas tran icm_early avg icm from=20.5u to=30.5u
meas tran icm_late avg icm from=30.5u to=40.5u
echo "vcmi_v = $&vcmi_late"
let vcmi_drift_mv = (vcmi_late - vcmi_early) * 1000
let icm_drift_mv = (icm_late - icm_early) * 1000
echo "vcmi_drift_mv = $&vcmi_drift_mv"
echo "icm_v = $&icm_late"
echo "icm_drift_mv = $&icm_drift_mv"

* input common mode in phase 2
let window = time ge 30.5u
let phase2 = window * (v(p2e) gt vh)
let icm_p2_min_v = vecmin(icm + 10 * (1 - phase2))
let icm_p2_max_v = vecmax(icm - 10 * (1 - phase2))
echo "icm_p2_min_v = $&icm_p2_min_v"
echo "icm_p2_max_v = $&icm_p2_max_v"

* thin right-plate switches at VCMI, gate at VDD, lowest over phase 1
let phase1 = window * (v(p1e) gt vh)
let od8 = v(vdd) - v(vcmi) - @m.xvt8.msky130_fd_pr__nfet_01v8_lvt[vth]
let od3 = v(vdd) - v(vcmi) - @m.xvt3.msky130_fd_pr__nfet_01v8_lvt[vth]
let od8_min = vecmin(od8 + 10 * (1 - phase1))
let od3_min = vecmin(od3 + 10 * (1 - phase1))
let vth8 = vecmax(@m.xvt8.msky130_fd_pr__nfet_01v8_lvt[vth] * phase1)
let vth3 = vecmax(@m.xvt3.msky130_fd_pr__nfet_01v8_lvt[vth] * phase1)
echo "thin_vth_v = $&vth8 $&vth3"
let thin_overdrive_v = od3_min
if od8_min < od3_min
  let thin_overdrive_v = od8_min
end
echo "thin_overdrive_w8_v = $&od8_min"
echo "thin_overdrive_w3_v = $&od3_min"
echo "thin_overdrive_v = $&thin_overdrive_v"

* ota1 tail: source-drain voltage less Vsg - |Vth|, lowest over the window
let vsd = v(vdd) - v(xota1.tail)
let vsat = v(vdd) - v(ib1) - abs(@m.xvtt.msky130_fd_pr__pfet_01v8_lvt[vth])
let room = vsd - vsat
let tail_headroom_v = vecmin(room + 10 * (1 - window))
let tail_headroom_p2_v = vecmin(room + 10 * (1 - phase2))
let tail_vsd_v = vecmin(vsd + 10 * (1 - window))
let tail_vsat_v = vecmax(vsat * window)
echo "tail_vsd_v = $&tail_vsd_v"
echo "tail_vsat_v = $&tail_vsat_v"
echo "tail_headroom_p2_v = $&tail_headroom_p2_v"
echo "tail_headroom_v = $&tail_headroom_v"

* OUT1 must stay near VCMO for the levels to be those of operation
let out1d = v(out1p) - v(out1n)
let out1_excursion_mv = vecmax(abs(out1d) * window) * 1000
echo "out1_excursion_mv = $&out1_excursion_mv"
.endc
.end
