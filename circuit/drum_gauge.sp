* drum-gauge top level
.subckt drum_gauge VSHP VSHN VBAT VDD VSS CLK VREFP VREFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 BS

* references and phases
Xbias VDD VSS IB1 IB2 VCMI VCMO READY bias
Xclock CLK READY D DB P1 P1B P1E P1EB P2 P2B P2E P2EB CH CHB CHD CHDB HA HB STROBE DACP DACN VDD VSS clock_gen
Xwclock P1 P2 P1E P2E CH CHB CHD HA HB STROBE DACP DACN VSS wires_clock_gen

* VBAT-level phases outside the front end
Xls_p1 P1 P1H P1HB VDD VBAT VSS level_shifter
Xls_p2 P2 P2H P2HB VDD VBAT VSS level_shifter
Xls_dp DACP DPH DPHB VDD VBAT VSS level_shifter
Xls_dn DACN DNH DNHB VDD VBAT VSS level_shifter
Xls_rdy READY RDYH RDYHB VDD VBAT VSS level_shifter
Xwls P1H P2H DPH DNH RDYH RDYHB VSS wires_level_shifter

* sampler, its shifters and both first-integrator choppers, drawn as one cell
Xfront VSHP VSHN HA HB CHD CH CHB P1E P2E TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VCMI INP1 INN1
+ SUMP SUMN O1P O1N OUT1P OUT1N VBAT VDD VSS front_end
Xwfront INP1 INN1 VCMI VSS wires_front_end

* first integrator, chopped
Xota1 INP1 INN1 O1P O1N VCMO IB1 P1H P2H RDYH RDYHB VDD VSS ota1
Xintegrator1 SUMP SUMN OUT1P OUT1N VREFP VREFN DPH DNH P1E P2E VCMI RDYHB VDD VBAT VSS integrator1
Xwint1 SUMP SUMN O1P O1N OUT1P OUT1N VSS wires_integrator1

* second integrator
Xintegrator2 OUT1P OUT1N INP2 INN2 OUT2P OUT2N VREFP VREFN DPH DNH P1H P2H P1E P2E VCMI RDYHB VDD VBAT VSS integrator2
Xota2 INP2 INN2 OUT2N OUT2P VCMO IB2 P1H P2H RDYH RDYHB VDD VSS ota2
Xwint2 INP2 INN2 OUT2P OUT2N VSS wires_integrator2

* quantiser: D high when the second integrator has gone negative
Xcomparator OUT2N OUT2P STROBE D DB BS VDD VSS comparator
Xwcomparator D DB BS VSS wires_comparator

.ends drum_gauge
