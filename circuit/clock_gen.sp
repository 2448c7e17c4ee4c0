* two-phase clock generator
.subckt clock_gen CLK READY D DB P1 P1B P1E P1EB P2 P2B P2E P2EB CH CHB CHD CHDB HA HB STROBE DACP DACN VDD VSS

* input inverters, minimum size for two gate loads each
XCBP CB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCBN CB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRBP RB READY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBN RB READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* comparator strobe, CLK and READY
* long pull-up so that STROBE rises after P2E has fallen
XSTP1 ST1 CB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTP2 STROBE RB ST1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTN1 STROBE CB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTN2 STROBE RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gap after phase 2, P2B delayed by 0.69*R1*C1 (about 20 ns)
XR1 P2B X1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XC1 X1 VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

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

* chopper toggle, transmission-gate master and slave clocked by P1 falling
* long gates keep leakage off the dynamic nodes TA and TC
XT1N TA P1 CH VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT1P TA P1B CH VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTBP TB TA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTBN TB TA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT2N TC P1B TB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT2P TC P1 TB VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* preset CH high while READY is low, so that the operating point never leaves TC floating at mid-rail
XTR TC READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CH and CHB each carry chop_in and about 40 fF of wire
XCHBP CHB TC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCHBN CHB TC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCHP CH CHB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCHN CH CHB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* chop_out lag, CHB delayed by 0.69*R3*C3 (about 4 ns)
* CHDB is the RC node itself, since the top level leaves it unloaded
XR3 CHB CHDB VSS sky130_fd_pr__res_high_po w=0.35 l=28
XC3 CHDB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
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

* DAC phases, DACP = D ? P1 : P2 and DACN = D ? P2 : P1
* D only moves in the gap after phase 2, while P1 and P2 are both low
* minimum gates, each output drives one level shifter
XDP1N DACP D P1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP1P DACP DB P1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP2N DACP DB P2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP2P DACP D P2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN2N DACN D P2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDN2P DACN DB P2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN1N DACN DB P1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDN1P DACN D P1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends clock_gen
