* second integrator capacitors and switches
.subckt integrator2 OUT1P OUT1N INP2 INN2 OUT2P OUT2N VREFP VREFN DPH DNH P1H P2H P1E P2E VCMI RDYHB VDD VBAT VSS

* sampling capacitors, 1.5 pF a side, bottom plate toward OUT1
XCSP1 RSP LSP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSP2 RSP LSP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSP3 RSP LSP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSN1 RSN LSN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSN2 RSN LSN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSN3 RSN LSN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* feedback capacitors, 3 pF a side
XCFP1 INP2 OUT2P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP2 INP2 OUT2P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP3 INP2 OUT2P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP4 INP2 OUT2P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP5 INP2 OUT2P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP6 INP2 OUT2P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN1 INN2 OUT2N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN2 INN2 OUT2N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN3 INN2 OUT2N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN4 INN2 OUT2N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN5 INN2 OUT2N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN6 INN2 OUT2N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* DAC capacitors, 0.5 pF a side
XCDP1 RDP LDP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCDN1 RDN LDN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* input and shorting switches, VBAT-level gates for OUT1 between 0.6 and 1.2 V
* W = 8 keeps Ron under 1 kohm at ss and 85 C with VBAT 3.0 V, the same device as the DAC switches
XSIP LSP P1H OUT1P VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSIN LSN P1H OUT1N VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSSH LSP P2H LSN VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* right plates, same thin switch as the first integrator, equal on both sides
XSRP1 RSP P1E VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRP2 RSP P2E INP2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRN1 RSN P1E VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRN2 RSN P2E INN2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSDP1 RDP P1E VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSDP2 RDP P2E INP2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSDN1 RDN P1E VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSDN2 RDN P2E INN2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DAC left plates, switched as in the first integrator
XSLP1 LDP DPH VREFP VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLP2 LDP DNH VREFN VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLN1 LDN DPH VREFN VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLN2 LDN DNH VREFP VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* hold the OTA inputs at VCMI until READY
XHP INP2 RDYHB VCMI VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHN INN2 RDYHB VCMI VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends integrator2
