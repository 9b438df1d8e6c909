assist path static current at vout 1.2 V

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

vhold vout 0 1.2

xcore vin vina 0 vout vref_ss ib_ast vgl en test arm trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo flag assist_core
cflag flag 0 10f

.include $ROOT/ip/assist_core.spice

.control
set num_threads=1
save i(vsupa) i(vhold) v(xcore.cmp)
tran 1n 2u
meas tran ivina avg i(vsupa) from=1.5u to=2u
meas tran iout avg i(vhold) from=1.5u to=2u
meas tran cmp_max max v(xcore.cmp) from=1u to=2u
let iq_assist_ua = -ivina*1e6
let iladder_ua = -iout*1e6
print iq_assist_ua iladder_ua cmp_max
.endc
.end
