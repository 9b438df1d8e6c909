kouplassist-ldo dz_hold: dead-zone comparators on a fixed vout, toggles, supply current and kickback

* vout is held at vout_level through the real ladder from the operating point, so the ladder and the
* soft start output are settled and have their real source impedances. The rows run it 7 mV above
* the upper edge, 7 mV inside each edge, at the centre and 7 mV below the lower edge, which is about
* 3.5 mV at the comparator inputs. The comparators run from their own supply and are enabled from
* the operating point too, because their bias start pushes charge into vref_ss that the soft start
* takes about a microsecond to clear (in operation vref_ss is still held at vss then). They are
* disabled at 1.3 us. The step is as coarse as in the whole-circuit benches.
.param vout_level=1.2

* supplies, reference, clock
vsup vin 0 {vdd}
vcmp vcc 0 {vdd}
vrefs refs 0 0.6
rref refs vref 1k
vclk clks 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clks clk 50
vssen ssen 0 {vdd}
ven ens 0 pwl(0 {vdd} 1.3u {vdd} 1.3001u 0)
ren ens en 50
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vforce vout 0 {vout_level}

xss vin vref ssen vin vref_ss 0 soft_start
xladder vin 0 vout trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo tap_ast ladder
xhi vcc clk en tap_hi vref_ss above 0 dz_comp
xlo vcc clk en vref_ss tap_lo below 0 dz_comp
cabove above 0 30f
cbelow below 0 30f

* unloaded ladder, the reference for the kickback figures
xladder_ref vin 0 vout trim4 trim3 trim2 trim1 trim0 ref_hi ref_lo ref_ast ladder

.control
set num_threads=1
save v(vcc) v(vout) v(above) v(below) v(tap_hi) v(tap_lo) v(tap_ast) v(vref_ss) v(ref_hi) v(ref_lo) vcmp#branch
tran 0.5n 1.7u
meas tran vsup find v(vcc) at=50n
meas tran vout_at find v(vout) at=50n
let vhalf = vsup/2

* output crossings from 0.2 to 1.2 us
let n = length(time)
let t = time[1,n-1]
let high_a = v(above) gt vhalf
let high_b = v(below) gt vhalf
let window = (t ge 0.2u) and (t le 1.2u)
let m = n - 1
let toggles_above = mean(abs(high_a[1,n-1] - high_a[0,n-2])*window)*m
let toggles_below = mean(abs(high_b[1,n-1] - high_b[0,n-2])*window)*m
let toggles = max(toggles_above, toggles_below)

* outputs on the right side at the end of the window
meas tran above_end find v(above) at=1.2u
meas tran below_end find v(below) at=1.2u
let wrong_levels = ((above_end gt vhalf) ne (vout_at gt 1.21)) + ((below_end gt vhalf) ne (vout_at lt 1.19))

* comparator inputs just before a falling clock edge, and the kickback in them
let diff_hi = v(tap_hi) - v(vref_ss)
let diff_lo = v(vref_ss) - v(tap_lo)
let kick_hi = diff_hi - (v(ref_hi) - 0.6)
let kick_lo = diff_lo - (0.6 - v(ref_lo))
meas tran input_hi find diff_hi at=1099.95n
meas tran input_lo find diff_lo at=1099.95n
meas tran kick_hi_at find kick_hi at=1099.95n
meas tran kick_lo_at find kick_lo at=1099.95n
let input_mv = 1000*min(abs(input_hi), abs(input_lo))
let kick_mv = 1000*max(abs(kick_hi_at), abs(kick_lo_at))
meas tran tap_hi_pp pp v(tap_hi) from=0.2u to=1.2u
meas tran tap_lo_pp pp v(tap_lo) from=0.2u to=1.2u
meas tran vref_ss_pp pp v(vref_ss) from=0.2u to=1.2u
meas tran tap_ast_pp pp v(tap_ast) from=0.2u to=1.2u
let tap_pp_mv = 1000*max(tap_hi_pp, tap_lo_pp)
let vref_ss_pp_mv = 1000*vref_ss_pp
let tap_ast_pp_mv = 1000*tap_ast_pp

* supply current of both comparators, enabled and disabled
meas tran i_on avg vcmp#branch from=0.2u to=1.2u
meas tran i_off avg vcmp#branch from=1.4u to=1.7u
let iq_on_ua = -1e6*i_on
let iq_off_ua = -1e6*i_off

print toggles toggles_above toggles_below wrong_levels input_mv kick_mv tap_pp_mv vref_ss_pp_mv tap_ast_pp_mv iq_on_ua iq_off_ua
.endc
.end
