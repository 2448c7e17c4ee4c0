* VBAT level shifter
.subckt level_shifter IN OUT OUTB VDD VBAT VSS

* input inverter
XMPI INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one 4 um pull-down
XMNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pull-downs
* 0.7 V overdrive at VDD 1.62 V, ss, -40 C still sinks several times the load current at VBAT 5.0 V
XMN1 X IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 Y INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled loads
* L = 2 um limits the pull-up to 80 uA at VBAT 5.0 V against 320 uA of pull-down at VDD 1.62 V (ss, -40 C).
* With VDD at 0 V neither pull-down is driven. X is pulled up four times harder than Y, and
* XMP2 has the same gate area as XMP1, so that a fast VBAT ramp couples X and Y up alike and the
* currents decide: the latch powers up with X high and OUT low at every corner.
XMP1 X Y VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2 Y X VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a quarter of XMP1's current, same gate area

* keepers: they hold the low node at VSS while VDD is off, so X and Y stay at the rails and the
* output drivers draw no current from VBAT (a floating low node sat at mid-rail and drew 50 to
* 500 uA a shifter). XMK2 is four times XMK1 for the same power-up state; both are off while their
* node is pulled down, so they slow only the rising edge of Y.
XMK1 X Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, same gate area as XMK2
XMK2 Y X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output drivers
* edges near 1 ns into 100 fF at VBAT 3.0 V
XMPO OUT X VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNO OUT X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB OUTB Y VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB OUTB Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends level_shifter
