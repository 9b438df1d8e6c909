assist divider: vout falls fast to 10 mV above the assist threshold and stays there

* vout is an ideal source through the real ladder and capacitors. It holds 1.2 V until 2.2 us,
* 2 us after en as in the load-step run, then falls at 20 mV/ns to 1.160 V and holds there to the
* end of the run. The capacitive divider at tap_ast must carry the fall at the ladder's dc ratio,
* so the APS must not fire. below_ns is the time the APS gate spends below half of vin from the
* start of the fall, and fires counts its falls through that level.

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

* vout
vvout vout 0 pwl(0 1.2 2.2u 1.2 2.202u 1.16)

xcore vin vina 0 vout vref_ss ib_ast vgl_aps en test arm trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo flag assist_core
cflag flag 0 30f

.include $ROOT/ip/assist_core.spice

.control
set num_threads=1
save v(vout) v(xcore.aps_g) v(vina) v(xcore.tap_ast)
tran 0.05n 2.7u
meas tran vsupply find v(vina) at=2.19u
meas tran hold avg v(vout) from=2.202u to=2.7u
meas tran tap_before find v(xcore.tap_ast) at=2.19u
meas tran tap_dip min v(xcore.tap_ast) from=2.2u to=2.7u
meas tran tap_end find v(xcore.tap_ast) at=2.7u
let n = length(time)
let step = time[1,n-1] - time[0,n-2]
let low = v(xcore.aps_g) lt vsupply/2
let t = time[0,n-2]
let window = t ge 2.2u
let below_ns = mean(step*low[0,n-2]*window)*(n-1)*1e9
let fires = mean((low[1,n-1] gt low[0,n-2])*window)*(n-1)
print below_ns fires
.endc
.end
