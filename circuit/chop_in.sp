* Input chopper of the first integrator
.subckt chop_in A1 A2 B1 B2 CK CKB VDD VSS

* straight pair, 0.34 kohm at 0.5 V with VDD 1.62 V, ss, -40 C
XS1 A1 CK B1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2 A2 CK B2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* crossed pair, same size
XX1 A1 CKB B2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XX2 A2 CKB B1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends chop_in
