drive_bias loop phase margin
.include $ROOT/ip/power_array.spice

* supply, reference and enable
vsup vsup 0 {vdd}
rsup vsup vsup_l 0.2
lsup vsup_l vin 1n
vrefsrc vref_s 0 dc 0.6 ac 1
rref vref_s vref 1k
ven en 0 {vdd}
vss vss 0 0

xbias vin vref en vgl vbp_a vss drive_bias
xast vbp_a vbp_a vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loads on vgl, one unit on
xunit vin vout vgl vin vss power_unit
xarray vin vout vgl vss vin
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss power_array
vout vout_s 0 1.2
rout vout_s vout 1

.control
set num_threads=1
save v(vref) v(xbias.s)
ac dec 40 1k 10g
* the feedback from s to the ota is unity, so the loop gain is s over the ota input difference
let loop_gain = v(xbias.s)/(v(vref) - v(xbias.s))
let loop_db = vdb(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac dc_gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase when loop_db=0 fall=1
let phase_margin_deg = 180 + phase_at_unity
print dc_gain_db unity_hz phase_margin_deg
.endc
.end
