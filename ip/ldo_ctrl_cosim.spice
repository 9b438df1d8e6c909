* ldo_ctrl_cosim
.subckt ldo_ctrl_cosim vin vss clk en test above below flag arm on0 on1 on2 on3 on4 on5 on6 on7 on8
+ on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28
+ on29 on30 on31 on32 on33 on34 on35 on36 on37 on38 on39 on40 on41 on42 on43 on44 on45 on46 on47
+ on48 on49 on50 on51 on52 on53 on54 on55 on56 on57 on58 on59 on60 on61 on62 on63

* input bridges
ain [%vd(clk vss) %vd(en vss) %vd(test vss) %vd(above vss) %vd(below vss) %vd(flag vss)]
+ [d_clk d_en d_test d_above d_below d_flag] ctrl_in

* controller
* Vector bits are listed from the most significant down, so arm (dout[64]) leads.
actrl [d_clk d_en d_test d_above d_below d_flag]
+ [d_arm d_on63 d_on62 d_on61 d_on60 d_on59 d_on58 d_on57 d_on56 d_on55 d_on54 d_on53 d_on52 d_on51
+ d_on50 d_on49 d_on48 d_on47 d_on46 d_on45 d_on44 d_on43 d_on42 d_on41 d_on40 d_on39 d_on38 d_on37
+ d_on36 d_on35 d_on34 d_on33 d_on32 d_on31 d_on30 d_on29 d_on28 d_on27 d_on26 d_on25 d_on24 d_on23
+ d_on22 d_on21 d_on20 d_on19 d_on18 d_on17 d_on16 d_on15 d_on14 d_on13 d_on12 d_on11 d_on10 d_on9
+ d_on8 d_on7 d_on6 d_on5 d_on4 d_on3 d_on2 d_on1 d_on0]
+ ctrl_model

* output bridges
aout [d_arm d_on0 d_on1 d_on2 d_on3 d_on4 d_on5 d_on6 d_on7 d_on8 d_on9 d_on10 d_on11 d_on12 d_on13
+ d_on14 d_on15 d_on16 d_on17 d_on18 d_on19 d_on20 d_on21 d_on22 d_on23 d_on24 d_on25 d_on26 d_on27
+ d_on28 d_on29 d_on30 d_on31 d_on32 d_on33 d_on34 d_on35 d_on36 d_on37 d_on38 d_on39 d_on40 d_on41
+ d_on42 d_on43 d_on44 d_on45 d_on46 d_on47 d_on48 d_on49 d_on50 d_on51 d_on52 d_on53 d_on54 d_on55
+ d_on56 d_on57 d_on58 d_on59 d_on60 d_on61 d_on62 d_on63]
+ [%vd(arm vss) %vd(on0 vss) %vd(on1 vss) %vd(on2 vss) %vd(on3 vss) %vd(on4 vss) %vd(on5 vss)
+ %vd(on6 vss) %vd(on7 vss) %vd(on8 vss) %vd(on9 vss) %vd(on10 vss) %vd(on11 vss) %vd(on12 vss)
+ %vd(on13 vss) %vd(on14 vss) %vd(on15 vss) %vd(on16 vss) %vd(on17 vss) %vd(on18 vss) %vd(on19 vss)
+ %vd(on20 vss) %vd(on21 vss) %vd(on22 vss) %vd(on23 vss) %vd(on24 vss) %vd(on25 vss) %vd(on26 vss)
+ %vd(on27 vss) %vd(on28 vss) %vd(on29 vss) %vd(on30 vss) %vd(on31 vss) %vd(on32 vss) %vd(on33 vss)
+ %vd(on34 vss) %vd(on35 vss) %vd(on36 vss) %vd(on37 vss) %vd(on38 vss) %vd(on39 vss) %vd(on40 vss)
+ %vd(on41 vss) %vd(on42 vss) %vd(on43 vss) %vd(on44 vss) %vd(on45 vss) %vd(on46 vss) %vd(on47 vss)
+ %vd(on48 vss) %vd(on49 vss) %vd(on50 vss) %vd(on51 vss) %vd(on52 vss) %vd(on53 vss) %vd(on54 vss)
+ %vd(on55 vss) %vd(on56 vss) %vd(on57 vss) %vd(on58 vss) %vd(on59 vss) %vd(on60 vss) %vd(on61 vss)
+ %vd(on62 vss) %vd(on63 vss)]
+ ctrl_out

* The delays stand for an input buffer, the clock-to-Q of a sky130_fd_sc_hd
* flip-flop at 1.8 V and its output edge. The XSPICE default of 1 ns is far slower.
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=60p fall_delay=60p
.model ctrl_model d_cosim simulation="$ROOT/build/cosim/ldo_ctrl_cosim.so" delay=350p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p
.ends
