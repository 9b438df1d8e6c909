* power_array
.subckt power_array vin vout vgl below above
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15
+ on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31
+ on32 on33 on34 on35 on36 on37 on38 on39 on40 on41 on42 on43 on44 on45 on46 on47
+ on48 on49 on50 on51 on52 on53 on54 on55 on56 on57 on58 on59 on60 on61 on62 on63
+ vss

* quarter-width positions
xu0 vin vout vgl on0 vss power_unit_q
xu1 vin vout vgl on1 vss power_unit_q
xu2 vin vout vgl on2 vss power_unit_q
xu3 vin vout vgl on3 vss power_unit_q

* full-width positions
xu4 vin vout vgl on4 vss power_unit
xu5 vin vout vgl on5 vss power_unit
xu6 vin vout vgl on6 vss power_unit
xu7 vin vout vgl on7 vss power_unit
xu8 vin vout vgl on8 vss power_unit
xu9 vin vout vgl on9 vss power_unit
xu10 vin vout vgl on10 vss power_unit
xu11 vin vout vgl on11 vss power_unit
xu12 vin vout vgl on12 vss power_unit
xu13 vin vout vgl on13 vss power_unit
xu14 vin vout vgl on14 vss power_unit
xu15 vin vout vgl on15 vss power_unit
xu16 vin vout vgl on16 vss power_unit
xu17 vin vout vgl on17 vss power_unit
xu18 vin vout vgl on18 vss power_unit
xu19 vin vout vgl on19 vss power_unit
xu20 vin vout vgl on20 vss power_unit
xu21 vin vout vgl on21 vss power_unit
xu22 vin vout vgl on22 vss power_unit
xu23 vin vout vgl on23 vss power_unit
xu24 vin vout vgl on24 vss power_unit
xu25 vin vout vgl on25 vss power_unit
xu26 vin vout vgl on26 vss power_unit
xu27 vin vout vgl on27 vss power_unit
xu28 vin vout vgl on28 vss power_unit
xu29 vin vout vgl on29 vss power_unit
xu30 vin vout vgl on30 vss power_unit
xu31 vin vout vgl on31 vss power_unit
xu32 vin vout vgl on32 vss power_unit
xu33 vin vout vgl on33 vss power_unit
xu34 vin vout vgl on34 vss power_unit
xu35 vin vout vgl on35 vss power_unit
xu36 vin vout vgl on36 vss power_unit
xu37 vin vout vgl on37 vss power_unit
xu38 vin vout vgl on38 vss power_unit
xu39 vin vout vgl on39 vss power_unit
xu40 vin vout vgl on40 vss power_unit
xu41 vin vout vgl on41 vss power_unit
xu42 vin vout vgl on42 vss power_unit
xu43 vin vout vgl on43 vss power_unit
xu44 vin vout vgl on44 vss power_unit
xu45 vin vout vgl on45 vss power_unit
xu46 vin vout vgl on46 vss power_unit
xu47 vin vout vgl on47 vss power_unit
xu48 vin vout vgl on48 vss power_unit
xu49 vin vout vgl on49 vss power_unit
xu50 vin vout vgl on50 vss power_unit
xu51 vin vout vgl on51 vss power_unit
xu52 vin vout vgl on52 vss power_unit
xu53 vin vout vgl on53 vss power_unit
xu54 vin vout vgl on54 vss power_unit
xu55 vin vout vgl on55 vss power_unit
xu56 vin vout vgl on56 vss power_unit
xu57 vin vout vgl on57 vss power_unit
xu58 vin vout vgl on58 vss power_unit
xu59 vin vout vgl on59 vss power_unit
xu60 vin vout vgl on60 vss power_unit
xu61 vin vout vgl on61 vss power_unit
xu62 vin vout vgl on62 vss power_unit
xu63 vin vout vgl on63 vss power_unit

* proportional pair
xpup vin vout vgl below vss power_unit
xpinv above_n above vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only, minimum
xninv above_n above vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only, minimum
xpdn vin vout vgl above_n vss power_unit

* wire loads along the row
cw_vgl vgl vin 40f
cw_vout vout vss 60f
.ends
