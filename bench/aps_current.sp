aps current with vout held at 1.10 V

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

* controls, code 16
ven en 0 pwl(0 0 200n 0 200.1n {vdd})
varm arm 0 pwl(0 0 0.8u 0 0.8001u {vdd})
vtest test 0 0
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* vout held at 1.2 V until armed, then below the assist threshold so that the comparator fires the aps
vhold vout 0 pwl(0 1.2 1.2u 1.2 1.205u 1.1)

xcore vin vina 0 vout vref_ss ib_ast vgl_aps en test arm trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo flag assist_core
cflag flag 0 10f

.include $ROOT/ip/assist_core.spice

.control
set num_threads=1
save i(vhold) v(vgl) v(vin) v(xcore.aps_g)
tran 0.1n 1.5u
meas tran vgl_before find v(vgl) at=1.19u
meas tran vgl_after find v(vgl) at=1.5u
meas tran vgl_min min v(vgl) from=1.19u to=1.5u
meas tran gate_on find v(xcore.aps_g) at=1.5u
let vgl_kick_mv = (vgl_before - vgl_min)*1e3
print gate_on vgl_kick_mv vgl_before vgl_after

* The gate can fall back and forth while vout is held below the threshold (the assist_hold rows), so
* the switch's current is averaged only while its gate is within 10 % of vss, and the share of the
* window for which it was is printed beside it.
linearize i(vhold) v(xcore.aps_g) v(vin)
let window = time ge 1.45u
let held = window * (v(xcore.aps_g) lt 0.1*v(vin))
let aps_ma = mean(i(vhold)*held)/mean(held)*1e3
let gate_on_share = mean(held)/mean(window)
print aps_ma gate_on_share
.endc
.end
