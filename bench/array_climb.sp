power array climbing two units a clock
.include $ROOT/ip/power_array.spice

* supply, reference and enable
vsup vsup 0 {vdd}
rsup vsup vsup_l 0.2
lsup vsup_l vin 1n
vrefsrc vref_s 0 0.6
rref vref_s vref 1k
ven en 0 pwl(0 0 200n 0 200.1n {vdd})
vss vss 0 0

xbias vin vref en vgl vgl_aps vbp_a vss drive_bias
xast vbp_a vbp_a vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* assist driver with its comparator output held low, so only the cascode gate loads vgl_aps
xdriver vin vin vss vss en vss vss vgl_aps vout flag apsg_flag assist_driver
cflag flag vss 5f

* from 1 us two more units every clock, as while the assist flag is high
vstep0 step0_s 0 pwl(0 0 1000n 0 1000.12n {vdd})
rstep0 step0_s step0 50
vstep1 step1_s 0 pwl(0 0 1020n 0 1020.12n {vdd})
rstep1 step1_s step1 50
vstep2 step2_s 0 pwl(0 0 1040n 0 1040.12n {vdd})
rstep2 step2_s step2 50
vstep3 step3_s 0 pwl(0 0 1060n 0 1060.12n {vdd})
rstep3 step3_s step3 50
vstep4 step4_s 0 pwl(0 0 1080n 0 1080.12n {vdd})
rstep4 step4_s step4 50
vstep5 step5_s 0 pwl(0 0 1100n 0 1100.12n {vdd})
rstep5 step5_s step5 50
vstep6 step6_s 0 pwl(0 0 1120n 0 1120.12n {vdd})
rstep6 step6_s step6 50
vstep7 step7_s 0 pwl(0 0 1140n 0 1140.12n {vdd})
rstep7 step7_s step7 50
vstep8 step8_s 0 pwl(0 0 1160n 0 1160.12n {vdd})
rstep8 step8_s step8 50
vstep9 step9_s 0 pwl(0 0 1180n 0 1180.12n {vdd})
rstep9 step9_s step9 50
vstep10 step10_s 0 pwl(0 0 1200n 0 1200.12n {vdd})
rstep10 step10_s step10 50
vstep11 step11_s 0 pwl(0 0 1220n 0 1220.12n {vdd})
rstep11 step11_s step11 50
vstep12 step12_s 0 pwl(0 0 1240n 0 1240.12n {vdd})
rstep12 step12_s step12 50
vstep13 step13_s 0 pwl(0 0 1260n 0 1260.12n {vdd})
rstep13 step13_s step13 50
vstep14 step14_s 0 pwl(0 0 1280n 0 1280.12n {vdd})
rstep14 step14_s step14 50
vstep15 step15_s 0 pwl(0 0 1300n 0 1300.12n {vdd})
rstep15 step15_s step15 50
vstep16 step16_s 0 pwl(0 0 1320n 0 1320.12n {vdd})
rstep16 step16_s step16 50
vstep17 step17_s 0 pwl(0 0 1340n 0 1340.12n {vdd})
rstep17 step17_s step17 50
vstep18 step18_s 0 pwl(0 0 1360n 0 1360.12n {vdd})
rstep18 step18_s step18 50
vstep19 step19_s 0 pwl(0 0 1380n 0 1380.12n {vdd})
rstep19 step19_s step19 50
vstep20 step20_s 0 pwl(0 0 1400n 0 1400.12n {vdd})
rstep20 step20_s step20 50
vstep21 step21_s 0 pwl(0 0 1420n 0 1420.12n {vdd})
rstep21 step21_s step21 50
vstep22 step22_s 0 pwl(0 0 1440n 0 1440.12n {vdd})
rstep22 step22_s step22 50
vstep23 step23_s 0 pwl(0 0 1460n 0 1460.12n {vdd})
rstep23 step23_s step23 50
vstep24 step24_s 0 pwl(0 0 1480n 0 1480.12n {vdd})
rstep24 step24_s step24 50
vstep25 step25_s 0 pwl(0 0 1500n 0 1500.12n {vdd})
rstep25 step25_s step25 50
vstep26 step26_s 0 pwl(0 0 1520n 0 1520.12n {vdd})
rstep26 step26_s step26 50
vstep27 step27_s 0 pwl(0 0 1540n 0 1540.12n {vdd})
rstep27 step27_s step27 50
vstep28 step28_s 0 pwl(0 0 1560n 0 1560.12n {vdd})
rstep28 step28_s step28 50
vstep29 step29_s 0 pwl(0 0 1580n 0 1580.12n {vdd})
rstep29 step29_s step29 50
vstep30 step30_s 0 pwl(0 0 1600n 0 1600.12n {vdd})
rstep30 step30_s step30 50
vstep31 step31_s 0 pwl(0 0 1620n 0 1620.12n {vdd})
rstep31 step31_s step31 50

* proportional pair held off
xarray vin vout vgl vss vin
+ step0 step0 step1 step1 step2 step2 step3 step3 step4 step4 step5 step5 step6 step6 step7 step7
+ step8 step8 step9 step9 step10 step10 step11 step11 step12 step12 step13 step13 step14 step14 step15 step15
+ step16 step16 step17 step17 step18 step18 step19 step19 step20 step20 step21 step21 step22 step22 step23 step23
+ step24 step24 step25 step25 step26 step26 step27 step27 step28 step28 step29 step29 step30 step30 step31 step31
+ vss power_array

* vout held at 1.2 V
vout vout_s 0 1.2
rout vout_s vout 1

.control
set num_threads=1
save v(vgl) v(vgl_aps) i(vout)
tran 0.1n 2.6u
meas tran vgl_settled avg v(vgl) from=0.9u to=1u
meas tran vgl_peak max v(vgl) from=1u to=1.66u
meas tran vgl_aps_peak max v(vgl_aps) from=1u to=1.66u
meas tran vgl_end avg v(vgl) from=2.4u to=2.6u
let vgl_rise_mv = (vgl_peak - vgl_settled)*1e3
let vgl_aps_rise_mv = (vgl_aps_peak - vgl_settled)*1e3
let vgl_shift_mv = (vgl_end - vgl_settled)*1e3

* settled current of each code from the two ends, quarter units at the first four positions
meas tran idle_a avg i(vout) from=0.9u to=1u
meas tran full_a avg i(vout) from=2.4u to=2.6u
let unit_a = (full_a - idle_a)/61
let worst = 2
let step = 0
while step < 32
  let code = 2*(step + 1)
  let weight = code - 3
  if code < 4
    let weight = code/4
  end
  let sample_at = 1e-6 + step*20e-9 + 19.8e-9
  meas tran climb_a find i(vout) at=$&sample_at
  let fraction = (climb_a - idle_a)/(weight*unit_a)
  if fraction < worst
    let worst = fraction
  end
  let step = step + 1
end
let climb_fraction = worst
let array_ma = full_a*1e3
print vgl_rise_mv vgl_aps_rise_mv vgl_shift_mv climb_fraction array_ma vgl_settled
.endc
.end
