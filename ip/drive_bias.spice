* drive_bias
.subckt drive_bias vin vref en vgl ib_ast vss

* enable inverter
xpinv enb en vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only, minimum
xninv enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only, minimum

* tail bias, resistor-fed diode
xpbias bp bp vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt leaves about 0.8 V across the resistor at ss
xrbias bp nb vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ about 1 uA at tt, short enough for a fast start
xnbsw nb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ its resistance is far below 1 % of xrbias
xpbup bp en vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum

* ota
xptail tail bp vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with the diode
xpin1 d1 vref tail vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small w/l raises the tail, so the output reaches the pass gate
xpin2 g s tail vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xpin1
xnl1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for output resistance
xnl2 g d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xnl1
xcc g vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ dominant pole, kept small for the start-up slew

* g waits at vin while disabled, so the resistor current overshoots at enable and vgl slews faster
xpgpre g en vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum

* vref across the resistor
xnpass dp g s vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ deep weak inversion, lowest gate voltage for the ota headroom
xrref s rb vss sky130_fd_pr__res_high_po w=0.35 l=528 $ 1.15 uA at tt, sets the unit current
xnrsw rb en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, its resistance is under 0.1 % of xrref

* mirrors down to vgl, because vgl is as low as 0.2 V at ss and leaves no room for the resistor below it
xpa dp dp vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt and weak inversion keep the pass drain above s at ss
xpaup dp en vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum
xpb nd dp vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xpa, long against its larger drain voltage
xnb nd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion finger shared with xnc
xndoff nd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum
xnc0 vgl nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight fingers of xnb, saturated at 0.2 V
xnc1 vgl nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc2 vgl nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc3 vgl nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc4 vgl nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc5 vgl nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc6 vgl nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc7 vgl nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnast ib_ast nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.24 to 0.35 uA over the corners

* unit replica and vgl
xrep vgl vgl vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of the unit, which has twelve
xcdec vgl vin sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF, so vgl settles within 300 ns with the assist cascode on it
xpvgl vgl en vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum

* start-up boost: sinks vgl hard while the replica is starved, which happens only while vgl is far above its target
xpsense z vgl vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1/20 of the replica
xnsense z nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about half of xpsense at the target
xpzup z en vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum
xpbi boost z vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only, minimum
xnbi boost z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only, minimum
xnboost vgl boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=1 limits the boost current
.ends
