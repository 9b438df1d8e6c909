assist hold: vout held 20 mV and then 40 mV below the assist threshold

* vout is an ideal source through the real ladder and capacitors. It holds 1.2 V until 2.2 us,
* 2 us after en as in the load-step run, falls at 20 mV/ns to 1.130 V and holds there for 300 ns,
* then rises back to 1.2 V at 45 mV/ns. From 2.8 us it does the same to 1.110 V. The APS must
* turn on once in each hold and stay on. rises_20mv and rises_40mv count the APS gate rising back
* through half of vin during each hold, and on_20mv_ns and on_40mv_ns are the time it spent below.
* A hold in which the APS never turns on fails its measurement and voids the run.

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

* vout, 20 mV/ns down and 45 mV/ns up
vvout vout 0 pwl(0 1.2 2.2u 1.2 2.2035u 1.13 2.5035u 1.13 2.50506u 1.2
+ 2.8u 1.2 2.8045u 1.11 3.1045u 1.11 3.1065u 1.2)

xcore vin vina 0 vout vref_ss ib_ast vgl_aps en test arm trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo flag assist_core
cflag flag 0 30f

.include $ROOT/ip/assist_core.spice

.control
set num_threads=1
save v(vout) v(xcore.aps_g) v(vina)
tran 0.05n 3.12u
meas tran vsupply find v(vina) at=2.19u
meas tran hold_20mv avg v(vout) from=2.2035u to=2.5035u
meas tran hold_40mv avg v(vout) from=2.8045u to=3.1045u
meas tran fire_20mv when v(xcore.aps_g)='vsupply/2' fall=1 from=2.2u to=2.5035u
meas tran fire_40mv when v(xcore.aps_g)='vsupply/2' fall=1 from=2.8u to=3.1045u

* rises of the aps gate and time below half of vin, in each hold
let n = length(time)
let up = v(xcore.aps_g) gt vsupply/2
let rising = up[1,n-1] gt up[0,n-2]
let step = time[1,n-1] - time[0,n-2]
let low = 1 - up[0,n-2]
let hold1 = (time[1,n-1] gt fire_20mv) * (time[1,n-1] le 2.5035u)
let hold2 = (time[1,n-1] gt fire_40mv) * (time[1,n-1] le 3.1045u)
let rises_20mv = mean(rising*hold1)*(n-1)
let rises_40mv = mean(rising*hold2)*(n-1)
let on_20mv_ns = mean(step*low*hold1)*(n-1)*1e9
let on_40mv_ns = mean(step*low*hold2)*(n-1)*1e9
print rises_20mv on_20mv_ns rises_40mv on_40mv_ns
.endc
.end
