assist failsafe: the comparator's tail gate forced to vina and then to vss

* vtg is pulled through 10 kohm to an ideal source from 2.0 us, after the wake-up and arming of
* the load-step run. Until 2.5 us the source follows vina, which starves the dynamic tail, and then
* it sits at vss, which gives the largest tail. vout is an ideal source through the real ladder and
* capacitors. It visits 1.2, 1.19, 1.10 and 1.30 V while the tail is starved, and 1.2, 1.10 and
* 1.30 V while it is at its largest, about 100 ns each. In both halves the APS must be off with vout
* above the threshold, counted from 5 ns after vout rises back through 1.150 V (starved_on_above_ns,
* wide_on_above_ns). With the largest tail it must turn on at 1.10 V (wide_fires). starved_fires
* reports whether the starved comparator turns the APS on at 1.10 V.

* supplies
vsup vsup 0 {vdd}
rsup vsup vsup1 0.2
lsup vsup1 vin 1n
vsupa vsupa 0 {vdd}
rsupa vsupa vsupa1 0.2
lsupa vsupa1 vina 1n

* reference, bias and soft start
vrefs vrefs 0 0.6
rref vrefs vref 1k
xbias vin vref en vgl vgl_aps ib_ast 0 drive_bias
xss vin vref en vgl vref_ss 0 soft_start

* controls, code 16, armed 1 us after en like the controller
ven en 0 pwl(0 0 200n 0 200.1n {vdd})
varm arm 0 pwl(0 0 1.2u 0 1.2001u {vdd})
vtest test 0 0
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* vtg forcing
* The 10 kohm is a conductance that is switched in over 1 ns, so the wake-up and arming see the
* comparator's own bias.
vconnect connect 0 pwl(0 0 2u 0 2.001u 1)
vselect select 0 pwl(0 1 2.5u 1 2.501u 0)
bforce force 0 v = v(vina)*v(select)
bpull xcore.xcomp.vtg 0 i = v(connect)*(v(xcore.xcomp.vtg) - v(force))/10k

* vout, 20 mV/ns down and 45 mV/ns up
vvout vout 0 pwl(0 1.2 2.1u 1.2 2.1005u 1.19 2.2u 1.19 2.2045u 1.1 2.3045u 1.1 2.30894u 1.3
+ 2.40894u 1.3 2.41394u 1.2 2.6u 1.2 2.605u 1.1 2.705u 1.1 2.70944u 1.3)

xcore vin vina 0 vout vref_ss ib_ast vgl_aps en test arm trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo flag assist_core
cflag flag 0 30f

.include $ROOT/ip/assist_core.spice

.control
set num_threads=1
save v(vout) v(xcore.aps_g) v(vina) v(xcore.xcomp.vtg)
tran 0.05n 2.8u
meas tran vsupply find v(vina) at=1.99u
meas tran vtg_starved avg v(xcore.xcomp.vtg) from=2.05u to=2.5u
meas tran vtg_wide avg v(xcore.xcomp.vtg) from=2.55u to=2.8u
meas tran starved_gate_low min v(xcore.aps_g) from=2.2045u to=2.3045u
meas tran starved_rise when v(vout)=1.15 rise=1 from=2.3u to=2.31u
meas tran wide_gate_low min v(xcore.aps_g) from=2.605u to=2.705u
meas tran wide_rise when v(vout)=1.15 rise=1 from=2.7u to=2.71u

* time below half of vin with vout above the threshold
let n = length(time)
let step = time[1,n-1] - time[0,n-2]
let low = v(xcore.aps_g)[0,n-2] lt vsupply/2
let t = time[0,n-2]
let starved = (t ge 2u and t lt 2.2u) or (t ge (starved_rise + 5n) and t lt 2.5u)
let wide = (t ge 2.55u and t lt 2.6u) or (t ge (wide_rise + 5n))
let starved_on_above_ns = mean(step*low*starved)*(n-1)*1e9
let wide_on_above_ns = mean(step*low*wide)*(n-1)*1e9
let starved_fires = starved_gate_low lt vsupply/2
let wide_fires = wide_gate_low lt vsupply/2
print starved_on_above_ns starved_fires wide_fires wide_on_above_ns
.endc
.end
