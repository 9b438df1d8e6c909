kouplassist-ldo dz_offset: vout trip points of the dead-zone edges
* supply, reference, clock
vsup sup 0 {vdd}
rsup sup vin 0.2
vrefs refs 0 0.6
rref refs vref 1k
vclk clks 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clks clk 50
ven ens 0 pwl(0 0 200n 0 200.1n {vdd})
ren ens en 50
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* vout forced: up through the upper edge, then down through the lower edge, 20 mV/us
vforce force 0 pwl(0 1.2 3u 1.2 4.1u 1.222 6.3u 1.178)
rforce force vout 1

xss vin vref en vref_ss 0 soft_start
xladder vin 0 vout trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo tap_ast ladder
xhi vin clk tap_hi vref_ss above 0 dz_comp
xlo vin clk vref_ss tap_lo below 0 dz_comp
cabove above 0 30f
cbelow below 0 30f

.control
set num_threads=1
save v(vout) v(above) v(below) v(vin)
tran 1n 6.3u
meas tran vsup find v(vin) at=1u
let vhalf = vsup/2
meas tran t_high when v(above)=vhalf rise=1 td=3u
meas tran t_low when v(below)=vhalf rise=1 td=4.1u
meas tran v_high find v(vout) at=t_high
meas tran v_low find v(vout) at=t_low
let high_mv = (v_high - 1.21)*1000
let low_mv = (v_low - 1.19)*1000
print high_mv low_mv
.endc
.end
