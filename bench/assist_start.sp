assist comparator start-up with a soft-started vout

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
xbias vin vref en vgl ib_ast 0 drive_bias
xss vin vref en vref_ss 0 soft_start

* controls, code 16, armed late
ven en 0 pwl(0 0 200n 0 200.1n {vdd})
varm arm 0 pwl(0 0 1.5u 0 1.5001u {vdd})
vtest test 0 0
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* vout follows the soft start, 1.2 V with a 250 ns time constant from en
bvo vo2 0 v = time < 200n ? 0 : 1.2*(1 - exp(-(time - 200n)/250n))
rvo vo2 vout 1

xcore vin vina 0 vout vref_ss ib_ast vgl en test arm trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo flag assist_core
cflag flag 0 10f

.include $ROOT/ip/assist_core.spice

.control
set num_threads=1
save v(xcore.xdriver.aps_g) v(vout) v(xcore.xcomp.vtg) v(ib_ast) v(xcore.cmp) v(flag) v(vin) @m.xcore.xcomp.xmtail0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xcomp.xmtail1.msky130_fd_pr__pfet_01v8_lvt[id]
tran 1n 3.1u
let itail = abs(@m.xcore.xcomp.xmtail0.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xcomp.xmtail1.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran tail_a find itail at=1.2u
meas tran tail_b find itail at=3u
meas tran vtg_gap find v(xcore.xcomp.vtg) at=1.2u
meas tran vbp_a find v(ib_ast) at=1.2u
meas tran cmp_after_arm max v(xcore.cmp) from=1.6u to=3.1u
meas tran aps_gate_min min v(xcore.xdriver.aps_g) from=1.5u to=3.1u
meas tran aps_gate_min_ss min v(xcore.xdriver.aps_g) from=0.25u to=1.5u
let tail_ua = tail_a*1e6
let tail_armed_ua = tail_b*1e6
let vtg_offset_mv = (vtg_gap - vbp_a)*1e3
print tail_ua tail_armed_ua vtg_offset_mv cmp_after_arm aps_gate_min aps_gate_min_ss
.endc
.end
