* first-integrator folded-cascode OTA
.subckt ota1 INP INN OUTP OUTN VCMO IB P1H P2H RDYH RDYHB VDD VSS

* bias branches
XMB1 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA from the bias block's sink
XMB2 NBO IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA
* The sink replica sits under a cascode replica, so its drain matches the
* folding nodes and NBO matches the gate voltage that the sinks need.
XMB3 NBR NBO VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ sink replica at the sinks' current density
XMB3C NBO NC NBR VSS sky130_fd_pr__nfet_01v8 w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ cascode replica
XMB4 NC IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB5 NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sets the folding nodes near 0.25 V
XMB6 PC NBO VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=2 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMB7 PC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the top sources about 0.35 V from VDD

* input pair and tail
XMT TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=180 l=2 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ 90 uA, 9x the diode
XMIP FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ 45 uA at low overdrive for the tail headroom at ss_cold
XMIN FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 ad=29.0 as=29.0 pd=200.58 ps=200.58

* folding sinks under common-mode control
XMSP FP CMG VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 80 uA, width trimmed so the outputs sit on VCMO at tt
XMSN FN CMG VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58

* cascodes
XMNCP OUTP NC FP VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNCN OUTN NC FN VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPCP OUTP PC TP VDD sky130_fd_pr__pfet_01v8_lvt w=66 l=1 ad=19.14 as=19.14 pd=132.58 ps=132.58
XMPCN OUTN PC TN VDD sky130_fd_pr__pfet_01v8_lvt w=66 l=1 ad=19.14 as=19.14 pd=132.58 ps=132.58

* top sources
XMTP TP IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=70 l=2 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ 35 uA
XMTN TN IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=70 l=2 ad=20.3 as=20.3 pd=140.58 ps=140.58

* switched-capacitor common-mode feedback
XCCP OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF
XCCN OUTN CMC sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP SP1 SP2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF
XCSN SN1 SN2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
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

* hold the working voltages until READY
XH1 OUTP RDYHB VCMO VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH2 OUTN RDYHB VCMO VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH3 CMC RDYHB NBO VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ota1
