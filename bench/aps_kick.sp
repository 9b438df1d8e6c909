vgl_aps while the assist switch fires
.include $ROOT/ip/power_array.spice

* supply, reference and enable
vsup vsup 0 {vdd}
rsup vsup vsup_l 0.2
lsup vsup_l vin 1n
vrefsrc vref_s 0 0.6
rref vref_s vref 1k
ven en 0 pwl(0 0 200n 0 200.1n {vdd})
varm arm_s 0 pwl(0 0 1u 0 1.00012u {vdd})
rarm arm_s arm 50
vss vss 0 0

xbias vin vref en vgl vgl_aps vbp_a vss drive_bias
xast vbp_a vbp_a vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* every unit driver on vgl, all units off
xarray vin vout vgl vss vin
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss power_array

* comparator output, two firings of 60 and 20 ns
vcmp cmp_s 0 pwl(0 0 1.2u 0 1.20012u {vdd} 1.26u {vdd} 1.26012u 0 1.4u 0 1.40012u {vdd} 1.42u {vdd} 1.42012u 0)
rcmp cmp_s cmp 50
xdriver vin vin vss cmp en vss arm vgl_aps vout flag apsg_flag assist_driver
cflag flag vss 5f

* vout held at the assist threshold
vout vout_s 0 1.15
rout vout_s vout 1

.control
set num_threads=1
save v(vin) v(vgl) v(vgl_aps) i(vout)
tran 0.05n 1.6u

* gate drive of the cascode and of the units, since both decouple to vin
let drive_aps = v(vin) - v(vgl_aps)
let drive_vgl = v(vin) - v(vgl)
meas tran aps_settled avg drive_aps from=1.1u to=1.19u
meas tran vgl_settled avg drive_vgl from=1.1u to=1.19u
meas tran aps_max max drive_aps from=1.19u to=1.6u
meas tran aps_min min drive_aps from=1.19u to=1.6u
meas tran vgl_max max drive_vgl from=1.19u to=1.6u
meas tran vgl_min min drive_vgl from=1.19u to=1.6u
meas tran aps_a avg i(vout) from=1.24u to=1.26u
let aps_kick_mv = max(abs(aps_max - aps_settled), abs(aps_min - aps_settled))*1e3
let vgl_kick_mv = max(abs(vgl_max - vgl_settled), abs(vgl_min - vgl_settled))*1e3
let aps_ma = aps_a*1e3
print aps_kick_mv vgl_kick_mv aps_ma
.endc
.end
