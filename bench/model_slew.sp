drum-gauge model parameters: ota1 and ota2 settling in their phase-2 networks

* Each OTA sits in a copy of its integrator's phase-2 network, built from the unit MIM
* capacitor as in the OTA deck. The deck gives the settling time constant after a small
* input step, the slew rate after a large one, and the output swing after one that
* saturates it. point.spice holds the corner and the cells.
.include point.spice

* supplies and phase-2 levels
VDD vdd 0 {vdd}
VBAT vbat 0 {vbat}
RP1H 0 p1h 50
RP2H vbat p2h 50
RRDY vbat rdyh 50
RRDYB 0 rdyhb 50
Xbias vdd 0 ib1 ib2 vcmi vcmo ready bias

* differential inputs through 50 ohm, a small step, a large one and a saturating one
VIN1 in1 0 PWL(0 0 20n 0 21n 10m 420n 10m 421n 610m 820n 610m 821n 3)
EIN1P in1ps vcmi in1 0 0.5
EIN1N in1ns vcmi in1 0 -0.5
RIN1P in1ps in1p 50
RIN1N in1ns in1n 50
VIN2 in2 0 PWL(0 0 20n 0 21n 10m 420n 10m 421n 310m 820n 310m 821n 6)
EIN2P in2ps vcmi in2 0 0.5
EIN2N in2ns vcmi in2 0 -0.5
RIN2P in2ps in2p 50
RIN2N in2ns in2n 50

* ota1 network, feedback from each output to the opposite input as at the top level
XA1 s1p s1n o1p o1n vcmo ib1 p1h p2h rdyh rdyhb vdd 0 ota1
XCS1P in1p s1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=21
XCS1N in1n s1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=21
XCF1P s1p o1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=20
XCF1N s1n o1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=20
XCD1P s1p vcmi sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=3
XCD1N s1n vcmi sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=3
C1P o1p 0 110f
C1N o1n 0 110f

* ota2 network
XA2 s2p s2n o2p o2n vcmo ib2 p1h p2h rdyh rdyhb vdd 0 ota2
XCS2P in2p s2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=3
XCS2N in2n s2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=3
XCF2P s2p o2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=6
XCF2N s2n o2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=6
XCD2P s2p dac2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=1
XCD2N s2n dac2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=1

* DAC2 plates at VCMI
VDAC2 vdac2 0 0
EDAC2P dac2p vcmi vdac2 0 0.5
EDAC2N dac2n vcmi vdac2 0 -0.5

* operating point of the capacitor-only nodes
* 1 Gohm closes these paths for the operating point and holds them for milliseconds, far
* beyond the run. Inductors, as in the OTA deck, stopped this transient on a time step
* too small with ota1's input pair 10 um wide.
R1P s1p vcmi 1g
R1N s1n vcmi 1g
R1D o1p o1n 1g
E1CM c1 0 vol='v(xa1.nbo) + (v(o1p) + v(o1n))/2 - v(vcmo)'
R1CM c1 xa1.cmc 1g
R2P s2p vcmi 1g
R2N s2n vcmi 1g
R2D o2p o2n 1g
E2CM c2 0 vol='v(xa2.nbo) + (v(o2p) + v(o2n))/2 - v(vcmo)'
R2CM c2 xa2.cmc 1g
.nodeset v(o1p)={vdd/2} v(o1n)={vdd/2} v(o2p)={vdd/2} v(o2n)={vdd/2}

* temperature probe
RTEMP vdd 0 1meg

.control
set num_threads=1

* settling after a 10 mV step, slew after a large one, swing after a saturating one
tran 0.2n 1.2u
let temp_c = @rtemp[temp]
echo "temp_c = $&temp_c"
foreach ota 1 2
  let out = v(o{$ota}p) - v(o{$ota}n)
  meas tran final find out at=410n
  meas tran early find out at=60n
  meas tran late find out at=100n
  let tau_s = 40e-9 / ln(abs((early - final) / (late - final)))
  let rate = abs(deriv(out))
  meas tran slew_v_per_s max rate from=425n to=800n
  let swing_v = abs(out[length(out) - 1])
  echo "ota$ota tau_s = $&tau_s"
  echo "ota$ota slew_v_per_s = $&slew_v_per_s"
  echo "ota$ota swing_v = $&swing_v"
end

echo "slew run done"
.endc
.end
