drum-gauge model parameters: comparator offset and hysteresis

* The comparator at VDD/2 behind 3 kohm, strobed every 250 ns, while its differential
* input ramps from -0.45 mV to +0.35 mV and back over 16 strobes. The thresholds of the
* rising and the falling ramp give the offset and the hysteresis. point.spice holds the
* corner and the cells.
.include point.spice

* Tighten the tolerances well below the ramp's step of 0.1 mV.
.option reltol=1e-5 vntol=1e-7

* supply ramped before the first strobe
VSRC vsrc 0 PWL(0 0 0.3u {vdd})
RSRC vsrc vdd 1

* strobe through 50 ohm, 2 ns edges
VSTB stb 0 PULSE(0 {vdd} 0.5u 2n 2n 123n 250n)
RSTB stb strobe 50

* differential input ramp
VIN vin 0 PWL(0 -0.45m 0.5u -0.45m 2.5u 0.35m 4.5u -0.45m)
VCM cm 0 {vdd/2}
ESP inps cm vin 0 0.5
ESN inns cm vin 0 -0.5
RSP inps inp 3k
RSN inns inn 3k

* comparator and its loads
XDUT inp inn strobe d db bs vdd 0 comparator
Xwint2 0 0 inn inp 0 wires_integrator2
Xwcomparator d db bs 0 wires_comparator
CBS bs 0 50f

* temperature probe
RTEMP vdd 0 1meg

.save v(bs) v(vin) v(strobe)
.tran 0.1n 4.5u 0 5n

.control
set num_threads=1
run
wrdata comparator.txt v(bs) v(vin)
let temp_c = @rtemp[temp]
echo "temp_c = $&temp_c"
echo "comparator run done"
.endc
.end
