kouplassist-ldo dz_offset: vout trip points of the dead-zone edges

* Each edge has its own copy of the real ladder and its own vout, which falls from 60 mV above
* the edge to 60 mV below it at 1 mV a clock (0.5 mV at the comparator's inputs), so both edges
* are measured in one 2.4 us ramp, and the range is many times the edge sigma (3.1 and 4.2 mV at tt).
* An edge whose output changes more than once counts in crossings, and an edge that is never met
* leaves its measure empty and voids the run. The soft start is enabled from the operating point,
* so vref_ss is settled when the ramps start. An earlier single ramp through both edges at
* 0.09 mV a clock took 12 us, six CPU-minutes a run.
* On this ramp the taps lag vout by about 4 mV, so an edge is taken as the tap voltage at the
* decision divided by that ladder's own dc ratio, from an operating point before the run. The inputs move
* by 0.5 mV a clock, and with the default reltol the latch decisions near an edge followed the
* solver's error (five transitions at tt); reltol is tightened tenfold.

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

* vout of each ladder forced, 60 mV above its edge down to 60 mV below it in 2.4 us
vforceh forceh 0 pwl(0 1.27 0.3u 1.27 2.7u 1.15)
rforceh forceh vouth 1
vforcel forcel 0 pwl(0 1.25 0.3u 1.25 2.7u 1.13)
rforcel forcel voutl 1

* Each edge's comparator has its own soft start, shared as in the macro with a comparator of the
* other kind that sits far from its edge. With one shared vref_ss the two comparators, which this
* bench brings to their edges at the same moment, kicked each other's reference and both outputs
* went back for six clocks.
xssh vin vref ssen vin vref_ssh 0 soft_start
xssl vin vref ssen vin vref_ssl 0 soft_start
xladderh vin 0 vouth trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo_unused tap_ast_h ladder
xladderl vin 0 voutl trim4 trim3 trim2 trim1 trim0 tap_hi_unused tap_lo tap_ast_l ladder
xhi vin clk en tap_hi vref_ssh above 0 dz_comp
xlo vin clk en vref_ssl tap_lo below 0 dz_comp
* each ladder's other tap drives its own comparator, as in the macro, so both ladders carry the
* same input load; the outputs of these two are not measured
xhid vin clk en tap_hi_unused vref_ssl above_unused 0 dz_comp
xlod vin clk en vref_ssh tap_lo_unused below_unused 0 dz_comp
cabu above_unused 0 30f
cbeu below_unused 0 30f
cabove above 0 30f
cbelow below 0 30f

.control
set num_threads=1
option reltol=1e-4
save v(vouth) v(voutl) v(above) v(below) v(vin) v(tap_hi) v(tap_lo)
op
let ratio = v(tap_hi)/v(vouth)
set ratio_high = "$&ratio"
let ratio = v(tap_lo)/v(voutl)
set ratio_low = "$&ratio"
tran 0.2n 2.75u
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
let ratio_high = $ratio_high
let ratio_low = $ratio_low
meas tran tap_high find v(tap_hi) at=t_high
meas tran tap_low find v(tap_lo) at=t_low
let v_high = tap_high/ratio_high
let v_low = tap_low/ratio_low
let high_mv = (v_high - 1.21)*1000
let low_mv = (v_low - 1.19)*1000
let edge_error_mv = max(abs(high_mv), abs(low_mv))
print ratio_high ratio_low high_mv low_mv edge_error_mv crossings
.endc
.end
