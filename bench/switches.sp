integrator switch on-resistance

* supplies, every switch gate held on
VDD vdd 0 {vdd}
VBAT vbat 0 {vbat}

* integrator1: right plates from VCMI to SUMP and SUMN, 10 mV across each pair
VT1 t1 0 0.5
VT1P sump1 t1 10m
VT1N sumn1 t1 10m

* integrator1: DAC left plates from VREFP to VREFN
VR1 r1 0 1.15
VR1P vrefp1 r1 5m
VR1N r1 vrefn1 5m

* integrator2: input, short and input switch in series from OUT1P to OUT1N
VH2 h2 0 0.9
VH2P o1p2 h2 10m
VH2N h2 o1n2 10m

* integrator2: right plates of Cs2 and DAC2 from VCMI to INP2 and INN2
VT2 t2 0 0.5
VT2P inp2 t2 10m
VT2N inn2 t2 10m

* integrator2: DAC left plates
VR2 r2 0 1.15
VR2P vrefp2 r2 5m
VR2N r2 vrefn2 5m

* OTA outputs held at VCMO
VO out 0 0.9

XI1 sump1 sumn1 out out vrefp1 vrefn1 vbat vbat vdd vdd t1 0 vdd vbat 0 integrator1
XI2 o1p2 o1n2 inp2 inn2 out out vrefp2 vrefn2 vbat vbat vbat vbat vdd vdd t2 0 vdd vbat 0 integrator2

.control
* Each dc sweep opens a new plot, so results are carried across in shell variables.
* The larger of two values is (a + b + |a - b|)/2.

* thin right-plate switches over VCMI 0.45 to 0.55 V
* integrator2 has two equal paths a side (Cs2 and DAC2), so each carries half
dc VT1 0.45 0.55 0.01
let i1 = abs(i(vt1p))
let ra = abs(v(t1) - v(xi1.rdp)) / i1
let rb = abs(v(xi1.rdp) - v(sump1)) / i1
let ma = vecmax(ra)
let mb = vecmax(rb)
let thin1 = (ma + mb + abs(ma - mb)) / 2
set thin1 = $&thin1
dc VT2 0.45 0.55 0.01
let i2 = abs(i(vt2p)) / 2
let ra = abs(v(t2) - v(xi2.rsp)) / i2
let rb = abs(v(xi2.rsp) - v(inp2)) / i2
let ma = vecmax(ra)
let mb = vecmax(rb)
let thin2 = (ma + mb + abs(ma - mb)) / 2
let skew0 = vecmax(abs(v(xi2.rsp) - v(xi2.rdp)))
set skew0 = $&skew0
let thin1 = $thin1
let ron_thin_kohm = (thin1 + thin2 + abs(thin1 - thin2)) / 2e3
set ron_thin_kohm = $&ron_thin_kohm

* DAC left-plate switches at VREFN 0.65 V and VREFP 1.15 V
* the P and N plates are mirror paths, so each carries half of the source current
dc VR1 0.65 1.15 0.5
let i1 = abs(i(vr1p)) / 2
let ra = abs(v(vrefp1) - v(xi1.ldp)) / i1
let rb = abs(v(xi1.ldp) - v(vrefn1)) / i1
let skew1 = vecmax(abs(v(xi1.ldp) - v(xi1.ldn)))
let ma = vecmax(ra)
let mb = vecmax(rb)
let dac1 = (ma + mb + abs(ma - mb)) / 2
set dac1 = $&dac1
set skew1 = $&skew1
dc VR2 0.65 1.15 0.5
let i2 = abs(i(vr2p)) / 2
let ra = abs(v(vrefp2) - v(xi2.ldp)) / i2
let rb = abs(v(xi2.ldp) - v(vrefn2)) / i2
let skew2 = vecmax(abs(v(xi2.ldp) - v(xi2.ldn)))
let ma = vecmax(ra)
let mb = vecmax(rb)
let dac2 = (ma + mb + abs(ma - mb)) / 2
let dac1 = $dac1
let skew1 = $skew1
let skew0 = $skew0
let ron_dac_kohm = (dac1 + dac2 + abs(dac1 - dac2)) / 2e3
let skew12 = (skew1 + skew2 + abs(skew1 - skew2)) / 2
let mirror_skew_mv = (skew0 + skew12 + abs(skew0 - skew12)) * 500
set ron_dac_kohm = $&ron_dac_kohm
set mirror_skew_mv = $&mirror_skew_mv

* integrator2 input and shorting switches over 0.6 to 1.2 V
dc VH2 0.6 1.2 0.02
let i3 = abs(i(vh2p))
let ra = abs(v(o1p2) - v(xi2.lsp)) / i3
let rb = abs(v(xi2.lsn) - v(o1n2)) / i3
let rs = abs(v(xi2.lsp) - v(xi2.lsn)) / i3
let ma = vecmax(ra)
let mb = vecmax(rb)
let ron_input_kohm = (ma + mb + abs(ma - mb)) / 2e3
let ron_short_kohm = vecmax(rs) / 1e3

let ron_thin_kohm = $ron_thin_kohm
let ron_dac_kohm = $ron_dac_kohm
let mirror_skew_mv = $mirror_skew_mv
let ma = (ron_thin_kohm + ron_dac_kohm + abs(ron_thin_kohm - ron_dac_kohm)) / 2
let mb = (ron_input_kohm + ron_short_kohm + abs(ron_input_kohm - ron_short_kohm)) / 2
let ron_max_kohm = (ma + mb + abs(ma - mb)) / 2

* print nothing when the mirror paths disagree, since the halved currents would be wrong
if mirror_skew_mv < 0.01
  echo "ron_thin_kohm = $&ron_thin_kohm"
  echo "ron_dac_kohm = $&ron_dac_kohm"
  echo "ron_input_kohm = $&ron_input_kohm"
  echo "ron_short_kohm = $&ron_short_kohm"
  echo "ron_max_kohm = $&ron_max_kohm"
else
  echo "mirror paths differ by $&mirror_skew_mv mV"
end
.endc
.end
