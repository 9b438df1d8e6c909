kouplassist-ldo dz_delay: dead-zone comparator decision time with 3 mV of input

* The input steps between +3 and -3 mV every 400 ns. The clock edge before each step gives the
* latch's decision on a settled input (clock to s1 or r1), and the first flip after the step gives the
* set-reset latch and output buffer delay (s1 or r1 to out). decision_ns is the larger sum of the two
* polarities.

* supply, clock, enable
vsup vin 0 {vdd}
vclk clks 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clks clk 50
ven en 0 {vdd}

* inputs through 1 kohm, the step lands mid-reset
vn ns 0 0.6
rn ns inn 1k
vp ps 0 pwl(0 0.603 405n 0.603 405.1n 0.597 805n 0.597 805.1n 0.603)
rp ps inp 1k

xdut vin clk en inp inn out 0 dz_comp
cout out 0 30f

.control
set num_threads=1
save v(vin) v(clk) v(out) v(xdut.s1) v(xdut.r1)
tran 0.02n 1.2u
meas tran vsup find v(vin) at=100n
let vhalf = vsup/2

* latch decisions on a settled input
meas tran t_clk1 when v(clk)=vhalf fall=1 td=379n
meas tran t_set when v(xdut.s1)=vhalf rise=1 td=379n
meas tran t_clk0 when v(clk)=vhalf fall=1 td=779n
meas tran t_reset when v(xdut.r1)=vhalf rise=1 td=779n

* output latch and buffer on the flips
meas tran t_reset_flip when v(xdut.r1)=vhalf rise=1 td=405n
meas tran t_out_fall when v(out)=vhalf fall=1 td=405n
meas tran t_set_flip when v(xdut.s1)=vhalf rise=1 td=805n
meas tran t_out_rise when v(out)=vhalf rise=1 td=805n

let rise_ns = (t_set - t_clk1 + t_out_rise - t_set_flip)*1e9
let fall_ns = (t_reset - t_clk0 + t_out_fall - t_reset_flip)*1e9
let decision_ns = max(rise_ns, fall_ns)
print rise_ns fall_ns decision_ns
.endc
.end
