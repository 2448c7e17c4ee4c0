* constant-gm bias reference
.subckt bias VDD VSS IB1 IB2 VCMI VCMO READY

* core mirror, 5 uA a branch
XM1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, Vov about 0.2 V
XM2 PB NB NR VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 units sets gm by R
XM3 NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L = 4 for low VDD sensitivity
XM4 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR1 NR VSS VSS sky130_fd_pr__res_high_po w=1 l=57 $ sets 5 uA, gm = 1/R scale

* sinks for the amplifiers
XM5 IB1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x unit, 10 uA
XM6 IB2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1x unit, 5 uA

* start-up
* X sits low while the core is dead, so the injector pushes current into NB.
* Once the core runs, its mirror pulls X to VDD and the injector is off.
XMSP X PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA capacity beats the weak pull-down
XMSN1 X VCMO XS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tens to hundreds of nA, always on
XMSN2 XS VCMO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ split in two, one L = 20 device fails to converge at ss_cold
XMSC VSS X VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds X low during a fast ramp
XMINJ NB X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injector

* ready detector: 1 uA up against 0.25 uA down, delayed by the MOS capacitor on D
XMRP D PB VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=4 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ 0.2x unit
XMRN D NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.05x unit
XMRC VSS D VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 3.5 pF to VSS, so a fast VDD ramp cannot couple D up
XMI1P DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L limits crowbar current
XMI1N DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2P READY DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N READY DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* common-mode references, separate dividers so that the sampler's charge on
* VCMI does not move VCMO, units of about 43 kohm
XRO1 VDD A1 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRO2 A1 A2 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRO3 A2 A3 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRO4 A3 A4 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRO5 A4 A5 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRO6 A5 A6 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRO7 A6 A7 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRO8 A7 VCMO VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ VCMO = 8/16 of VDD
XRO9 VCMO B1 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRO10 B1 B2 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRO11 B2 B3 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRO12 B3 B4 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRO13 B4 B5 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRO14 B5 B6 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRO15 B6 B7 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRO16 B7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRI1 VDD C1 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRI2 C1 C2 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRI3 C2 C3 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRI4 C3 C4 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRI5 C4 C5 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRI6 C5 C6 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRI7 C6 C7 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRI8 C7 C8 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRI9 C8 C9 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRI10 C9 C10 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRI11 C10 C11 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRI12 C11 C12 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRI13 C12 VCMI VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ VCMI = 5/18 of VDD
XRI14 VCMI E1 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRI15 E1 E2 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRI16 E2 E3 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRI17 E3 E4 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRI18 E4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=40

* stiff references until READY
* The OTAs hold their outputs on VCMO until READY, and the sampler holds 20 pF
* on VCMI, so the high-value dividers alone would still be far off at READY.
* Low-value dividers of the same ratios take over until READY and then turn off.
* They let go a few hundred ns after READY, so the first phase 2 after READY,
* which kicks the OTA outputs while the clamps are still opening, still finds
* stiff references. LATEW trips later than DB through its weak pull-down. The
* switch to each reference opens first and the divider ends a few gate delays
* later, because an end left on alone for even a nanosecond drags VCMO or VCMI
* away.

* release timing
XMJ1P LATEW D VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJ1N LATEW D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ high trip point
XMJ2P L1 LATEW VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ2N L1 LATEW VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMJ3P LATEB L1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ3N LATEB L1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMJ4P LATE LATEB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJ4N LATE LATEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ5P L4 LATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJ5N L4 LATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ6P L5 L4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMJ6N L5 L4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switches from the low-value dividers, opened before the divider ends
* A thin TG at VCMO is off at ss_cold (VDD 1.62 V, -40 C). The VCMO switch is an
* lvt PMOS with its well on VCMO, which keeps 0.24 V of overdrive there.
XMTOP MO L1 VCMO VCMO sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2 kohm at ss_cold against the OTA clamps' few uA
XMTIN MI LATEB VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTIP MI L1 VCMI VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCMO divider, 4 kohm
* Only the top end opens, so MO then sits at VSS and the lvt switch stays off
* with its drain below its well. A floating MO would leak up to VDD, and the
* lvt switch would then leak into VCMO. XMVN stays on and balances the drop of
* XMVP, so the tap is within 3 mV of VDD/2 at every corner. XMVP has L = 0.25,
* since at L = 0.15 it leaks 44 nA/um at ff_hot, all of it through the divider.
XMVP VT L5 VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.25 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ 19 to 28 ohm
XMVN VB VDD VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 23 to 26 ohm
XRV1 VT MO VSS sky130_fd_pr__res_high_po w=4 l=24 $ VCMO = 1/2
XRV2 MO VB VSS sky130_fd_pr__res_high_po w=4 l=24

* VCMI divider, 18 units of 0.5 kohm
XMWP WT L5 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMWN WB L4 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ drops 5/13 of XMWP's, so VCMI stays at 5/18
XRW1 WT F1 VSS sky130_fd_pr__res_high_po w=2 l=2
XRW2 F1 F2 VSS sky130_fd_pr__res_high_po w=2 l=2
XRW3 F2 F3 VSS sky130_fd_pr__res_high_po w=2 l=2
XRW4 F3 F4 VSS sky130_fd_pr__res_high_po w=2 l=2
XRW5 F4 F5 VSS sky130_fd_pr__res_high_po w=2 l=2
XRW6 F5 F6 VSS sky130_fd_pr__res_high_po w=2 l=2
XRW7 F6 F7 VSS sky130_fd_pr__res_high_po w=2 l=2
XRW8 F7 F8 VSS sky130_fd_pr__res_high_po w=2 l=2
XRW9 F8 F9 VSS sky130_fd_pr__res_high_po w=2 l=2
XRW10 F9 F10 VSS sky130_fd_pr__res_high_po w=2 l=2
XRW11 F10 F11 VSS sky130_fd_pr__res_high_po w=2 l=2
XRW12 F11 F12 VSS sky130_fd_pr__res_high_po w=2 l=2
XRW13 F12 MI VSS sky130_fd_pr__res_high_po w=2 l=2 $ VCMI = 5/18
XRW14 MI G1 VSS sky130_fd_pr__res_high_po w=2 l=2
XRW15 G1 G2 VSS sky130_fd_pr__res_high_po w=2 l=2
XRW16 G2 G3 VSS sky130_fd_pr__res_high_po w=2 l=2
XRW17 G3 G4 VSS sky130_fd_pr__res_high_po w=2 l=2
XRW18 G4 WB VSS sky130_fd_pr__res_high_po w=2 l=2
* decoupling, 4 pF on VCMO against the CMFB refresh and 2 pF on VCMI
XCO1 VCMO VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCO2 VCMO VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCO3 VCMO VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCO4 VCMO VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCO5 VCMO VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCO6 VCMO VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCO7 VCMO VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCO8 VCMO VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCI1 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCI2 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCI3 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCI4 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.ends bias
