* drum-gauge estimated wire loads

* Estimates for the undrawn blocks, from the planned floorplan: about 0.2 fF/um of
* minimum-width metal2 to the substrate and neighbours, plus via and pin loads.

* clock_gen phase lines
.subckt wires_clock_gen P1 P2 P1E P2E CH CHB CHD HA HB STROBE DACP DACN VSS
C1 P1 VSS 40f
C2 P2 VSS 40f
C3 P1E VSS 80f
C4 P2E VSS 80f
C5 CH VSS 40f
C6 CHB VSS 40f
C7 CHD VSS 20f
C8 HA VSS 20f
C9 HB VSS 20f
C10 STROBE VSS 20f
C11 DACP VSS 20f
C12 DACN VSS 20f
.ends wires_clock_gen

* level_shifter outputs outside the front end
.subckt wires_level_shifter P1H P2H DPH DNH RDYH RDYHB VSS
C1 P1H VSS 60f
C2 P2H VSS 60f
C3 DPH VSS 40f
C4 DNH VSS 40f
C5 RDYH VSS 30f
C6 RDYHB VSS 30f
.ends wires_level_shifter

* routes from the drawn front end to the pins, ota1 and bias
* Its own wiring is in its extraction.
.subckt wires_front_end INP1 INN1 VCMI VSS
C1 INP1 VSS 30f
C2 INN1 VSS 30f
C3 VCMI VSS 100f
.ends wires_front_end

* first integrator
.subckt wires_integrator1 SUMP SUMN O1P O1N OUT1P OUT1N VSS
C1 SUMP VSS 50f
C2 SUMN VSS 50f
C3 O1P VSS 30f
C4 O1N VSS 30f
C5 OUT1P VSS 80f
C6 OUT1N VSS 80f
.ends wires_integrator1

* second integrator
.subckt wires_integrator2 INP2 INN2 OUT2P OUT2N VSS
C1 INP2 VSS 30f
C2 INN2 VSS 30f
C3 OUT2P VSS 40f
C4 OUT2N VSS 40f
.ends wires_integrator2

* comparator outputs
.subckt wires_comparator D DB BS VSS
C1 D VSS 30f
C2 DB VSS 20f
C3 BS VSS 30f
.ends wires_comparator
