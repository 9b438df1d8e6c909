kouplassist-ldo dz_offset: vout trip points of the dead-zone edges

* vout falls through the real ladder from 16 mV above the upper edge to 16 mV below the lower edge
* at 0.09 mV a clock, so each edge is met once. An edge whose output changes more than once
* counts in crossings, and an edge that is never met leaves its measure empty and voids the run.
* The soft start is enabled from the operating point, so vref_ss is settled when the ramp starts.
* The inputs move by 45 uV a clock, below what the default relative tolerance resolves on the latch
* nodes, so near an edge the decisions followed the solver's error (two crossings at ff) until reltol
* was tightened tenfold.

* supply, reference, clock
vsup sup 0 {vdd}
rsup sup vin 0.2
vrefs refs 0 0.6
rref refs vref 1k
vclk clks 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clks clk 50
vssen ssen 0 {vdd}
ven ens 0 pwl(0 0 100n 0 100.1n {vdd})
ren ens en 50
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* vout forced, 1.226 V down to 1.174 V in 11.5 us
vforce force 0 pwl(0 1.226 0.3u 1.226 11.8u 1.174 12u 1.174)
rforce force vout 1

xss vin vref ssen vin vref_ss 0 soft_start
xladder vin 0 vout trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo tap_ast ladder
xhi vin clk en tap_hi vref_ss above 0 dz_comp
xlo vin clk en vref_ss tap_lo below 0 dz_comp
cabove above 0 30f
cbelow below 0 30f

.control
set num_threads=1
option reltol=1e-4
save v(vout) v(above) v(below) v(vin)
tran 0.2n 12u
meas tran vsup find v(vin) at=200n
let vhalf = vsup/2

* transitions of each output during the ramp
let n = length(time)
let t = time[1,n-1]
let high_a = v(above) gt vhalf
let high_b = v(below) gt vhalf
let ramp = (t ge 0.3u)
let m = n - 1
let crossings_above = mean(abs(high_a[1,n-1] - high_a[0,n-2])*ramp)*m
let crossings_below = mean(abs(high_b[1,n-1] - high_b[0,n-2])*ramp)*m
let crossings = max(crossings_above, crossings_below)

* trip points
meas tran t_high when v(above)=vhalf fall=1 td=0.3u
meas tran t_low when v(below)=vhalf rise=1 td=0.3u
meas tran v_high find v(vout) at=t_high
meas tran v_low find v(vout) at=t_low
let high_mv = (v_high - 1.21)*1000
let low_mv = (v_low - 1.19)*1000
let edge_error_mv = max(abs(high_mv), abs(low_mv))
print high_mv low_mv edge_error_mv crossings
.endc
.end
