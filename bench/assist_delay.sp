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
xbias vin vref en vgl ib_ast 0 drive_bias

* controls, code 16
ven en 0 pwl(0 0 200n 0 200.1n {vdd})
varm arm 0 pwl(0 0 0.8u 0 0.8001u {vdd})
vtest test 0 0
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* vout ramp from 1.2 V at 20 mV/ns
vramp vr 0 pwl(0 1.2 1.2u 1.2 1.2075u 1.05)
rramp vr vout 1

xcore vin vina 0 vout vref_ss ib_ast vgl en test arm trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo flag assist_core
cflag flag 0 10f

.include $ROOT/ip/assist_core.spice

.control
set num_threads=1
save i(vsupa) v(vout) v(xcore.cmp) v(xcore.xdriver.aps_g) v(flag) v(vin) v(xcore.tap_ast) v(vref_ss)
tran 0.1n 1.225u
meas tran tcross when v(vout)=1.15 fall=1
meas tran vhalf find v(vin) at=1.19u
meas tran tcmp when v(xcore.cmp)='vhalf/2' rise=1
meas tran tgate when v(xcore.xdriver.aps_g)='vhalf/2' fall=1
meas tran tg90 when v(xcore.xdriver.aps_g)='0.9*vhalf' fall=1
meas tran tg10 when v(xcore.xdriver.aps_g)='0.1*vhalf' fall=1
meas tran iq_vina avg i(vsupa) from=1.1u to=1.2u
meas tran cmp_idle max v(xcore.cmp) from=1.1u to=1.2u
let assist_delay_ns = (tcmp - tcross)*1e9
let aps_gate_delay_ns = (tgate - tcross)*1e9
let aps_edge_ns = (tg10 - tg90)*1e9
let iq_ua = -iq_vina*1e6
print assist_delay_ns aps_gate_delay_ns aps_edge_ns cmp_idle iq_ua
.endc
.end
