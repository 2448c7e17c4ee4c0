* second-integrator folded-cascode OTA
.subckt ota2 INP INN OUTP OUTN VCMO IB P1H P2H RDYH RDYHB VDD VSS

* bias branches
* Every PMOS source is made of 2 um units and every sink and cascode of the units of its
* replica, because the kit's models change the current per width with the width. mult carries
* the parallel units' combined mismatch.
XMB1 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA from the bias block's sink
XMB2 NRP IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA, the tail half and a top source over 9
XRLS NRP NBO VSS sky130_fd_pr__res_high_po w=0.35 l=176 $ about 0.4 V, the mean source-drain voltage of the tail half and a top source
* The sink replica sits under a cascode replica, both at the main devices' current density, so
* that its drain matches the folding nodes and NBO is the gate voltage that the sinks need.
XMB3 NBR NBO VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one sink unit
XMB3C NBO NC NBR VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one cascode unit at 2 uA
XMB4 NC IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB5 NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sets the folding nodes near 0.25 V
XMB6 PC NBO VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB7 PC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps the top sources about 0.35 V from VDD

* input pair and tail
XMT TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA
XMIP FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 10 uA at low overdrive
XMIN FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* folding sinks under common-mode control, 18 uA in 9 units
XMSP FP CMG VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 m=9 mult=9 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSN FN CMG VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 m=9 mult=9 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cascodes, 8 uA in 4 units
XMNCP OUTP NC FP VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNCN OUTN NC FN VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCP OUTP PC TP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPCN OUTN PC TN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* top sources, 8 uA
XMTP TP IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTN TN IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switched-capacitor common-mode feedback
XCCP OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF
XCCN OUTN CMC sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP SP1 SP2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF
XCSN SN1 SN2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* common-mode load, so that the common-mode loop crosses over below the folding poles in
* phase 1, where the outputs carry little else
XCLP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF
XCLN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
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
XD1 CMC P2H CMC VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* hold the working voltages until READY
XH1 OUTP RDYHB VCMO VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH2 OUTN RDYHB VCMO VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH3 CMC RDYHB NBO VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ota2
