assist delay on a 20 mV/ns vout ramp

* supplies
vsup vsup 0 {vdd}
rsup vsup vsup1 0.2
lsup vsup1 vin 1n
vsupa vsupa 0 {vdd}
rsupa vsupa vsupa1 0.2
lsupa vsupa1 vina 1n

* reference, bias and soft-started copy
vrefs vrefs 0 0.6
rref vrefs vref 1k
rrefss vrefs vref_ss 1k
xcss vref_ss 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbias vin vref en vgl vgl_aps ib_ast 0 drive_bias

* controls, code 16, armed 1 us after en like the controller
ven en 0 pwl(0 0 200n 0 200.1n {vdd})
varm arm 0 pwl(0 0 1.2u 0 1.2001u {vdd})
vtest test 0 0
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* vout ramp from 1.2 V at 20 mV/ns, 2.8 us after en as in the load-step run, and back
vramp vr 0 pwl(0 1.2 3u 1.2 3.0075u 1.05 3.03u 1.05 3.0375u 1.2)
rramp vr vout 1

xcore vin vina 0 vout vref_ss ib_ast vgl_aps en test arm trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo flag assist_core
cflag flag 0 10f

.include $ROOT/ip/assist_core.spice

.control
set num_threads=1
save i(vsupa) v(vout) v(xcore.cmp) v(xcore.aps_g) v(flag) v(vin) v(xcore.tap_ast) v(vref_ss)
tran 0.1n 3.2u
meas tran tcross when v(vout)=1.15 td=2.9u fall=1
meas tran vhalf find v(vin) at=2.99u
meas tran tcmp when v(xcore.cmp)='vhalf/2' td=2.9u rise=1
meas tran tgate when v(xcore.aps_g)='vhalf/2' td=2.9u fall=1
meas tran tg90 when v(xcore.aps_g)='0.9*vhalf' td=2.9u fall=1
meas tran tg10 when v(xcore.aps_g)='0.1*vhalf' td=2.9u fall=1
meas tran iq_vina avg i(vsupa) from=2.9u to=3u
meas tran cmp_idle max v(xcore.cmp) from=2.9u to=3u
let assist_delay_ns = (tcmp - tcross)*1e9
let aps_gate_delay_ns = (tgate - tcross)*1e9
let aps_edge_ns = (tg10 - tg90)*1e9
let iq_ua = -iq_vina*1e6
print assist_delay_ns aps_gate_delay_ns aps_edge_ns cmp_idle iq_ua
.endc
.end
