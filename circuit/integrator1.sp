* first integrator capacitors and switches
.subckt integrator1 SUMP SUMN OUT1P OUT1N VREFP VREFN DPH DNH P1E P2E VCMI RDYHB VDD VBAT VSS

* feedback capacitors, 10 pF a side, top plate on the summing node
XCFP1 SUMP OUT1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP2 SUMP OUT1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP3 SUMP OUT1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP4 SUMP OUT1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP5 SUMP OUT1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP6 SUMP OUT1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP7 SUMP OUT1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP8 SUMP OUT1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP9 SUMP OUT1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP10 SUMP OUT1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP11 SUMP OUT1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP12 SUMP OUT1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP13 SUMP OUT1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP14 SUMP OUT1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP15 SUMP OUT1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP16 SUMP OUT1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP17 SUMP OUT1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP18 SUMP OUT1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP19 SUMP OUT1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFP20 SUMP OUT1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

XCFN1 SUMN OUT1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN2 SUMN OUT1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN3 SUMN OUT1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN4 SUMN OUT1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN5 SUMN OUT1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN6 SUMN OUT1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN7 SUMN OUT1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN8 SUMN OUT1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN9 SUMN OUT1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN10 SUMN OUT1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN11 SUMN OUT1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN12 SUMN OUT1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN13 SUMN OUT1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN14 SUMN OUT1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN15 SUMN OUT1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN16 SUMN OUT1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN17 SUMN OUT1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN18 SUMN OUT1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN19 SUMN OUT1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCFN20 SUMN OUT1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* DAC capacitors, 1.5 pF a side, bottom plate on the reference side
XCDP1 RDP LDP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCDP2 RDP LDP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCDP3 RDP LDP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCDN1 RDN LDN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCDN2 RDN LDN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCDN3 RDN LDN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* estimated plate fringe of CF1 and DAC1
* The drawn front end extracts about 23 fF between the plates of each 15.66 um unit
* beyond the model. CF1 and DAC1 use the same unit, so they carry the same share until
* they are drawn, which keeps Cs/CF1 and Cs/DAC1 at their extracted ratios.
CWFP SUMP OUT1P 460f
CWFN SUMN OUT1N 460f
CWDP RDP LDP 69f
CWDN RDN LDN 69f

* right plates, Ron 0.57 kohm at ss_cold and VCMI 0.55 V
* both sides equal, so the channel charge lands as common mode
XSRP1 RDP P1E VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRP2 RDP P2E SUMP VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRN1 RDN P1E VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRN2 RDN P2E SUMN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* left plates, VBAT-level gates, W = 8 keeps Ron under 1 kohm at VREFP 1.15 V, ss and 85 C
XSLP1 LDP DPH VREFP VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLP2 LDP DNH VREFN VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLN1 LDN DPH VREFN VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSLN2 LDN DNH VREFP VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* hold the summing nodes at VCMI until READY, so the first phase 2 starts from the working point
XHP SUMP RDYHB VCMI VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHN SUMN RDYHB VCMI VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends integrator1
