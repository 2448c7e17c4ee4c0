Sampler core-side plate stress

* run a, core off
* ramp VBAT, then the common mode, with VDD held at 0 V
VDDA vdda 0 0
VBATA vbata 0 pwl(0 0 10u {vbat})
VCMA cma 0 pwl(0 0 10u 0 20u {vbat})
RSPA cma shpa 10
RSNA cma shna 10
CSHA shpa shna 100n

* drive the HV gates from shifters whose inputs sit at 0 V
RLA 0 ina 50
XLAA ina haha hahba vdda vbata 0 level_shifter
XLBA ina hbha hbhba vdda vbata 0 level_shifter

* hold the core inputs at 0 V and load the right plates
RP1A 0 p1ea 50
RP2A 0 p2ea 50
RTA 0 trima 50
RCMIA 0 vcmia 50
RINPA vcmia inpa 1k
RINNA vcmia inna 1k
CINPA inpa 0 2p
CINNA inna 0 2p
XA shpa shna haha hahba hbha hbhba p1ea p2ea trima trima trima trima trima trima vcmia inpa inna vbata vdda 0 sampler

* run b, core on at trim code 0
* sweep the common mode 0 -> VBAT -> 0 with the clocks running
VDDB vddb 0 {vdd}
VBATB vbatb 0 {vbat}
VCMB cmb 0 pwl(0 0 20u {vbat} 40u 0)
RSPB cmb shpb 10
RSNB cmb shnb 10
CSHB shpb shnb 100n

* switch HA and HB at Fs/2 in the gap after P1, break before make
VHA ha 0 pulse(0 {vdd} 508n 2n 2n 994n 2u)
VHB hb 0 pulse(0 {vdd} 1508n 2n 2n 994n 2u)
RHA ha hain 50
RHB hb hbin 50
XLAB hain hahb hahbb vddb vbatb 0 level_shifter
XLBB hbin hbhb hbhbb vddb vbatb 0 level_shifter

* clock the right plates, P1E from 20 ns to 500 ns and P2E from 540 ns to 1000 ns
VP1 p1 0 pulse(0 {vdd} 20n 2n 2n 478n 1u)
VP2 p2 0 pulse(0 {vdd} 540n 2n 2n 458n 1u)
RP1B p1 p1eb 50
RP2B p2 p2eb 50

* select no trim capacitor
RTB 0 trimb 50
VCMI cmi 0 0.5
RCMIB cmi vcmib 50

* load the right plates with an estimate of the first integrator
VLOAD load 0 0.5
RINPB load inpb 1k
RINNB load innb 1k
CINPB inpb 0 2p
CINNB innb 0 2p
XB shpb shnb hahb hahbb hbhb hbhbb p1eb p2eb trimb trimb trimb trimb trimb trimb vcmib inpb innb vbatb vddb 0 sampler

.control
tran 2n 40u

* collect the extremes of every core-side plate
let top = -100
let bottom = 100
meas tran hi_a_rp max v(xa.rp)
meas tran lo_a_rp min v(xa.rp)
if hi_a_rp > top
  let top = hi_a_rp
end
if lo_a_rp < bottom
  let bottom = lo_a_rp
end
meas tran hi_a_rn max v(xa.rn)
meas tran lo_a_rn min v(xa.rn)
if hi_a_rn > top
  let top = hi_a_rn
end
if lo_a_rn < bottom
  let bottom = lo_a_rn
end
meas tran hi_a_tp0 max v(xa.tp0)
meas tran lo_a_tp0 min v(xa.tp0)
if hi_a_tp0 > top
  let top = hi_a_tp0
end
if lo_a_tp0 < bottom
  let bottom = lo_a_tp0
end
meas tran hi_a_tp1 max v(xa.tp1)
meas tran lo_a_tp1 min v(xa.tp1)
if hi_a_tp1 > top
  let top = hi_a_tp1
end
if lo_a_tp1 < bottom
  let bottom = lo_a_tp1
end
meas tran hi_a_tp2 max v(xa.tp2)
meas tran lo_a_tp2 min v(xa.tp2)
if hi_a_tp2 > top
  let top = hi_a_tp2
end
if lo_a_tp2 < bottom
  let bottom = lo_a_tp2
end
meas tran hi_a_tp3 max v(xa.tp3)
meas tran lo_a_tp3 min v(xa.tp3)
if hi_a_tp3 > top
  let top = hi_a_tp3
end
if lo_a_tp3 < bottom
  let bottom = lo_a_tp3
end
meas tran hi_a_tp4 max v(xa.tp4)
meas tran lo_a_tp4 min v(xa.tp4)
if hi_a_tp4 > top
  let top = hi_a_tp4
end
if lo_a_tp4 < bottom
  let bottom = lo_a_tp4
end
meas tran hi_a_tp5 max v(xa.tp5)
meas tran lo_a_tp5 min v(xa.tp5)
if hi_a_tp5 > top
  let top = hi_a_tp5
end
if lo_a_tp5 < bottom
  let bottom = lo_a_tp5
end
meas tran hi_a_tn0 max v(xa.tn0)
meas tran lo_a_tn0 min v(xa.tn0)
if hi_a_tn0 > top
  let top = hi_a_tn0
end
if lo_a_tn0 < bottom
  let bottom = lo_a_tn0
end
meas tran hi_a_tn1 max v(xa.tn1)
meas tran lo_a_tn1 min v(xa.tn1)
if hi_a_tn1 > top
  let top = hi_a_tn1
end
if lo_a_tn1 < bottom
  let bottom = lo_a_tn1
end
meas tran hi_a_tn2 max v(xa.tn2)
meas tran lo_a_tn2 min v(xa.tn2)
if hi_a_tn2 > top
  let top = hi_a_tn2
end
if lo_a_tn2 < bottom
  let bottom = lo_a_tn2
end
meas tran hi_a_tn3 max v(xa.tn3)
meas tran lo_a_tn3 min v(xa.tn3)
if hi_a_tn3 > top
  let top = hi_a_tn3
end
if lo_a_tn3 < bottom
  let bottom = lo_a_tn3
end
meas tran hi_a_tn4 max v(xa.tn4)
meas tran lo_a_tn4 min v(xa.tn4)
if hi_a_tn4 > top
  let top = hi_a_tn4
end
if lo_a_tn4 < bottom
  let bottom = lo_a_tn4
end
meas tran hi_a_tn5 max v(xa.tn5)
meas tran lo_a_tn5 min v(xa.tn5)
if hi_a_tn5 > top
  let top = hi_a_tn5
end
if lo_a_tn5 < bottom
  let bottom = lo_a_tn5
end
meas tran hi_b_rp max v(xb.rp)
meas tran lo_b_rp min v(xb.rp)
if hi_b_rp > top
  let top = hi_b_rp
end
if lo_b_rp < bottom
  let bottom = lo_b_rp
end
meas tran hi_b_rn max v(xb.rn)
meas tran lo_b_rn min v(xb.rn)
if hi_b_rn > top
  let top = hi_b_rn
end
if lo_b_rn < bottom
  let bottom = lo_b_rn
end
meas tran hi_b_tp0 max v(xb.tp0)
meas tran lo_b_tp0 min v(xb.tp0)
if hi_b_tp0 > top
  let top = hi_b_tp0
end
if lo_b_tp0 < bottom
  let bottom = lo_b_tp0
end
meas tran hi_b_tp1 max v(xb.tp1)
meas tran lo_b_tp1 min v(xb.tp1)
if hi_b_tp1 > top
  let top = hi_b_tp1
end
if lo_b_tp1 < bottom
  let bottom = lo_b_tp1
end
meas tran hi_b_tp2 max v(xb.tp2)
meas tran lo_b_tp2 min v(xb.tp2)
if hi_b_tp2 > top
  let top = hi_b_tp2
end
if lo_b_tp2 < bottom
  let bottom = lo_b_tp2
end
meas tran hi_b_tp3 max v(xb.tp3)
meas tran lo_b_tp3 min v(xb.tp3)
if hi_b_tp3 > top
  let top = hi_b_tp3
end
if lo_b_tp3 < bottom
  let bottom = lo_b_tp3
end
meas tran hi_b_tp4 max v(xb.tp4)
meas tran lo_b_tp4 min v(xb.tp4)
if hi_b_tp4 > top
  let top = hi_b_tp4
end
if lo_b_tp4 < bottom
  let bottom = lo_b_tp4
end
meas tran hi_b_tp5 max v(xb.tp5)
meas tran lo_b_tp5 min v(xb.tp5)
if hi_b_tp5 > top
  let top = hi_b_tp5
end
if lo_b_tp5 < bottom
  let bottom = lo_b_tp5
end
meas tran hi_b_tn0 max v(xb.tn0)
meas tran lo_b_tn0 min v(xb.tn0)
if hi_b_tn0 > top
  let top = hi_b_tn0
end
if lo_b_tn0 < bottom
  let bottom = lo_b_tn0
end
meas tran hi_b_tn1 max v(xb.tn1)
meas tran lo_b_tn1 min v(xb.tn1)
if hi_b_tn1 > top
  let top = hi_b_tn1
end
if lo_b_tn1 < bottom
  let bottom = lo_b_tn1
end
meas tran hi_b_tn2 max v(xb.tn2)
meas tran lo_b_tn2 min v(xb.tn2)
if hi_b_tn2 > top
  let top = hi_b_tn2
end
if lo_b_tn2 < bottom
  let bottom = lo_b_tn2
end
meas tran hi_b_tn3 max v(xb.tn3)
meas tran lo_b_tn3 min v(xb.tn3)
if hi_b_tn3 > top
  let top = hi_b_tn3
end
if lo_b_tn3 < bottom
  let bottom = lo_b_tn3
end
meas tran hi_b_tn4 max v(xb.tn4)
meas tran lo_b_tn4 min v(xb.tn4)
if hi_b_tn4 > top
  let top = hi_b_tn4
end
if lo_b_tn4 < bottom
  let bottom = lo_b_tn4
end
meas tran hi_b_tn5 max v(xb.tn5)
meas tran lo_b_tn5 min v(xb.tn5)
if hi_b_tn5 > top
  let top = hi_b_tn5
end
if lo_b_tn5 < bottom
  let bottom = lo_b_tn5
end
echo "plate_max_v = $&top"
echo "plate_min_v = $&bottom"
.endc
.end
