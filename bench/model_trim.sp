drum-gauge model parameters: sampling capacitance at each trim code

* The front end held in phase 2 with the HV chopper and chop_in straight, its summing
* nodes at VCMI behind zero-volt ammeters. A 100 kHz differential input through the shunt
* network gives each Cs as its current over j*omega*V at code 0, at each single bit, and at
* codes 32, 63 and 31, which check that the bits add. point.spice holds the corner, the
* cells and the common mode vcm.
.include point.spice

* supplies
VDD vdd 0 {vdd}
VBAT vbat 0 {vbat}

* shunt terminals through 10 ohm, 100 nF across the pins
VSHP shunt_p 0 {vcm} ac 0.5
VSHN shunt_n 0 {vcm} ac 0.5 180
RSHP shunt_p vshp 10
RSHN shunt_n vshn 10
CSHUNT vshp vshn 100n

* phase 2 with both choppers straight, levels through 50 ohm
VHI hi 0 {vdd}
RP1E 0 p1e 50
RP2E hi p2e 50
RHA hi ha 50
RHB 0 hb 50
RCHD hi chd 50
RCH hi ch 50
RCHB 0 chb 50

* trim word through 1 kohm
VT0 t0 0 {0}
VT1 t1 0 {0}
VT2 t2 0 {0}
VT3 t3 0 {0}
VT4 t4 0 {0}
VT5 t5 0 {vdd}
RTRIM0 t0 trim0 1k
RTRIM1 t1 trim1 1k
RTRIM2 t2 trim2 1k
RTRIM3 t3 trim3 1k
RTRIM4 t4 trim4 1k
RTRIM5 t5 trim5 1k

* bias for VCMI, front end
Xbias vdd 0 ib1 ib2 vcmi vcmo ready bias
Xfront vshp vshn ha hb chd ch chb p1e p2e trim0 trim1 trim2 trim3 trim4 trim5 vcmi inp1 inn1
+ sump sumn o1p o1n out1p out1n vbat vdd 0 front_end
Xwfront inp1 inn1 vcmi 0 wires_front_end

* summing nodes at VCMI through the ammeters, chop_out loaded by CF1
EVG vg 0 vcmi 0 1
VAMP vg sump 0
VAMN vg sumn 0
XCFP o1p vcmo sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=20
XCFN o1n vcmo sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=20
ROUTP out1p vcmo 100k
ROUTN out1n vcmo 100k
RO1P o1p vcmo 100meg
RO1N o1n vcmo 100meg

* temperature probe
RTEMP vdd 0 1meg

.control
set num_threads=1
op
let level = v(vdd)
set vlevel = "$&level"

* Alter the trim sources in place rather than reset the circuit for each code.
foreach code 0 1 2 4 8 16 32 63 31
  let bits = $code
  foreach bit 0 1 2 3 4 5
    let on = bits - 2 * floor(bits / 2)
    let bits = floor(bits / 2)
    let value = on * $vlevel
    alter vt$bit dc = $&value
  end
  ac lin 1 100k 100k
  let cs_p = imag(i(vamp)) / (2 * pi * 100e3 * real(v(vshp) - v(vshn)))
  let cs_n = imag(i(vamn)) / (2 * pi * 100e3 * real(v(vshp) - v(vshn)))
  echo "cs $code $&cs_p $&cs_n"
end
let temp_c = @rtemp[temp]
echo "temp_c = $&temp_c"
echo "trim run done"
.endc
.end
