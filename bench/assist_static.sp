assist path static current at vout 1.2 V and quiet under a limit cycle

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

* controls, code 16, armed
ven en 0 pwl(0 0 200n 0 200.1n {vdd})
varm arm 0 pwl(0 0 0.8u 0 0.8001u {vdd})
vtest test 0 0
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* vout held at 1.2 V, then a 20 mV limit cycle at 50 MHz between 1.19 and 1.21 V
vbase vlc 0 pwl(0 1.2 2.1u 1.2 2.11u 1.19)
vcycle vout vlc pulse(0 20m 2.2u 2n 2n 8n 20n)

xcore vin vina 0 vout vref_ss ib_ast vgl en test arm trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo flag assist_core
cflag flag 0 10f

.include $ROOT/ip/assist_core.spice

.control
set num_threads=1
save i(vsupa) i(vbase) v(xcore.cmp) v(flag) v(xcore.xdriver.aps_g) v(vin)
tran 0.5n 3.2u
meas tran ivina avg i(vsupa) from=1.5u to=2u
meas tran iout avg i(vbase) from=1.5u to=2u
meas tran cmp_max max v(xcore.cmp) from=1u to=2u
meas tran flag_max_lc max v(flag) from=2.2u to=3.2u
meas tran aps_gate_min_lc min v(xcore.xdriver.aps_g) from=2.2u to=3.2u
meas tran vin_lc min v(vin) from=2.2u to=3.2u
let iq_assist_ua = -ivina*1e6
let iladder_ua = -iout*1e6
let flag_lc_frac = flag_max_lc/vin_lc
let aps_gate_lc_frac = aps_gate_min_lc/vin_lc
print iq_assist_ua iladder_ua cmp_max flag_lc_frac aps_gate_lc_frac
.endc
.end
