power array current and vgl disturbance
.include $ROOT/ip/power_array.spice

* supply, reference and enable
vsup vsup 0 {vdd}
rsup vsup vsup_l 0.2
lsup vsup_l vin 1n
vrefsrc vref_s 0 0.6
rref vref_s vref 1k
ven en 0 pwl(0 0 200n 0 200.1n {vdd})
vss vss 0 0

xbias vin vref en vgl vbp_a vss drive_bias
xast vbp_a vbp_a vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit 4 alone at 1 us
vfirst first_s 0 pwl(0 0 1u 0 1.0001u {vdd})
rfirst first_s on_first 50

* from 2 us the rest at two units a clock, as while the assist flag is high
vstep0 step0_s 0 pwl(0 0 2.00u 0 2.0001u {vdd})
rstep0 step0_s step0 50
vstep1 step1_s 0 pwl(0 0 2.02u 0 2.0201u {vdd})
rstep1 step1_s step1 50
vstep2 step2_s 0 pwl(0 0 2.04u 0 2.0401u {vdd})
rstep2 step2_s step2 50
vstep3 step3_s 0 pwl(0 0 2.06u 0 2.0601u {vdd})
rstep3 step3_s step3 50
vstep4 step4_s 0 pwl(0 0 2.08u 0 2.0801u {vdd})
rstep4 step4_s step4 50
vstep5 step5_s 0 pwl(0 0 2.10u 0 2.1001u {vdd})
rstep5 step5_s step5 50
vstep6 step6_s 0 pwl(0 0 2.12u 0 2.1201u {vdd})
rstep6 step6_s step6 50
vstep7 step7_s 0 pwl(0 0 2.14u 0 2.1401u {vdd})
rstep7 step7_s step7 50
vstep8 step8_s 0 pwl(0 0 2.16u 0 2.1601u {vdd})
rstep8 step8_s step8 50
vstep9 step9_s 0 pwl(0 0 2.18u 0 2.1801u {vdd})
rstep9 step9_s step9 50
vstep10 step10_s 0 pwl(0 0 2.20u 0 2.2001u {vdd})
rstep10 step10_s step10 50
vstep11 step11_s 0 pwl(0 0 2.22u 0 2.2201u {vdd})
rstep11 step11_s step11 50
vstep12 step12_s 0 pwl(0 0 2.24u 0 2.2401u {vdd})
rstep12 step12_s step12 50
vstep13 step13_s 0 pwl(0 0 2.26u 0 2.2601u {vdd})
rstep13 step13_s step13 50
vstep14 step14_s 0 pwl(0 0 2.28u 0 2.2801u {vdd})
rstep14 step14_s step14 50
vstep15 step15_s 0 pwl(0 0 2.30u 0 2.3001u {vdd})
rstep15 step15_s step15 50
vstep16 step16_s 0 pwl(0 0 2.32u 0 2.3201u {vdd})
rstep16 step16_s step16 50
vstep17 step17_s 0 pwl(0 0 2.34u 0 2.3401u {vdd})
rstep17 step17_s step17 50
vstep18 step18_s 0 pwl(0 0 2.36u 0 2.3601u {vdd})
rstep18 step18_s step18 50
vstep19 step19_s 0 pwl(0 0 2.38u 0 2.3801u {vdd})
rstep19 step19_s step19 50
vstep20 step20_s 0 pwl(0 0 2.40u 0 2.4001u {vdd})
rstep20 step20_s step20 50
vstep21 step21_s 0 pwl(0 0 2.42u 0 2.4201u {vdd})
rstep21 step21_s step21 50
vstep22 step22_s 0 pwl(0 0 2.44u 0 2.4401u {vdd})
rstep22 step22_s step22 50
vstep23 step23_s 0 pwl(0 0 2.46u 0 2.4601u {vdd})
rstep23 step23_s step23 50
vstep24 step24_s 0 pwl(0 0 2.48u 0 2.4801u {vdd})
rstep24 step24_s step24 50
vstep25 step25_s 0 pwl(0 0 2.50u 0 2.5001u {vdd})
rstep25 step25_s step25 50
vstep26 step26_s 0 pwl(0 0 2.52u 0 2.5201u {vdd})
rstep26 step26_s step26 50
vstep27 step27_s 0 pwl(0 0 2.54u 0 2.5401u {vdd})
rstep27 step27_s step27 50
vstep28 step28_s 0 pwl(0 0 2.56u 0 2.5601u {vdd})
rstep28 step28_s step28 50
vstep29 step29_s 0 pwl(0 0 2.58u 0 2.5801u {vdd})
rstep29 step29_s step29 50
vstep30 step30_s 0 pwl(0 0 2.60u 0 2.6001u {vdd})
rstep30 step30_s step30 50

* then p_up toggles every 20 ns
vbelow below_s 0 pulse(0 {vdd} 4u 0.1n 0.1n 19.9n 40n)
rbelow below_s below 50

xarray vin vout vgl below vin
+ step0 step0 step0 step0 on_first step1 step1 step2 step2 step3 step3 step4 step4 step5 step5 step6
+ step6 step7 step7 step8 step8 step9 step9 step10 step10 step11 step11 step12 step12 step13 step13 step14
+ step14 step15 step15 step16 step16 step17 step17 step18 step18 step19 step19 step20 step20 step21 step21 step22
+ step22 step23 step23 step24 step24 step25 step25 step26 step26 step27 step27 step28 step28 step29 step29 step30
+ vss power_array

* vout held at 1.2 V
vout vout_s 0 1.2
rout vout_s vout 0.1

.control
set num_threads=1
save v(vgl) i(vout)
tran 0.2n 5u
meas tran vgl_before avg v(vgl) from=0.9u to=1u
meas tran vgl_peak max v(vgl) from=1u to=1.2u
let vgl_bump_mv = (vgl_peak - vgl_before)*1e3
meas tran unit_first_a avg i(vout) from=1.8u to=2u
meas tran array_a avg i(vout) from=3.8u to=4u
meas tran array_last_a find i(vout) at=2.62u
let array_ma = array_a*1e3
let unit_first_ua = unit_first_a*1e6
let array_lag_pct = (array_a - array_last_a)/array_a*100
let settle_band = abs(i(vout) - array_a) - 0.02*array_a
meas tran t_settle when settle_band=0 cross=last from=2.5u to=3.99u
let array_settle_ns = (t_settle - 2.60e-6)*1e9
meas tran toggle_a avg i(vout) from=4.52u to=5u
let toggle_drop_pct = (array_a + 0.5*unit_first_a - toggle_a)/array_a*100
print array_ma unit_first_ua vgl_bump_mv array_lag_pct array_settle_ns toggle_drop_pct
.endc
.end
