* drum-gauge input front end
.subckt front_end VSHP VSHN HA HB CHD CH CHB P1E P2E TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ VCMI INP1 INN1 SUMP SUMN O1P O1N OUT1P OUT1N VBAT VDD VSS

* HV chopper and chop_out gates
Xls_ha HA HAH HAHB VDD VBAT VSS level_shifter
Xls_hb HB HBH HBHB VDD VBAT VSS level_shifter
Xls_chd CHD CHDH CHDHB VDD VBAT VSS level_shifter

* flying-capacitor sampler
Xsampler VSHP VSHN HAH HAHB HBH HBHB P1E P2E TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VCMI INP1 INN1
+ VBAT VDD VSS sampler

* first-integrator choppers, ota1's outputs crossed into chop_out
Xchop_in INP1 INN1 SUMP SUMN CH CHB VDD VSS chop_in
Xchop_out O1N O1P OUT1P OUT1N CHDH CHDHB VDD VSS chop_out
.ends front_end
