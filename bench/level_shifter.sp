Level shifter delay over every VDD and VBAT pair

* one instance for each supply pair
VDD1 vdd1 0 1.62
VBAT1 vbat1 0 3.0
VIN1 drive1 0 pulse(0 1.62 50n 2n 2n 198n 400n)
RIN1 drive1 in1 50
X1 in1 out1 outb1 vdd1 vbat1 0 level_shifter
CL1 out1 0 100f
CLB1 outb1 0 100f

VDD2 vdd2 0 1.62
VBAT2 vbat2 0 3.7
VIN2 drive2 0 pulse(0 1.62 50n 2n 2n 198n 400n)
RIN2 drive2 in2 50
X2 in2 out2 outb2 vdd2 vbat2 0 level_shifter
CL2 out2 0 100f
CLB2 outb2 0 100f

VDD3 vdd3 0 1.62
VBAT3 vbat3 0 5.0
VIN3 drive3 0 pulse(0 1.62 50n 2n 2n 198n 400n)
RIN3 drive3 in3 50
X3 in3 out3 outb3 vdd3 vbat3 0 level_shifter
CL3 out3 0 100f
CLB3 outb3 0 100f

VDD4 vdd4 0 1.8
VBAT4 vbat4 0 3.0
VIN4 drive4 0 pulse(0 1.8 50n 2n 2n 198n 400n)
RIN4 drive4 in4 50
X4 in4 out4 outb4 vdd4 vbat4 0 level_shifter
CL4 out4 0 100f
CLB4 outb4 0 100f

VDD5 vdd5 0 1.8
VBAT5 vbat5 0 3.7
VIN5 drive5 0 pulse(0 1.8 50n 2n 2n 198n 400n)
RIN5 drive5 in5 50
X5 in5 out5 outb5 vdd5 vbat5 0 level_shifter
CL5 out5 0 100f
CLB5 outb5 0 100f

VDD6 vdd6 0 1.8
VBAT6 vbat6 0 5.0
VIN6 drive6 0 pulse(0 1.8 50n 2n 2n 198n 400n)
RIN6 drive6 in6 50
X6 in6 out6 outb6 vdd6 vbat6 0 level_shifter
CL6 out6 0 100f
CLB6 outb6 0 100f

VDD7 vdd7 0 1.98
VBAT7 vbat7 0 3.0
VIN7 drive7 0 pulse(0 1.98 50n 2n 2n 198n 400n)
RIN7 drive7 in7 50
X7 in7 out7 outb7 vdd7 vbat7 0 level_shifter
CL7 out7 0 100f
CLB7 outb7 0 100f

VDD8 vdd8 0 1.98
VBAT8 vbat8 0 3.7
VIN8 drive8 0 pulse(0 1.98 50n 2n 2n 198n 400n)
RIN8 drive8 in8 50
X8 in8 out8 outb8 vdd8 vbat8 0 level_shifter
CL8 out8 0 100f
CLB8 outb8 0 100f

VDD9 vdd9 0 1.98
VBAT9 vbat9 0 5.0
VIN9 drive9 0 pulse(0 1.98 50n 2n 2n 198n 400n)
RIN9 drive9 in9 50
X9 in9 out9 outb9 vdd9 vbat9 0 level_shifter
CL9 out9 0 100f
CLB9 outb9 0 100f

.control
tran 0.05n 1000n

* measure both outputs on both edges
let worst = 0
meas tran d_out1_rise trig v(in1) val=0.81 rise=2 targ v(out1) val=1.5 rise=2
if d_out1_rise > worst
  let worst = d_out1_rise
end
meas tran d_outb1_rise trig v(in1) val=0.81 rise=2 targ v(outb1) val=1.5 fall=2
if d_outb1_rise > worst
  let worst = d_outb1_rise
end
meas tran d_out1_fall trig v(in1) val=0.81 fall=2 targ v(out1) val=1.5 fall=2
if d_out1_fall > worst
  let worst = d_out1_fall
end
meas tran d_outb1_fall trig v(in1) val=0.81 fall=2 targ v(outb1) val=1.5 rise=2
if d_outb1_fall > worst
  let worst = d_outb1_fall
end
meas tran d_out2_rise trig v(in2) val=0.81 rise=2 targ v(out2) val=1.85 rise=2
if d_out2_rise > worst
  let worst = d_out2_rise
end
meas tran d_outb2_rise trig v(in2) val=0.81 rise=2 targ v(outb2) val=1.85 fall=2
if d_outb2_rise > worst
  let worst = d_outb2_rise
end
meas tran d_out2_fall trig v(in2) val=0.81 fall=2 targ v(out2) val=1.85 fall=2
if d_out2_fall > worst
  let worst = d_out2_fall
end
meas tran d_outb2_fall trig v(in2) val=0.81 fall=2 targ v(outb2) val=1.85 rise=2
if d_outb2_fall > worst
  let worst = d_outb2_fall
end
meas tran d_out3_rise trig v(in3) val=0.81 rise=2 targ v(out3) val=2.5 rise=2
if d_out3_rise > worst
  let worst = d_out3_rise
end
meas tran d_outb3_rise trig v(in3) val=0.81 rise=2 targ v(outb3) val=2.5 fall=2
if d_outb3_rise > worst
  let worst = d_outb3_rise
end
meas tran d_out3_fall trig v(in3) val=0.81 fall=2 targ v(out3) val=2.5 fall=2
if d_out3_fall > worst
  let worst = d_out3_fall
end
meas tran d_outb3_fall trig v(in3) val=0.81 fall=2 targ v(outb3) val=2.5 rise=2
if d_outb3_fall > worst
  let worst = d_outb3_fall
end
meas tran d_out4_rise trig v(in4) val=0.9 rise=2 targ v(out4) val=1.5 rise=2
if d_out4_rise > worst
  let worst = d_out4_rise
end
meas tran d_outb4_rise trig v(in4) val=0.9 rise=2 targ v(outb4) val=1.5 fall=2
if d_outb4_rise > worst
  let worst = d_outb4_rise
end
meas tran d_out4_fall trig v(in4) val=0.9 fall=2 targ v(out4) val=1.5 fall=2
if d_out4_fall > worst
  let worst = d_out4_fall
end
meas tran d_outb4_fall trig v(in4) val=0.9 fall=2 targ v(outb4) val=1.5 rise=2
if d_outb4_fall > worst
  let worst = d_outb4_fall
end
meas tran d_out5_rise trig v(in5) val=0.9 rise=2 targ v(out5) val=1.85 rise=2
if d_out5_rise > worst
  let worst = d_out5_rise
end
meas tran d_outb5_rise trig v(in5) val=0.9 rise=2 targ v(outb5) val=1.85 fall=2
if d_outb5_rise > worst
  let worst = d_outb5_rise
end
meas tran d_out5_fall trig v(in5) val=0.9 fall=2 targ v(out5) val=1.85 fall=2
if d_out5_fall > worst
  let worst = d_out5_fall
end
meas tran d_outb5_fall trig v(in5) val=0.9 fall=2 targ v(outb5) val=1.85 rise=2
if d_outb5_fall > worst
  let worst = d_outb5_fall
end
meas tran d_out6_rise trig v(in6) val=0.9 rise=2 targ v(out6) val=2.5 rise=2
if d_out6_rise > worst
  let worst = d_out6_rise
end
meas tran d_outb6_rise trig v(in6) val=0.9 rise=2 targ v(outb6) val=2.5 fall=2
if d_outb6_rise > worst
  let worst = d_outb6_rise
end
meas tran d_out6_fall trig v(in6) val=0.9 fall=2 targ v(out6) val=2.5 fall=2
if d_out6_fall > worst
  let worst = d_out6_fall
end
meas tran d_outb6_fall trig v(in6) val=0.9 fall=2 targ v(outb6) val=2.5 rise=2
if d_outb6_fall > worst
  let worst = d_outb6_fall
end
meas tran d_out7_rise trig v(in7) val=0.99 rise=2 targ v(out7) val=1.5 rise=2
if d_out7_rise > worst
  let worst = d_out7_rise
end
meas tran d_outb7_rise trig v(in7) val=0.99 rise=2 targ v(outb7) val=1.5 fall=2
if d_outb7_rise > worst
  let worst = d_outb7_rise
end
meas tran d_out7_fall trig v(in7) val=0.99 fall=2 targ v(out7) val=1.5 fall=2
if d_out7_fall > worst
  let worst = d_out7_fall
end
meas tran d_outb7_fall trig v(in7) val=0.99 fall=2 targ v(outb7) val=1.5 rise=2
if d_outb7_fall > worst
  let worst = d_outb7_fall
end
meas tran d_out8_rise trig v(in8) val=0.99 rise=2 targ v(out8) val=1.85 rise=2
if d_out8_rise > worst
  let worst = d_out8_rise
end
meas tran d_outb8_rise trig v(in8) val=0.99 rise=2 targ v(outb8) val=1.85 fall=2
if d_outb8_rise > worst
  let worst = d_outb8_rise
end
meas tran d_out8_fall trig v(in8) val=0.99 fall=2 targ v(out8) val=1.85 fall=2
if d_out8_fall > worst
  let worst = d_out8_fall
end
meas tran d_outb8_fall trig v(in8) val=0.99 fall=2 targ v(outb8) val=1.85 rise=2
if d_outb8_fall > worst
  let worst = d_outb8_fall
end
meas tran d_out9_rise trig v(in9) val=0.99 rise=2 targ v(out9) val=2.5 rise=2
if d_out9_rise > worst
  let worst = d_out9_rise
end
meas tran d_outb9_rise trig v(in9) val=0.99 rise=2 targ v(outb9) val=2.5 fall=2
if d_outb9_rise > worst
  let worst = d_outb9_rise
end
meas tran d_out9_fall trig v(in9) val=0.99 fall=2 targ v(out9) val=2.5 fall=2
if d_out9_fall > worst
  let worst = d_out9_fall
end
meas tran d_outb9_fall trig v(in9) val=0.99 fall=2 targ v(outb9) val=2.5 rise=2
if d_outb9_fall > worst
  let worst = d_outb9_fall
end
let delay = worst * 1e9
echo "delay_ns = $&delay"
.endc
.end
