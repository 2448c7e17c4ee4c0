ota2 loop gain with its real load in both phases and while strobed

* Tian's method as in the ota1 loop bench: four copies of one network (voltage
* and current injection of the differential and of the common-mode loop), swept
* together. The differential break is between ota2's outputs and the second
* integrator's OUT2P and OUT2N, which also feed the comparator. The common-mode
* break replaces the CMFB isolation resistor between CMC and CMG. Every switch
* is held by the DC gate levels of one state, and the deck loops over four:
* phase 1 and phase 2 with the comparator in reset, phase 1 with it strobed,
* and the gap after phase 2 (every phase low) with it strobed. A comparator
* strobed through phase 1 and one strobed only in the gap are both covered.
* state: 1 phase 1, 2 phase 1 strobed, 3 phase 2, 4 gap strobed
.param state=1

* keep floating switch nodes off the operating point's singular matrix
.option rshunt=1e12

* supplies
VSUP vsup 0 {vdd}
VHI vhi 0 {vbat}

* phase levels, DAC code D = 1
VP1E p1e_s 0 {state < 2.5 ? vdd : 0}
VP2E p2e_s 0 {abs(state - 3) < 0.5 ? vdd : 0}
VP1H p1h_s 0 {state < 2.5 ? vbat : 0}
VP2H p2h_s 0 {abs(state - 3) < 0.5 ? vbat : 0}
VDPH dph_s 0 {state < 2.5 ? vbat : 0}
VDNH dnh_s 0 {abs(state - 3) < 0.5 ? vbat : 0}
VSTR strobe_s 0 {abs(abs(state - 3) - 1) < 0.5 ? vdd : 0}

* first integrator's output at VCMO
VOUT1 out1_s 0 {vdd/2}

.subckt net vsup vhi p1e_s p2e_s p1h_s p2h_s dph_s dnh_s strobe_s out1_s dv=0 di=0 cv=0 ci=0
* supply, phases and first-integrator output through 50 ohm
RSUP vsup vdd 1
RVBAT vhi vbat 1
RP1E p1e_s p1e 50
RP2E p2e_s p2e 50
RP1H p1h_s p1h 50
RP2H p2h_s p2h 50
RDPH dph_s dph 50
RDNH dnh_s dnh 50
RSTR strobe_s strobe 50
RRDY vbat rdyh 50
RRDYB 0 rdyhb 50
ROUT1P out1_s out1p 50
ROUT1N out1_s out1n 50

* references through 50 ohm
VREFP vrefp_s 0 1.15
VREFN vrefn_s 0 0.65
RREFP vrefp_s vrefp 50
RREFN vrefn_s vrefn 50

* bias and amplifier, OUTP drives OUT2N as at the top level
XB vdd 0 ib1 ib2 vcmi vcmo ready bias
XA inp2 inn2 oxp oxn vcmo ib2 p1h p2h rdyh rdyhb vdd 0 ota2

* differential probes between the outputs and their load
VDP oxp out2n dc 0 ac {dv}
VDN oxn out2p dc 0 ac {dv} 180
IDP 0 oxp dc 0 ac {di}
IDN 0 oxn dc 0 ac {di} 180

* common-mode probe in place of the CMFB isolation resistor
XRCM xa.cmc cx 0 sky130_fd_pr__res_high_po w=1 l=1
VCM cx xa.cmg dc 0 ac {cv}
ICM 0 cx dc 0 ac {ci}

* load: second integrator, comparator, wires
Xint2 out1p out1n inp2 inn2 out2p out2n vrefp vrefn dph dnh p1h p2h p1e p2e vcmi rdyhb vdd vbat 0 integrator2
Xwint2 inp2 inn2 out2p out2n 0 wires_integrator2
Xcmp out2n out2p strobe d db bs vdd 0 comparator

* Hold the comparator resolved with D high: QD high and, while strobed, SP
* low. The operating point needs gmin stepping here, which follows the
* latches' metastable branch and drops any .nodeset, so resistors to the
* rails pull the latch nodes instead. They carry no current once resolved,
* and the NOR latch lies behind the gated outputs, away from ota2's load.
RHQD xcmp.qd vdd 10k
RHQDB xcmp.qdb 0 10k
RHSN xcmp.sn vdd {abs(abs(state - 3) - 1) < 0.5 ? 10k : 1t}
RHSP xcmp.sp 0 {abs(abs(state - 3) - 1) < 0.5 ? 10k : 1t}
Xwcmp d db bs 0 wires_comparator
CBS bs 0 50f

* operating point of the capacitor-only nodes
* The inductors close these paths for the operating point only and are open
* across the sweep. At DC the inputs sit at VCMI, the offset-free outputs are
* equal, and the sense capacitors hold out - CMC = VCMO - NBO.
ECM cf 0 vol='v(xa.nbo) + (v(oxp) + v(oxn))/2 - v(vcmo)'
LCM cf xa.cmc 1e12
LINP inp2 vcmi 1e12
LINN inn2 vcmi 1e12
LDM oxp oxn 1e12
.ends net

* one copy for each injection
XV vsup vhi p1e_s p2e_s p1h_s p2h_s dph_s dnh_s strobe_s out1_s net dv=1
XI vsup vhi p1e_s p2e_s p1h_s p2h_s dph_s dnh_s strobe_s out1_s net di=1
XC vsup vhi p1e_s p2e_s p1h_s p2h_s dph_s dnh_s strobe_s out1_s net cv=1
XD vsup vhi p1e_s p2e_s p1h_s p2h_s dph_s dnh_s strobe_s out1_s net ci=1

.include circuit/wires.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "loop networks: p1 p1_strobed p2 gap"

foreach state 1 2 3 4
  if $state = 1
    set tag = p1
  end
  if $state = 2
    set tag = p1_strobed
  end
  if $state = 3
    set tag = p2
  end
  if $state = 4
    set tag = gap
  end
  alterparam state = $state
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

  * report the operating point and the latch state
  * loop_post.py refuses a network in which any copy holds QD within 50 mV of
  * QDB or D of DB, or, while strobed, SN within 50 mV of SP, so the smallest
  * of each over the copies is reported.
  op
  let vo_cm = (v(xv.oxp) + v(xv.oxn)) / 2
  let vo_dm = v(xv.oxp) - v(xv.oxn)
  let vin = v(xv.inp2)
  let strobed = v(xv.strobe) gt v(xv.vdd) / 2
  let sn_sp = 10
  let qd_qdb = 10
  let d_db = 10
  foreach copy xv xi xc xd
    let gap = v({$copy}.xcmp.sn) - v({$copy}.xcmp.sp)
    if gap < sn_sp
      let sn_sp = gap
    end
    let gap = v({$copy}.xcmp.qd) - v({$copy}.xcmp.qdb)
    if gap < qd_qdb
      let qd_qdb = gap
    end
    let gap = v({$copy}.d) - v({$copy}.db)
    if gap < d_db
      let d_db = gap
    end
  end
  let vsp = v(xv.xcmp.sp)
  let vsn = v(xv.xcmp.sn)
  echo "op $tag: vo_cm $&vo_cm vo_dm $&vo_dm inp2 $&vin sp $&vsp sn $&vsn"
  echo "latch $tag: strobed $&strobed sn_sp $&sn_sp qd_qdb $&qd_qdb d_db $&d_db"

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
.endc
.end
