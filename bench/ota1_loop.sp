ota1 loop gain in both phase networks
* Tian's method: a series voltage probe and a shunt current probe at the same
* break, with T computed from the voltage-injection and current-injection
* responses. Each injection runs in its own copy of the network so that one AC
* sweep holds them all. The differential break is at the OTA outputs, between
* the OTA and its load. The common-mode break is inside the OTA, between the
* CMFB sense node CMC and the sink gates CMG: its isolation resistor is opened
* and an equal one is placed in the probe branch, so both sides keep their load.

* Give the capacitor-only nodes of the switched networks a DC path, so the
* operating point converges.
.option rshunt=1e12

* supplies
VSUP vsup 0 {vdd}
VHI vhi 0 {vbat}
VLO vlo 0 0

.subckt net2 vsup vhi vlo dv=0 di=0 cv=0 ci=0
* supply and phases
RSUP vsup vdd 1
RP1 vlo p1h 50
RP2 vhi p2h 50
RRDY vhi rdyh 50
RRDYB vlo rdyhb 50

* bias and amplifier
XB vdd 0 ib ib2 vcmi vcmo ready bias
XA inp inn oxp oxn vcmo ib p1h p2h rdyh rdyhb vdd 0 ota1

* differential probes at the outputs
VDP oxp olp dc 0 ac {dv}
VDN oxn oln dc 0 ac {dv} 180
IDP 0 oxp dc 0 ac {di}
IDN 0 oxn dc 0 ac {di} 180

* common-mode probe in place of the CMFB isolation resistor
XRCM xa.cmc cx 0 sky130_fd_pr__res_high_po w=1 l=1
VCM cx xa.cmg dc 0 ac {cv}
ICM 0 cx dc 0 ac {ci}

* operating point of the switched-capacitor loops
* At DC the sense capacitors hold out - CMC = VCMO - NBO, the inputs sit at
* VCMI and the offset-free outputs are equal. The inductors close these paths
* for the operating point only and are open across the sweep.
ECM cf 0 vol='v(xa.nbo) + (v(oxp) + v(oxn))/2 - v(vcmo)'
LCM cf xa.cmc 1e12
LINP inp vcmi 1e12
LINN inn vcmi 1e12
LDM oxp oxn 1e12
.nodeset v(oxp)={vdd/2} v(oxn)={vdd/2} v(xa.cmc)={vdd*0.38} v(xa.cmg)={vdd*0.38}

* ---- load network, phase 2 (stand-ins for chop_out, integrator1, sampler, chop_in)
* chop_out straight, so the OTA's OUTN feeds OUT1P
RCOP oln out1p 1k
RCON olp out1n 1k
CF1P out1p sump 10p
CF1N out1n sumn 10p
RCIP sump inp 300
RCIN sumn inn 300
RDP sump dp 300
RDN sumn dn 300
CDP dp 0 1.5p
CDN dn 0 1.5p
RSP inp sp 300
RSN inn sn 300
CSP sp 0 10p
CSN sn 0 10p
CW1 oxp 0 0.3p
CW2 oxn 0 0.3p
CW3 out1p 0 0.3p
CW4 out1n 0 0.3p
CW5 sump 0 0.3p
CW6 sumn 0 0.3p
CW7 inp 0 0.3p
CW8 inn 0 0.3p
* ---- end of load network
.ends net2

.subckt net1 vsup vhi vlo dv=0 di=0 cv=0 ci=0
* supply and phases
RSUP vsup vdd 1
RP1 vhi p1h 50
RP2 vlo p2h 50
RRDY vhi rdyh 50
RRDYB vlo rdyhb 50

* bias and amplifier
XB vdd 0 ib ib2 vcmi vcmo ready bias
XA inp inn oxp oxn vcmo ib p1h p2h rdyh rdyhb vdd 0 ota1

* differential probes at the outputs
VDP oxp olp dc 0 ac {dv}
VDN oxn oln dc 0 ac {dv} 180
IDP 0 oxp dc 0 ac {di}
IDN 0 oxn dc 0 ac {di} 180

* common-mode probe in place of the CMFB isolation resistor
XRCM xa.cmc cx 0 sky130_fd_pr__res_high_po w=1 l=1
VCM cx xa.cmg dc 0 ac {cv}
ICM 0 cx dc 0 ac {ci}

* operating point of the switched-capacitor loops
* At DC the sense capacitors hold out - CMC = VCMO - NBO, the inputs sit at
* VCMI and the offset-free outputs are equal. The inductors close these paths
* for the operating point only and are open across the sweep.
ECM cf 0 vol='v(xa.nbo) + (v(oxp) + v(oxn))/2 - v(vcmo)'
LCM cf xa.cmc 1e12
LINP inp vcmi 1e12
LINN inn vcmi 1e12
LDM oxp oxn 1e12
.nodeset v(oxp)={vdd/2} v(oxn)={vdd/2} v(xa.cmc)={vdd*0.38} v(xa.cmg)={vdd*0.38}

* ---- load network, phase 1 (Cs and DAC1 off, integrator2 samples OUT1)
RCOP oln out1p 1k
RCON olp out1n 1k
CF1P out1p sump 10p
CF1N out1n sumn 10p
RCIP sump inp 300
RCIN sumn inn 300
RS2P out1p s2p 1k
RS2N out1n s2n 1k
CS2P s2p 0 1.5p
CS2N s2n 0 1.5p
CW1 oxp 0 0.3p
CW2 oxn 0 0.3p
CW3 out1p 0 0.3p
CW4 out1n 0 0.3p
CW5 sump 0 0.3p
CW6 sumn 0 0.3p
CW7 inp 0 0.3p
CW8 inn 0 0.3p
* ---- end of load network
.ends net1

* networks: phase 2 in x2*, phase 1 in x1*, one injection a copy
X2V vsup vhi vlo net2 dv=1
X2I vsup vhi vlo net2 di=1
X2C vsup vhi vlo net2 cv=1
X2D vsup vhi vlo net2 ci=1
X1V vsup vhi vlo net1 dv=1
X1I vsup vhi vlo net1 di=1
X1C vsup vhi vlo net1 cv=1
X1D vsup vhi vlo net1 ci=1

.control
* open the isolation resistors of the OTAs
alter @r.x2v.xa.xrcm.rbody[resistance] = 1e15
alter @r.x2v.xa.xrcm.rhead[resistance] = 1e15
alter @r.x2i.xa.xrcm.rbody[resistance] = 1e15
alter @r.x2i.xa.xrcm.rhead[resistance] = 1e15
alter @r.x2c.xa.xrcm.rbody[resistance] = 1e15
alter @r.x2c.xa.xrcm.rhead[resistance] = 1e15
alter @r.x2d.xa.xrcm.rbody[resistance] = 1e15
alter @r.x2d.xa.xrcm.rhead[resistance] = 1e15
alter @r.x1v.xa.xrcm.rbody[resistance] = 1e15
alter @r.x1v.xa.xrcm.rhead[resistance] = 1e15
alter @r.x1i.xa.xrcm.rbody[resistance] = 1e15
alter @r.x1i.xa.xrcm.rhead[resistance] = 1e15
alter @r.x1c.xa.xrcm.rbody[resistance] = 1e15
alter @r.x1c.xa.xrcm.rhead[resistance] = 1e15
alter @r.x1d.xa.xrcm.rbody[resistance] = 1e15
alter @r.x1d.xa.xrcm.rhead[resistance] = 1e15

* report the operating point
op
let vo_cm = (v(x2v.oxp) + v(x2v.oxn)) / 2
let vo_dm = v(x2v.oxp) - v(x2v.oxn)
print vo_cm vo_dm v(x2v.inp) v(x2v.xa.tail) v(x2v.xa.fp) v(x2v.xa.tp) v(x2v.xa.nc) v(x2v.xa.pc) v(x2v.xa.cmg) v(x2v.xa.nbo) v(x2v.ib) v(x2v.vcmo) v(x2v.vcmi)

* sweep every copy at once
ac dec 20 100 10g

* combine the injections of each network
let v1 = (v(x2v.oxp) - v(x2v.oxn)) / 2
let i1 = (i(v.x2v.vdp) - i(v.x2v.vdn)) / 2
let v2 = (v(x2i.oxp) - v(x2i.oxn)) / 2
let i2 = (i(v.x2i.vdp) - i(v.x2i.vdn)) / 2
let tdm2 = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = v(x2c.cx)
let i1 = i(v.x2c.vcm)
let v2 = v(x2d.cx)
let i2 = i(v.x2d.vcm)
let tcm2 = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = (v(x1v.oxp) - v(x1v.oxn)) / 2
let i1 = (i(v.x1v.vdp) - i(v.x1v.vdn)) / 2
let v2 = (v(x1i.oxp) - v(x1i.oxn)) / 2
let i2 = (i(v.x1i.vdp) - i(v.x1i.vdn)) / 2
let tdm1 = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = v(x1c.cx)
let i1 = i(v.x1c.vcm)
let v2 = v(x1d.cx)
let i2 = i(v.x1d.vcm)
let tcm1 = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))

* write one file a network
set wr_singlescale
set wr_vecnames
let dm_mag_db = db(tdm2)
let dm_phase_deg = cph(tdm2) * 180 / pi
let cm_mag_db = db(tcm2)
let cm_phase_deg = cph(tcm2) * 180 / pi
wrdata loop_p2.dat dm_mag_db dm_phase_deg cm_mag_db cm_phase_deg
let dm_mag_db = db(tdm1)
let dm_phase_deg = cph(tdm1) * 180 / pi
let cm_mag_db = db(tcm1)
let cm_phase_deg = cph(tcm1) * 180 / pi
wrdata loop_p1.dat dm_mag_db dm_phase_deg cm_mag_db cm_phase_deg
.endc
.end
