HV transmission gate and chopper on-resistance

* supplies, VBAT at its low end
VDD vdd 0 {vdd}
VBAT vbat 0 3.0

* shunt at 1.5 V common mode, small-signal drive on both terminals
VCM cm 0 dc 1.5 ac 1
RSP cm shp 10
RSN cm shn 10
VSP shp vshp 0
VSN shn vshn 0
CSH shp shn 100n

* HA phase, HV gates at 0 and 3.0 V
VGA ga 0 3.0
VGB gb 0 0
RHA ga hah 50
RHAB gb hahb 50
RHB gb hbh 50
RHBB ga hbhb 50

* right plates held at VCMI, trim code 32
VCMI cmi 0 0.5
RCMI cmi vcmi 50
VP1 p1 0 {vdd}
RP1E p1 p1e 50
RP2E 0 p2e 50
RT0 0 t0 50
RT1 0 t1 50
RT2 0 t2 50
RT3 0 t3 50
RT4 0 t4 50
RT5 p1 t5 50
RINP vcmi inp1 1k
RINN vcmi inn1 1k
XS vshp vshn hah hahb hbh hbhb p1e p2e t0 t1 t2 t3 t4 t5 vcmi inp1 inn1 vbat vdd 0 sampler

* chop_in straight pair at 0.5 V
VCI ci 0 0.5
VCK ck 0 {vdd}
RCK ck cki 50
RCKB 0 ckbi 50
XCI ci ci bi1 bi2 cki ckbi vdd 0 chop_in
IBI1 bi1 0 10u
IBI2 bi2 0 10u

* chop_out straight pair at 0.65 V and 1.15 V
VCL cl 0 0.65
VCH ch 0 1.15
VCKH ckh 0 {vbat}
RCKH ckh cko 50
RCKHB 0 ckbo 50
XCO cl ch bo1 bo2 cko ckbo vdd 0 chop_out
IBO1 bo1 0 10u
IBO2 bo2 0 10u

.control
* measure the HV gates from their pin voltage and current
ac lin 1 1meg 1meg
let rap = real((v(vshp) - v(xs.lp)) / i(VSP))
let ran = real((v(vshn) - v(xs.ln)) / i(VSN))
let ron = abs(rap)
if abs(ran) > ron
  let ron = abs(ran)
end
let ron_k = ron / 1000
echo "ron_kohm = $&ron_k"

* measure the choppers with 10 uA through each switch
op
let rin1 = (v(ci) - v(bi1)) / 10u / 1000
echo "chop_in_ron_kohm = $&rin1"
let rlo = (v(cl) - v(bo1)) / 10u
let rhi = (v(ch) - v(bo2)) / 10u
let rout = rlo
if rhi > rout
  let rout = rhi
end
let rout_k = rout / 1000
echo "chop_out_ron_kohm = $&rout_k"
.endc
.end
