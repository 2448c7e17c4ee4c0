* Flying-capacitor input sampler
.subckt sampler VSHP VSHN HAH HAHB HBH HBHB P1E P2E TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ VCMI INP1 INN1 VBAT VDD VSS

* HV chopper, PMOS wells on the left plates
* Ron 0.5 kohm at 1.5 V common mode with VBAT 3.0 V, ss, -40 C
XNAP VSHP HAH LP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPAP VSHP HAHB LP LP sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNBP VSHN HBH LP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPBP VSHN HBHB LP LP sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNAN VSHN HAH LN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPAN VSHN HAHB LN LN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNBN VSHP HBH LN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPBN VSHP HBHB LN LN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CsP fixed part, 18 units and 0.394 pF
XCP1 RP LP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCP2 RP LP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCP3 RP LP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCP4 RP LP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCP5 RP LP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCP6 RP LP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCP7 RP LP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCP8 RP LP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCP9 RP LP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCP10 RP LP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCP11 RP LP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCP12 RP LP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCP13 RP LP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCP14 RP LP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCP15 RP LP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCP16 RP LP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCP17 RP LP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCP18 RP LP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCPF RP LP sky130_fd_pr__cap_mim_m3_1 w=13.89 l=13.89

* CsP trim, 19 fF to 608 fF, bit 5 in two halves that fit the unit pitch
XCPT0 TP0 LP sky130_fd_pr__cap_mim_m3_1 w=2.93 l=2.93
XCPT1 TP1 LP sky130_fd_pr__cap_mim_m3_1 w=4.21 l=4.21
XCPT2 TP2 LP sky130_fd_pr__cap_mim_m3_1 w=6.01 l=6.01
XCPT3 TP3 LP sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
XCPT4 TP4 LP sky130_fd_pr__cap_mim_m3_1 w=12.18 l=12.18
XCPT5A TP5 LP sky130_fd_pr__cap_mim_m3_1 w=12.17 l=12.17
XCPT5B TP5 LP sky130_fd_pr__cap_mim_m3_1 w=12.17 l=12.17

* CsP trim switches, 1.4 kohm with 0.61 pF settles in 1 ns
XSP0 TP0 TRIM0 RP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUP0 TP0 TRIMB0 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP1 TP1 TRIM1 RP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUP1 TP1 TRIMB1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2 TP2 TRIM2 RP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUP2 TP2 TRIMB2 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP3 TP3 TRIM3 RP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUP3 TP3 TRIMB3 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP4 TP4 TRIM4 RP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUP4 TP4 TRIMB4 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP5 TP5 TRIM5 RP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUP5 TP5 TRIMB5 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CsP right-plate switches, 170 ohm at ss, -40 C
XR1P RP P1E VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR2P RP P2E INP1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CsN fixed part, 18 units and 0.394 pF
XCN1 RN LN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCN2 RN LN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCN3 RN LN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCN4 RN LN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCN5 RN LN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCN6 RN LN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCN7 RN LN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCN8 RN LN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCN9 RN LN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCN10 RN LN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCN11 RN LN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCN12 RN LN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCN13 RN LN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCN14 RN LN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCN15 RN LN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCN16 RN LN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCN17 RN LN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCN18 RN LN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCNF RN LN sky130_fd_pr__cap_mim_m3_1 w=13.89 l=13.89

* CsN trim, 19 fF to 608 fF, bit 5 in two halves that fit the unit pitch
XCNT0 TN0 LN sky130_fd_pr__cap_mim_m3_1 w=2.93 l=2.93
XCNT1 TN1 LN sky130_fd_pr__cap_mim_m3_1 w=4.21 l=4.21
XCNT2 TN2 LN sky130_fd_pr__cap_mim_m3_1 w=6.01 l=6.01
XCNT3 TN3 LN sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57
XCNT4 TN4 LN sky130_fd_pr__cap_mim_m3_1 w=12.18 l=12.18
XCNT5A TN5 LN sky130_fd_pr__cap_mim_m3_1 w=12.17 l=12.17
XCNT5B TN5 LN sky130_fd_pr__cap_mim_m3_1 w=12.17 l=12.17

* CsN trim switches, 1.4 kohm with 0.61 pF settles in 1 ns
XSN0 TN0 TRIM0 RN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUN0 TN0 TRIMB0 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN1 TN1 TRIM1 RN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUN1 TN1 TRIMB1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2 TN2 TRIM2 RN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUN2 TN2 TRIMB2 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN3 TN3 TRIM3 RN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUN3 TN3 TRIMB3 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN4 TN4 TRIM4 RN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUN4 TN4 TRIMB4 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN5 TN5 TRIM5 RN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUN5 TN5 TRIMB5 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CsN right-plate switches, 170 ohm at ss, -40 C
XR1N RN P1E VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR2N RN P2E INN1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* trim word inverters
XIP0 TRIMB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN0 TRIMB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 TRIMB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1 TRIMB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 TRIMB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2 TRIMB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3 TRIMB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3 TRIMB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP4 TRIMB4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN4 TRIMB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP5 TRIMB5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN5 TRIMB5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* right-plate clamps to VDD
* The drain junctions hold every core-side plate within a diode drop of VDD while the plates
* float, with VDD at 0 V or a trim plate between switch states. Gates and wells sit on VDD.
XKRP RP VDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ takes the 5 uA of a 0.5 V/us ramp on Cs
XKRN RN VDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ takes the 5 uA of a 0.5 V/us ramp on Cs
XKTP0 TP0 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKTP1 TP1 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKTP2 TP2 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKTP3 TP3 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKTP4 TP4 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKTP5 TP5 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKTN0 TN0 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKTN1 TN1 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKTN2 TN2 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKTN3 TN3 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKTN4 TN4 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKTN5 TN5 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sampler
