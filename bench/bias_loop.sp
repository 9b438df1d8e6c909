drive_bias loop phase margin
.include $ROOT/ip/power_array.spice

* every unit off
vsup_off vsup_off 0 {vdd}
rsup_off vsup_off vsupl_off 0.2
lsup_off vsupl_off vin_off 1n
vref_off vrefs_off 0 dc 0.6 ac 1
rref_off vrefs_off vref_off 1k
xbias_off vin_off vref_off vin_off vgl_off vgla_off ibast_off 0 drive_bias
xast_off ibast_off ibast_off vin_off vin_off sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdriver_off vin_off vin_off 0 0 vin_off 0 0 vgla_off vout_off flag_off apsg_flag_off assist_driver
cflag_off flag_off 0 5f
xarray_off vin_off vout_off vgl_off 0 vin_off
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 power_array
vout_off vouts_off 0 1.2
rout_off vouts_off vout_off 1

* every unit on
vsup_on vsup_on 0 {vdd}
rsup_on vsup_on vsupl_on 0.2
lsup_on vsupl_on vin_on 1n
vref_on vrefs_on 0 dc 0.6 ac 1
rref_on vrefs_on vref_on 1k
xbias_on vin_on vref_on vin_on vgl_on vgla_on ibast_on 0 drive_bias
xast_on ibast_on ibast_on vin_on vin_on sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdriver_on vin_on vin_on 0 0 vin_on 0 0 vgla_on vout_on flag_on apsg_flag_on assist_driver
cflag_on flag_on 0 5f
xarray_on vin_on vout_on vgl_on 0 vin_on
+ vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on
+ vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on
+ vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on
+ vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on vin_on
+ 0 power_array
vout_on vouts_on 0 1.2
rout_on vouts_on vout_on 1

.control
set num_threads=1
save v(vref_off) v(xbias_off.tap) v(vref_on) v(xbias_on.tap)
ac dec 40 1k 1g

* the tap returns to the amplifier's other input at unity, so the loop gain is tap over the input difference
let loop_off = v(xbias_off.tap)/(v(vref_off) - v(xbias_off.tap))
let loop_db_off = vdb(loop_off)
let loop_phase_off = 180/pi*cph(loop_off)
meas ac dc_gain_off_db find loop_db_off at=1k
meas ac unity_off_hz when loop_db_off=0 fall=1
meas ac phase_off find loop_phase_off when loop_db_off=0 fall=1
let margin_off_deg = 180 + phase_off
let loop_on = v(xbias_on.tap)/(v(vref_on) - v(xbias_on.tap))
let loop_db_on = vdb(loop_on)
let loop_phase_on = 180/pi*cph(loop_on)
meas ac dc_gain_on_db find loop_db_on at=1k
meas ac unity_on_hz when loop_db_on=0 fall=1
meas ac phase_on find loop_phase_on when loop_db_on=0 fall=1
let margin_on_deg = 180 + phase_on
let phase_margin_deg = margin_off_deg
if margin_on_deg < phase_margin_deg
  let phase_margin_deg = margin_on_deg
end
print dc_gain_off_db dc_gain_on_db unity_off_hz unity_on_hz margin_off_deg margin_on_deg phase_margin_deg
.endc
.end
