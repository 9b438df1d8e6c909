ldo_ctrl_cosim smoke test

.include $ROOT/ip/ldo_ctrl_cosim.spice

* supplies
vvin vin_src 0 {vdd}
rvin vin_src vin_l 0.2
lvin vin_l vin 1n
vvss vss 0 0

* clock with rising edges at 10 ns + k * 20 ns
vclk clk_src 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rclk clk_src clk 50

* controls
* above and below move 2 ns after a falling edge, as the dead-zone latches do.
* The first flag pulse is 1.5 ns wide and falls between two rising edges.
* The flag held high from 822 ns climbs the code to full scale.
ven en_src 0 pwl(0 0 200n 0 200.1n {vdd} 800n {vdd} 800.1n 0 820n 0 820.1n {vdd})
ren en_src en 50
vtest test_src 0 pwl(0 0 722n 0 722.1n {vdd} 762n {vdd} 762.1n 0)
rtest test_src test 50
vbelow below_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 402n {vdd} 402.1n 0 522n 0 522.1n {vdd} 642n {vdd}
+ 642.1n 0 762n 0 762.1n {vdd})
rbelow below_src below 50
vabove above_src 0 pwl(0 0 442n 0 442.1n {vdd} 502n {vdd} 502.1n 0 642n 0 642.1n {vdd} 722n {vdd}
+ 722.1n 0)
rabove above_src above 50
vflag flag_src 0 pwl(0 0 555n 0 555.1n {vdd} 556.5n {vdd} 556.6n 0 822n 0 822.1n {vdd} 1400n {vdd}
+ 1400.1n 0)
rflag flag_src flag 50

* controller
xctrl vin vss clk en test above below flag arm on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11
+ on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30
+ on31 on32 on33 on34 on35 on36 on37 on38 on39 on40 on41 on42 on43 on44 on45 on46 on47 on48 on49
+ on50 on51 on52 on53 on54 on55 on56 on57 on58 on59 on60 on61 on62 on63 ldo_ctrl_cosim

* unit driver loads
xload_arm arm arm_b vin vss load_inv
xload0 on0 on0_b vin vss load_inv
xload1 on1 on1_b vin vss load_inv
xload2 on2 on2_b vin vss load_inv
xload3 on3 on3_b vin vss load_inv
xload4 on4 on4_b vin vss load_inv
xload5 on5 on5_b vin vss load_inv
xload6 on6 on6_b vin vss load_inv
xload7 on7 on7_b vin vss load_inv
xload8 on8 on8_b vin vss load_inv
xload9 on9 on9_b vin vss load_inv
xload10 on10 on10_b vin vss load_inv
xload11 on11 on11_b vin vss load_inv
xload12 on12 on12_b vin vss load_inv
xload13 on13 on13_b vin vss load_inv
xload14 on14 on14_b vin vss load_inv
xload15 on15 on15_b vin vss load_inv
xload16 on16 on16_b vin vss load_inv
xload17 on17 on17_b vin vss load_inv
xload18 on18 on18_b vin vss load_inv
xload19 on19 on19_b vin vss load_inv
xload20 on20 on20_b vin vss load_inv
xload21 on21 on21_b vin vss load_inv
xload22 on22 on22_b vin vss load_inv
xload23 on23 on23_b vin vss load_inv
xload24 on24 on24_b vin vss load_inv
xload25 on25 on25_b vin vss load_inv
xload26 on26 on26_b vin vss load_inv
xload27 on27 on27_b vin vss load_inv
xload28 on28 on28_b vin vss load_inv
xload29 on29 on29_b vin vss load_inv
xload30 on30 on30_b vin vss load_inv
xload31 on31 on31_b vin vss load_inv
xload32 on32 on32_b vin vss load_inv
xload33 on33 on33_b vin vss load_inv
xload34 on34 on34_b vin vss load_inv
xload35 on35 on35_b vin vss load_inv
xload36 on36 on36_b vin vss load_inv
xload37 on37 on37_b vin vss load_inv
xload38 on38 on38_b vin vss load_inv
xload39 on39 on39_b vin vss load_inv
xload40 on40 on40_b vin vss load_inv
xload41 on41 on41_b vin vss load_inv
xload42 on42 on42_b vin vss load_inv
xload43 on43 on43_b vin vss load_inv
xload44 on44 on44_b vin vss load_inv
xload45 on45 on45_b vin vss load_inv
xload46 on46 on46_b vin vss load_inv
xload47 on47 on47_b vin vss load_inv
xload48 on48 on48_b vin vss load_inv
xload49 on49 on49_b vin vss load_inv
xload50 on50 on50_b vin vss load_inv
xload51 on51 on51_b vin vss load_inv
xload52 on52 on52_b vin vss load_inv
xload53 on53 on53_b vin vss load_inv
xload54 on54 on54_b vin vss load_inv
xload55 on55 on55_b vin vss load_inv
xload56 on56 on56_b vin vss load_inv
xload57 on57 on57_b vin vss load_inv
xload58 on58 on58_b vin vss load_inv
xload59 on59 on59_b vin vss load_inv
xload60 on60 on60_b vin vss load_inv
xload61 on61 on61_b vin vss load_inv
xload62 on62 on62_b vin vss load_inv
xload63 on63 on63_b vin vss load_inv

.subckt load_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

.control
set num_threads=1
save vin clk arm on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17
+ on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32 on33 on34 on35 on36
+ on37 on38 on39 on40 on41 on42 on43 on44 on45 on46 on47 on48 on49 on50 on51 on52 on53 on54 on55
+ on56 on57 on58 on59 on60 on61 on62 on63
tran 100p 1.6u

* code as the count of units on
let half = v(vin)[0] / 2
let code = 0 * time
let bit = 0
repeat 64
  let code = code + (v(on$&bit) gt half)
  let bit = bit + 1
end
let armed = v(arm) gt half

meas tran code_at_en find code at=205n
meas tran code_mid_up find code at=300n
meas tran code_after_up find code at=400n
meas tran arm_before_dz find armed at=405n
meas tran arm_in_dz find armed at=415n
meas tran code_after_down find code at=500n
meas tran code_before_flag find code at=600n
meas tran code_after_flag find code at=640n
meas tran code_held find code at=680n
meas tran code_after_hold find code at=720n
meas tran code_in_test find code at=740n
meas tran arm_in_test find armed at=740n
meas tran code_after_test find code at=795n
meas tran code_after_en_low find code at=805n
meas tran arm_after_en_low find armed at=805n
meas tran code_flag_high find code at=1400n
meas tran code_full find code at=1590n
meas tran arm_rise when v(arm)=half rise=1
meas tran first_on when v(on0)=half rise=1
let arm_rise_ns = arm_rise * 1e9
let clk_to_on_ns = first_on * 1e9 - 250
let up_per_clock = (code_after_up - code_mid_up) / 5
let down_per_clock = (code_after_up - code_after_down) / 3
let boost_per_clock = (code_after_flag - code_before_flag) / 2

* mismatches against the expected sequence
let smoke_errors = 0
let smoke_errors = smoke_errors + (abs(code_at_en - 0) gt 0.5)
let smoke_errors = smoke_errors + (abs(code_mid_up - 3) gt 0.5)
let smoke_errors = smoke_errors + (abs(code_after_up - 8) gt 0.5)
let smoke_errors = smoke_errors + (abs(arm_before_dz - 0) gt 0.5)
let smoke_errors = smoke_errors + (abs(arm_in_dz - 1) gt 0.5)
let smoke_errors = smoke_errors + (abs(code_after_down - 5) gt 0.5)
let smoke_errors = smoke_errors + (abs(code_before_flag - 9) gt 0.5)
let smoke_errors = smoke_errors + (abs(code_after_flag - 13) gt 0.5)
let smoke_errors = smoke_errors + (abs(code_held - 13) gt 0.5)
let smoke_errors = smoke_errors + (abs(code_after_hold - 11) gt 0.5)
let smoke_errors = smoke_errors + (abs(code_in_test - 0) gt 0.5)
let smoke_errors = smoke_errors + (abs(arm_in_test - 0) gt 0.5)
let smoke_errors = smoke_errors + (abs(code_after_test - 2) gt 0.5)
let smoke_errors = smoke_errors + (abs(code_after_en_low - 0) gt 0.5)
let smoke_errors = smoke_errors + (abs(arm_after_en_low - 0) gt 0.5)
let smoke_errors = smoke_errors + (abs(code_flag_high - 54) gt 0.5)
let smoke_errors = smoke_errors + (abs(code_full - 64) gt 0.5)
let smoke_errors = smoke_errors + (abs(arm_rise_ns - 410.6) gt 1)

print code_at_en code_mid_up code_after_up arm_before_dz arm_in_dz code_after_down code_before_flag
+ code_after_flag code_held code_after_hold code_in_test arm_in_test code_after_test
+ code_after_en_low arm_after_en_low code_flag_high code_full arm_rise_ns up_per_clock
+ down_per_clock boost_per_clock clk_to_on_ns smoke_errors
.endc
.end
