* ldo_top
.include $ROOT/ip/ldo_ctrl_cosim.spice

.subckt ldo_top vin vina vss vout vref clk en test trim4 trim3 trim2 trim1 trim0 flag

* bias and reference
xbias vin vref en vgl vgl_aps ib_ast vss drive_bias
xss vin vref en vgl vref_ss vss soft_start

* dead-zone comparators
xhi vin clk en tap_hi vref_ss above vss dz_comp
xlo vin clk en vref_ss tap_lo below vss dz_comp

* controller
xctrl vin vss clk en test above below flag arm on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32 on33 on34 on35 on36 on37 on38 on39 on40 on41 on42 on43 on44 on45 on46 on47 on48 on49 on50 on51 on52 on53 on54 on55 on56 on57 on58 on59 on60 on61 on62 on63 ldo_ctrl_cosim

* power stage
xarray vin vout vgl below above on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32 on33 on34 on35 on36 on37 on38 on39 on40 on41 on42 on43 on44 on45 on46 on47 on48 on49 on50 on51 on52 on53 on54 on55 on56 on57 on58 on59 on60 on61 on62 on63 vss power_array
xcore vin vina vss vout vref_ss ib_ast vgl_aps en test arm trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo flag assist_core

* output capacitor, outside the drawn core
xcout0 vout vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf each, 200 pf in all (178 to 223 pf over the cap corners)
xcout1 vout vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcout2 vout vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcout3 vout vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcout4 vout vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcout5 vout vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcout6 vout vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcout7 vout vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcout8 vout vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcout9 vout vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* supply decoupling, damped against the bond wire
xcdec vin vdec sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf on vin
xrdec vdec vss sky130_fd_pr__res_generic_po w=10 l=1.5 $ about 7 ohm, near sqrt(l/c) for a 1 nh bond wire

* wire loads
cw_vref_ss vref_ss vss 20f
cw_above above vss 30f
cw_below below vss 30f
cw_clk clk vss 50f
cw_arm arm vss 20f
.ends ldo_top
