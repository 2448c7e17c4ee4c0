comparator gated NOR at the StrongARM's metastable point

* With STROBE held high and equal inputs, the operating point of the symmetric comparator is
* the StrongARM's metastable point (SP = SN). The gated NOR outputs must stay low there, so that
* a decision still unresolved when the strobe ends leaves the latch as it was.

* supplies and strobe
VDD vdd 0 {vdd}
VST strobe 0 {vdd}

* both inputs at VDD/2 through 3 kohm
VCM cm 0 {vdd/2}
RSP cm inp 3k
RSN cm inn 3k

XDUT inp inn strobe d db bs vdd 0 comparator
Xwcomparator d db bs 0 wires_comparator
CBS bs 0 50f

.include circuit/wires.sp

.control
set num_threads=1
op

* read the levels at the metastable point
let sp_metastable_v = v(xdut.sp)
let split_v = abs(v(xdut.sp) - v(xdut.sn))
let nor_metastable_v = v(xdut.spb)
if v(xdut.snb) > nor_metastable_v
  let nor_metastable_v = v(xdut.snb)
end
echo "sp_metastable_v = $&sp_metastable_v"
echo "split_v = $&split_v"
echo "nor_metastable_v = $&nor_metastable_v"
.endc
.end
