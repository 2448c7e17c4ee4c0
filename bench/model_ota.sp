drum-gauge model parameters: ota1 and ota2 in their phase-2 networks

* Each OTA sits in a copy of its integrator's phase-2 network, built from the unit MIM
* capacitor: ota1 with Cs (21 units), CF1 (20) and DAC1 (3) on each summing node, ota2
* with its sampling capacitor (3), CF2 (6) and DAC2 (1). Switches are held by the DC
* levels of phase 2. The deck gives the open-loop DC gain and unity-gain frequency at the
* OTA pins, ota2's closed-loop gains from its input and from its DAC plates (the second
* integrator's per-cycle gains), and the output noise of the closed loop. The settling
* deck has the transient. point.spice holds the corner and the cells.
.include point.spice

* supplies and phase-2 levels
VDD vdd 0 {vdd}
VBAT vbat 0 {vbat}
RP1H 0 p1h 50
RP2H vbat p2h 50
RRDY vbat rdyh 50
RRDYB 0 rdyhb 50
Xbias vdd 0 ib1 ib2 vcmi vcmo ready bias

* differential inputs through 50 ohm for .ac and .noise
VIN1 in1 0 dc 0 ac 1
EIN1P in1ps vcmi in1 0 0.5
EIN1N in1ns vcmi in1 0 -0.5
RIN1P in1ps in1p 50
RIN1N in1ns in1n 50
VIN2 in2 0 dc 0 ac 1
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

* DAC2 plates driven for its closed-loop gain, at VCMI otherwise
VDAC2 vdac2 0 dc 0 ac 0
EDAC2P dac2p vcmi vdac2 0 0.5
EDAC2N dac2n vcmi vdac2 0 -0.5
C2P o2p 0 60f
C2N o2n 0 60f

* operating point of the capacitor-only nodes
* The inductors close these paths for the operating point alone and are open at every
* frequency of the sweeps. The summing nodes sit at VCMI, the outputs are equal, and the
* CMFB sense node holds its phase-2 voltage.
L1P s1p vcmi 1e6
L1N s1n vcmi 1e6
L1D o1p o1n 1e6
E1CM c1 0 vol='v(xa1.nbo) + (v(o1p) + v(o1n))/2 - v(vcmo)'
L1CM c1 xa1.cmc 1e6
L2P s2p vcmi 1e6
L2N s2n vcmi 1e6
L2D o2p o2n 1e6
E2CM c2 0 vol='v(xa2.nbo) + (v(o2p) + v(o2n))/2 - v(vcmo)'
L2CM c2 xa2.cmc 1e6
.nodeset v(o1p)={vdd/2} v(o1n)={vdd/2} v(o2p)={vdd/2} v(o2n)={vdd/2}

* temperature probe
RTEMP vdd 0 1meg

.control
set num_threads=1
op
let temp_c = @rtemp[temp]
echo "temp_c = $&temp_c"

* open-loop gain and unity-gain frequency at the OTA pins
ac dec 40 1k 1g
foreach ota 1 2
  let open_loop = mag((v(o{$ota}p) - v(o{$ota}n)) / (v(s{$ota}p) - v(s{$ota}n)))
  let dc_gain = open_loop[0]
  meas ac unity_hz when open_loop = 1
  echo "ota$ota dc_gain = $&dc_gain"
  echo "ota$ota unity_hz = $&unity_hz"
end

* second integrator's gains at 1 kHz, from its input and from its DAC plates
let input_gain = mag((v(o2p) - v(o2n)) / v(in2))
let gain_1k = input_gain[0]
echo "ota2 input_gain = $&gain_1k"
alter vin2 acmag = 0
alter vdac2 acmag = 1
ac lin 1 1k 1k
let dac_gain = mag(v(o2p) - v(o2n))
echo "ota2 dac_gain = $&dac_gain"
alter vin2 acmag = 1
alter vdac2 acmag = 0

* closed-loop output noise, 1 kHz to 1 GHz
foreach ota 1 2
  noise v(o{$ota}p, o{$ota}n) vin$ota dec 20 1k 1g
  let noise_v = onoise_total
  echo "ota$ota noise_v = $&noise_v"
end
echo "ota run done"
.endc
.end
