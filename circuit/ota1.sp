* first-integrator folded-cascode OTA
.subckt ota1 INP INN OUTP OUTN VCMO IB P1H P2H RDYH RDYHB VDD VSS

* bias branches
* Every PMOS source is made of 10 um units and every sink and cascode of the units of its
* replica, because the kit's models give a 4 um device 10% less current per width than a 64 um
* one. mult carries the parallel units' combined mismatch.
XMB1 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA from the bias block's sink
XMB2 NRP IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA, the tail half and a top source over 16
XRLS NRP NBO VSS sky130_fd_pr__res_high_po w=0.35 l=88 $ about 0.45 V, the mean source-drain voltage of the tail half and a top source
* The sink replica sits under a cascode replica, both at the main devices' current density, so
* that its drain matches the folding nodes and NBO is the gate voltage that the sinks need.
XMB3 NBR NBO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one sink unit
XMB3C NBO NC NBR VSS sky130_fd_pr__nfet_01v8 w=2.29 l=1 ad=0.664 as=0.664 pd=5.16 ps=5.16 $ one cascode unit
XMB4 NC IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB5 NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sets the folding nodes near 0.25 V
XMB6 PC NBO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB7 PC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the top sources about 0.35 V from VDD

* input pair and tail
XMT TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=18 mult=18 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 90 uA
XMIP FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ 45 uA at low overdrive for the tail headroom at ss_cold
XMIN FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 ad=29.0 as=29.0 pd=200.58 ps=200.58

* folding sinks under common-mode control, 80 uA in 16 units
XMSP FP CMG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSN FN CMG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascodes, 35 uA in 7 units
XMNCP OUTP NC FP VSS sky130_fd_pr__nfet_01v8 w=2.29 l=1 m=7 mult=7 ad=0.664 as=0.664 pd=5.16 ps=5.16
XMNCN OUTN NC FN VSS sky130_fd_pr__nfet_01v8 w=2.29 l=1 m=7 mult=7 ad=0.664 as=0.664 pd=5.16 ps=5.16
XMPCP OUTP PC TP VDD sky130_fd_pr__pfet_01v8_lvt w=66 l=1 ad=19.14 as=19.14 pd=132.58 ps=132.58
XMPCN OUTN PC TN VDD sky130_fd_pr__pfet_01v8_lvt w=66 l=1 ad=19.14 as=19.14 pd=132.58 ps=132.58

* top sources, 35 uA
XMTP TP IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=7 mult=7 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTN TN IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=7 mult=7 ad=2.9 as=2.9 pd=20.58 ps=20.58

* switched-capacitor common-mode feedback
* The sampling capacitors are twice the sense capacitors, so that each phase 1 leaves a third
* of the common-mode error, and the switch charge lands on the larger capacitance.
XCCP OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF, twice ota2, against the switch charge at VBAT 5 V
XCCN OUTN CMC sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSP SP1 SP2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
XCSN SN1 SN2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* Keep CMC apart from the sink gates by a small resistor. It filters the
* switch kickback, and the loop bench breaks the common-mode loop here.
XRCM CMC CMG VSS sky130_fd_pr__res_high_po w=1 l=1

* refresh the sampling capacitors in phase 2
XS1 SP1 P2H VCMO VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2 SP2 P2H NBO VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3 SN1 P2H VCMO VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4 SN2 P2H NBO VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* share with the sense capacitors in phase 1
XS5 SP1 P1H OUTP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS6 SP2 P1H CMC VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS7 SN1 P1H OUTN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS8 SN2 P1H CMC VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cancel the charge that XS6 and XS8 leave on CMC at the end of phase 1, so that the output
* common mode holds from phase 1 into phase 2 (width from the startup deck at tt)
XD1 CMC P2H CMC VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38

* hold the working voltages until READY
XH1 OUTP RDYHB VCMO VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH2 OUTN RDYHB VCMO VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH3 CMC RDYHB NBO VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ota1
