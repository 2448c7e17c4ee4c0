drum-gauge HV gate coupling into the first integrator

* The drawn front end with ota1 and integrator1, the DACs idle. CH, CHB and CHD
* stay static, so chop_in and chop_out never swap, while HA and HB toggle at Fs/2
* in the gap after phase 1. The input is shorted, so the only charge that
* alternates with HA is what the HV gate lines couple into the summing nodes.
* One transient at input common mode 0 V and one at VBAT, each from .ic.
.param cmsel=0
.param cm={cmsel < 0.5 ? 0 : vbat}

* supplies
VDD vdd 0 {vdd}
VBAT vbat 0 {vbat}

* shorted shunt through 10 ohm, 100 nF across the pins
VCM cm 0 {cm}
RSHP cm vshp 10
RSHN cm vshn 10
CSHUNT vshp vshn 100n

* phases through 50 ohm with 2 ns edges, P1 trailing P1E by 1 ns as in clock_gen
VP1E p1e_source 0 PULSE(0 {vdd} 20n 2n 2n 478n 1u)
VP1 p1_source 0 PULSE(0 {vdd} 21n 2n 2n 478n 1u)
VP2E p2e_source 0 PULSE(0 {vdd} 540n 2n 2n 458n 1u)
VP2 p2_source 0 PULSE(0 {vdd} 541n 2n 2n 458n 1u)
RP1E p1e_source p1e 50
RP1 p1_source p1 50
RP2E p2e_source p2e 50
RP2 p2_source p2 50

* HV chopper in the gap after phase 1, break before make: HA rises in even cycles
VHA ha_source 0 PULSE(0 {vdd} 512n 2n 2n 991n 2u)
VHB hb_source 0 PULSE({vdd} 0 505n 2n 2n 1005n 2u)
RHA ha_source ha 50
RHB hb_source hb 50

* choppers held straight
VHIGH high 0 {vdd}
VLOW low 0 0
RCH high ch 50
RCHB low chb 50
RCHD high chd 50

* DACs idle, trim word 32, references
RDACP low dac_idle_p 50
RDACN low dac_idle_n 50
RTRIM0 trim0 0 1k
RTRIM1 trim1 0 1k
RTRIM2 trim2 0 1k
RTRIM3 trim3 0 1k
RTRIM4 trim4 0 1k
RTRIM5 trim5 vdd 1k
VREFP vrefp 0 1.15
VREFN vrefn 0 0.65

* blocks
Xbias vdd 0 ib1 ib2 vcmi vcmo ready bias
Xls_p1 p1 p1h p1hb vdd vbat 0 level_shifter
Xls_p2 p2 p2h p2hb vdd vbat 0 level_shifter
Xls_dp dac_idle_p dph dphb vdd vbat 0 level_shifter
Xls_dn dac_idle_n dnh dnhb vdd vbat 0 level_shifter
Xls_rdy ready rdyh rdyhb vdd vbat 0 level_shifter
Xfront vshp vshn ha hb chd ch chb p1e p2e trim0 trim1 trim2 trim3 trim4 trim5 vcmi inp1 inn1
+ sump sumn o1p o1n out1p out1n vbat vdd 0 front_end
Xota1 inp1 inn1 o1p o1n vcmo ib1 p1h p2h rdyh rdyhb vdd 0 ota1
Xintegrator1 sump sumn out1p out1n vrefp vrefn dph dnh p1e p2e vcmi rdyhb vdd vbat 0 integrator1
Xwls p1h p2h dph dnh rdyh rdyhb 0 wires_level_shifter
Xwfront inp1 inn1 vcmi 0 wires_front_end
Xwint1 sump sumn o1p o1n out1p out1n 0 wires_integrator1

* integrator2 sampling capacitors as the OUT1 load
CLOADP out1p 0 1.6p
CLOADN out1n 0 1.6p

.include circuit/bias.sp
.include circuit/level_shifter.sp
.include circuit/ota1.sp
.include circuit/integrator1.sp
.include circuit/wires.sp

.ic v(sump)=0.5 v(sumn)=0.5 v(inp1)=0.5 v(inn1)=0.5 v(out1p)=0.9 v(out1n)=0.9
.save v(out1p) v(out1n)

.control
set num_threads=1
foreach select 0 1
  alterparam cmsel = $select
  reset
  tran 10n 36.6u 0 50n
  let out1d = v(out1p) - v(out1n)
  let out1cm = (v(out1p) + v(out1n)) / 2
  wrdata hv_coupling_out1_$select out1d out1cm
  echo "hv_coupling run $select done"
  destroy all
end
.endc
.end
