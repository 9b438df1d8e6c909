unit current, bias supply and vgl settling
.include $ROOT/ip/power_array.spice
.param vout_dc=1.2

* supply, reference and enable
vsup vsup 0 {vdd}
rsup vsup vsup_l 0.2
lsup vsup_l vin 1n
vbias_meas vin vin_bias 0
vrefsrc vref_s 0 0.6
rref vref_s vref 1k
ven en 0 pwl(0 0 200n 0 200.1n {vdd})
vss vss 0 0

xbias vin_bias vref en vgl vgl_aps vbp_a vss drive_bias

* assist comparator diode as the ib_ast load
vast vin vin_ast 0
xast vbp_a vbp_a vin_ast vin_ast sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* assist cascode on vgl_aps, its switch off
xdriver vin vin vss vss en vss vss vgl_aps vout_a flag apsg_flag assist_driver
cflag flag vss 5f

* measured units, vout held at 1.2 V
xunit vin vout_u vgl vin vss power_unit
vunit vout_us 0 {vout_dc}
runit vout_us vout_u 1
xunitq vin vout_q vgl vin vss power_unit_q
vunitq vout_qs 0 {vout_dc}
runitq vout_qs vout_q 1

* the other drivers on vgl, every unit off
xarray vin vout_a vgl vss vin
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss power_array
varray vout_as 0 {vout_dc}
rarray vout_as vout_a 1

.control
set num_threads=1
save v(vin) v(vgl) v(vgl_aps) v(en) i(vunit) i(vunitq) i(vbias_meas) i(vast) i(varray)
tran 0.5n 2u
meas tran vgl_v avg v(vgl) from=1.8u to=2u
meas tran vgl_aps_v avg v(vgl_aps) from=1.8u to=2u
meas tran unit_a avg i(vunit) from=1.8u to=2u
meas tran unit_q_a avg i(vunitq) from=1.8u to=2u
meas tran bias_a avg i(vbias_meas) from=1.8u to=2u
let unit_ua = unit_a*1e6
let unit_q_ua = unit_q_a*1e6
let quarter_ratio = unit_q_a/unit_a
let bias_ua = bias_a*1e6

* en low
meas tran bias_off_a avg i(vbias_meas) from=150n to=195n
meas tran ib_ast_off_a avg i(vast) from=150n to=195n
meas tran vgl_off avg v(vgl) from=150n to=195n
meas tran vin_off avg v(vin) from=150n to=195n
let bias_off_ua = bias_off_a*1e6
let ib_ast_off_ua = ib_ast_off_a*1e6
let vgl_off_mv = (vin_off - vgl_off)*1e3

* last exit from a band of 1 % around the settled value
let band = abs(v(vgl) - vgl_v) - 0.01*vgl_v
meas tran t_settle when band=0 cross=last
let vgl_settle_ns = (t_settle - 200.05e-9)*1e9
let band_aps = abs(v(vgl_aps) - vgl_aps_v) - 0.01*vgl_aps_v
meas tran t_settle_aps when band_aps=0 cross=last
let vgl_aps_settle_ns = (t_settle_aps - 200.05e-9)*1e9

meas tran ib_ast_a avg i(vast) from=1.8u to=2u
let ib_ast_ua = ib_ast_a*1e6
print unit_ua unit_q_ua quarter_ratio bias_ua vgl_settle_ns vgl_aps_settle_ns vgl_v ib_ast_ua bias_off_ua ib_ast_off_ua vgl_off_mv
.endc
.end
