* two-phase clock generator
.subckt clock_gen CLK READY D DB P1 P1B P1E P1EB P2 P2B P2E P2EB CH CHB CHD CHDB HA HB STROBE DACP DACN VDD VSS

* input inverters, minimum size for two gate loads each
XCBP CB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCBN CB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRBP RB READY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBN RB READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* comparator strobe, a pulse from P2 falling until XS falls through the inverter's threshold
* STROBE = READY.!P2.!XSB, so the comparator decides once per cycle, after phase 2 has ended,
* and its window tracks the gap after phase 2 over the corners.
XRS P2 XS VSS sky130_fd_pr__res_high_po w=0.35 l=50
XCS XS VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XSIP XSB XS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIN XSB XS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NOR3 into 50 fF, three series pull-ups at 2 um for edges under 1 ns
XSTP1 ST1 RB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTP2 ST2 XSB ST1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTP3 STROBE P2 ST2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTN1 STROBE RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTN2 STROBE XSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTN3 STROBE P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gap after phase 2, P2B delayed by 0.69*R1*C1 (about 38 ns at tt)
* It holds the strobe window (about 12 ns) and the settling of D and DB, so that P1 rises at
* least 15 ns after the latest decision at every corner.
XR1 P2B X1 VSS sky130_fd_pr__res_high_po w=0.35 l=54
XC1 X1 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* phase 1 early, P1E = CLK.X1 + !READY, about an inverter's drive into the P1E stage
XA1P1 A1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA1P2 A1 X1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA1P3 P1EB RB A1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA1N1 P1EB CLK A2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1N2 A2 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1N3 P1EB RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* phase 1 drivers, P1E carries about 150 fF
XP1EP P1E P1EB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1EN P1E P1EB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* slow stage, P1 trails P1E by about 1 ns
XP1BP P1B P1E VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1BN P1B P1E VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
* P1 drives a level shifter, the DAC gates and the toggle, about 80 fF
XP1P P1 P1B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1N P1 P1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gap after phase 1, P1B delayed by 0.69*R2*C2 (about 40 ns)
XR2 P1B X2 VSS sky130_fd_pr__res_high_po w=0.35 l=62
XC2 X2 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* phase 2 early, P2E = !CLK.X2 (X2 is low while READY is low), one inverter load
XN2P1 P2EB CB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2P2 P2EB X2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2N1 P2EB CB N2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2N2 N2 X2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 2 drivers, sized as phase 1
XP2EP P2E P2EB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2EN P2E P2EB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2BP P2B P2E VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2BN P2B P2E VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2P P2 P2B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2N P2 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* toggle enables, master open while P1D and P1E are both high, slave open while both are low
* P1D trails P1E by 2 to 3 ns on both edges, so one latch is always shut before the other
* opens and the toggle cannot race, whatever the slope of P1.
XPDAP P1X P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPDAN P1X P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDBP P1D P1X VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPDBN P1D P1X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEMP1 MB P1D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEMP2 MB P1E VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEMN1 MB P1D EM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEMN2 EM P1E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEMIP M MB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEMIN M MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XESP1 ES P1D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XESP2 S P1E ES VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XESN1 S P1D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XESN2 S P1E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XESIP SB S VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XESIN SB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* toggle master and slave, clocked inverters with no keepers
* Each stored node floats for at most 0.55 us. A keeper would form a latch, and a latch node
* rings and flips under the trapezoidal rule at the 50 ns steps that the whole-modulator runs
* take. The clocked PMOS are 0.5 um long, because a 0.15 um pfet_01v8 leaks about 40 nA at
* ff_hot and empties a stored low within 0.3 us.
XMAP1 MA1 CHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMAP2 TA MB MA1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMAN2 TA M MA2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAN1 MA2 CHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSAP1 SA1 TA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSAP2 TC SB SA1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSAN2 TC S SA2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSAN1 SA2 TA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* preset CH high while READY is low, when phase 1 is held and the slave is shut
XTR TC READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CH and CHB each carry chop_in and about 40 fF of wire
XCHBP CHB TC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCHBN CHB TC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCHP CH CHB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCHN CH CHB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* chop_out lag, CHB delayed by R3 and C3 (about 8 ns at tt and 6 ns at ff_hot)
* CHDB is the RC node itself, since the top level leaves it unloaded
XR3 CHB CHDB VSS sky130_fd_pr__res_high_po w=0.35 l=28
XC3 CHDB VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
* CHD drives one level shifter
XCDP CHD CHDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCDN CHD CHDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* HV chopper phases, HA = CH.CHD and HB = CHB.CHDB
* each rises only after the delayed copy, which gives the break-before-make gap
* minimum NOR2, each drives one level shifter
XHAP1 HA1 CHB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHAP2 HA CHDB HA1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHAN1 HA CHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHAN2 HA CHDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHBP1 HB1 CH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHBP2 HB CHD HB1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHBN1 HB CH VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHBN2 HB CHD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DAC phases, DACP = READY.(D.P1 + DB.P2) and DACN = READY.(D.P2 + DB.P1)
* AND-OR rather than a mux, so that both phases stay low whenever D and DB are both low (the
* comparator holds them so until its latch has resolved). READY keeps both low through the
* supply ramp, where P1 and P2 overlap. The two switches of one DAC capacitor then never
* conduct together.
XDPA1 DACPB D DP1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDPA2 DP1 P1 DPR VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDPA3 DACPB DB DP2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDPA4 DP2 P2 DPR VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDPA5 DPR READY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPO1 DP3 D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPO2 DP3 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPO3 DACPB DB DP3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPO4 DACPB P2 DP3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPO5 DACPB READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDPIP DACP DACPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPIN DACP DACPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDNA1 DACNB D DN1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDNA2 DN1 P2 DNR VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDNA3 DACNB DB DN2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDNA4 DN2 P1 DNR VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDNA5 DNR READY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNO1 DN3 D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNO2 DN3 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNO3 DACNB DB DN3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNO4 DACNB P1 DN3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNO5 DACNB READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDNIP DACN DACNB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNIN DACN DACNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends clock_gen
