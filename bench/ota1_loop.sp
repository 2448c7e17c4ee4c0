ota1 loop gain with its real load in both phases and both chop states

* Tian's method: a series voltage probe and a shunt current probe at the same
* break, in four copies of one network (voltage and current injection of the
* differential and of the common-mode loop), swept together. The differential
* break is between ota1's outputs and the front end's O1P and O1N ports. The
* common-mode break is inside ota1, between the CMFB sense node CMC and the
* sink gates CMG: the isolation resistor is opened and an equal one is placed in
* the probe branch, so both sides keep their load. The network is built from the
* project's cells with every switch held by the DC gate levels of one phase and
* one chop state, and the deck loops over phase 1 and 2 with CH high and low.
.param phase=1 chop=1

* keep floating switch nodes off the operating point's singular matrix
.option rshunt=1e12

* supplies
VSUP vsup 0 {vdd}
VHI vhi 0 {vbat}

* phase levels, DAC code D = 1
VP1E p1e_s 0 {phase < 1.5 ? vdd : 0}
VP2E p2e_s 0 {phase < 1.5 ? 0 : vdd}
VP1H p1h_s 0 {phase < 1.5 ? vbat : 0}
VP2H p2h_s 0 {phase < 1.5 ? 0 : vbat}
VDPH dph_s 0 {phase < 1.5 ? vbat : 0}
VDNH dnh_s 0 {phase < 1.5 ? 0 : vbat}

* chop levels, with HA = CH.CHD and HB = CHB.CHDB settled
VCH ch_s 0 {chop > 0.5 ? vdd : 0}
VCHB chb_s 0 {chop > 0.5 ? 0 : vdd}

* shunt at VBAT/2, where the HV gates are weakest
VSHUNT cm_s 0 {vbat/2}

.subckt net vsup vhi p1e_s p2e_s p1h_s p2h_s dph_s dnh_s ch_s chb_s cm_s dv=0 di=0 cv=0 ci=0
* supply, phases and chop state through 50 ohm
RSUP vsup vdd 1
RVBAT vhi vbat 1
RP1E p1e_s p1e 50
RP2E p2e_s p2e 50
RP1H p1h_s p1h 50
RP2H p2h_s p2h 50
RDPH dph_s dph 50
RDNH dnh_s dnh 50
RCH ch_s ch 50
RCHB chb_s chb 50
RCHD ch_s chd 50
RHA ch_s ha 50
RHB chb_s hb 50
RRDY vbat rdyh 50
RRDYB 0 rdyhb 50

* shunt terminals through 10 ohm, 100 nF across the pins
RSHP cm_s vshp 10
RSHN cm_s vshn 10
CSHUNT vshp vshn 100n

* trim code 32 and the references through 50 ohm
RTRIM0 trim0 0 1k
RTRIM1 trim1 0 1k
RTRIM2 trim2 0 1k
RTRIM3 trim3 0 1k
RTRIM4 trim4 0 1k
RTRIM5 trim5 vdd 1k
VREFP vrefp_s 0 1.15
VREFN vrefn_s 0 0.65
RREFP vrefp_s vrefp 50
RREFN vrefn_s vrefn 50

* bias and amplifier
XB vdd 0 ib1 ib2 vcmi vcmo ready bias
XA inp1 inn1 oxp oxn vcmo ib1 p1h p2h rdyh rdyhb vdd 0 ota1

* differential probes between the outputs and the front end
VDP oxp olp dc 0 ac {dv}
VDN oxn oln dc 0 ac {dv} 180
IDP 0 oxp dc 0 ac {di}
IDN 0 oxn dc 0 ac {di} 180

* common-mode probe in place of the CMFB isolation resistor
XRCM xa.cmc cx 0 sky130_fd_pr__res_high_po w=1 l=1
VCM cx xa.cmg dc 0 ac {cv}
ICM 0 cx dc 0 ac {ci}

* load: front end, first integrator, second integrator's input side, wires
Xfront vshp vshn ha hb chd ch chb p1e p2e trim0 trim1 trim2 trim3 trim4 trim5 vcmi inp1 inn1
+ sump sumn olp oln out1p out1n vbat vdd 0 front_end
Xwfront inp1 inn1 vcmi 0 wires_front_end
Xint1 sump sumn out1p out1n vrefp vrefn dph dnh p1e p2e vcmi rdyhb vdd vbat 0 integrator1
Xwint1 sump sumn olp oln out1p out1n 0 wires_integrator1
Xint2 out1p out1n inp2 inn2 out2p out2n vrefp vrefn dph dnh p1h p2h p1e p2e vcmi rdyhb vdd vbat 0 integrator2

* operating point of the capacitor-only nodes
* The inductors close these paths for the operating point only and are open
* across the sweep. At DC the summing nodes sit at VCMI, the offset-free outputs
* are equal, and the sense capacitors hold out - CMC = VCMO - NBO.
ECM cf 0 vol='v(xa.nbo) + (v(oxp) + v(oxn))/2 - v(vcmo)'
LCM cf xa.cmc 1e12
LINP inp1 vcmi 1e12
LINN inn1 vcmi 1e12
LDM oxp oxn 1e12
LI2P inp2 vcmi 1e12
LI2N inn2 vcmi 1e12
LO2P out2p vcmo 1e12
LO2N out2n vcmo 1e12
.nodeset v(oxp)={vdd/2} v(oxn)={vdd/2} v(xa.cmc)={vdd*0.38} v(xa.cmg)={vdd*0.38}
.ends net

* one copy for each injection
XV vsup vhi p1e_s p2e_s p1h_s p2h_s dph_s dnh_s ch_s chb_s cm_s net dv=1
XI vsup vhi p1e_s p2e_s p1h_s p2h_s dph_s dnh_s ch_s chb_s cm_s net di=1
XC vsup vhi p1e_s p2e_s p1h_s p2h_s dph_s dnh_s ch_s chb_s cm_s net cv=1
XD vsup vhi p1e_s p2e_s p1h_s p2h_s dph_s dnh_s ch_s chb_s cm_s net ci=1

.include circuit/wires.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "loop networks: p1_ch1 p1_ch0 p2_ch1 p2_ch0"

foreach ph 1 2
  foreach ck 1 0
    set tag = p{$ph}_ch{$ck}
    alterparam phase = $ph
    alterparam chop = $ck
    reset

    * open the isolation resistors of the OTAs
    alter @r.xv.xa.xrcm.rbody[resistance] = 1e15
    alter @r.xv.xa.xrcm.rhead[resistance] = 1e15
    alter @r.xi.xa.xrcm.rbody[resistance] = 1e15
    alter @r.xi.xa.xrcm.rhead[resistance] = 1e15
    alter @r.xc.xa.xrcm.rbody[resistance] = 1e15
    alter @r.xc.xa.xrcm.rhead[resistance] = 1e15
    alter @r.xd.xa.xrcm.rbody[resistance] = 1e15
    alter @r.xd.xa.xrcm.rhead[resistance] = 1e15

    * report the operating point
    op
    let vo_cm = (v(xv.oxp) + v(xv.oxn)) / 2
    let vo_dm = v(xv.oxp) - v(xv.oxn)
    let vin = v(xv.inp1)
    let vsum = v(xv.sump)
    let vout1 = v(xv.out1p)
    let vtail = v(xv.xa.tail)
    let vcmi = v(xv.vcmi)
    echo "op $tag: vo_cm $&vo_cm vo_dm $&vo_dm inp1 $&vin sump $&vsum out1p $&vout1 tail $&vtail vcmi $&vcmi"

    ac dec 20 100 10g

    * combine the injections
    let v1 = (v(xv.oxp) - v(xv.oxn)) / 2
    let i1 = (i(v.xv.vdp) - i(v.xv.vdn)) / 2
    let v2 = (v(xi.oxp) - v(xi.oxn)) / 2
    let i2 = (i(v.xi.vdp) - i(v.xi.vdn)) / 2
    let tdm = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
    let v1 = v(xc.cx)
    let i1 = i(v.xc.vcm)
    let v2 = v(xd.cx)
    let i2 = i(v.xd.vcm)
    let tcm = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))

    * write one file a network
    let dm_mag_db = db(tdm)
    let dm_phase_deg = cph(tdm) * 180 / pi
    let cm_mag_db = db(tcm)
    let cm_phase_deg = cph(tcm) * 180 / pi
    wrdata loop_{$tag}.dat dm_mag_db dm_phase_deg cm_mag_db cm_phase_deg
    echo "network $tag swept"
    destroy all
  end
end
.endc
.end
