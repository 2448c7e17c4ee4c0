* Output chopper of the first integrator
.subckt chop_out A1 A2 B1 B2 CK CKB VDD VSS

* straight pair, 0.4 kohm at 1.15 V with VBAT 3.0 V, ss, -40 C
XS1 A1 CK B1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS2 A2 CK B2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* crossed pair, same size
XX1 A1 CKB B2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XX2 A2 CKB B1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends chop_out
