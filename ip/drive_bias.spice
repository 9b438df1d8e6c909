* drive_bias
.subckt drive_bias vin vref en vgl vgl_aps ib_ast vss

* enable inverter
xpinv enb en vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only, minimum
xninv enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only, minimum

* tail bias, resistor-fed diode
xpbias bp bp vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 uA at tt, weak inversion keeps the tail's vdsat small at ss
xrbias bp nb vss sky130_fd_pr__res_high_po w=0.35 l=650 $ short, so that bp settles within the boost
xnbsw nb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, under 1 % of xrbias
xpbup bp en vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum

* error amplifier, vref against the replica tap
xtail tail bp vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two copies of xpbias
xinref y vref tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 32 um2 for about 2 mV of offset, body on the tail for headroom at ss
xintap x tap tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xinref
xloady y y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=20 mult=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small fingers, so y follows within the start-up
xsinkx x y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=19 mult=19 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 19 of 20 fingers, x keeps a twentieth of its side for xdiodex
xdiodex x x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger of xsink
xnxoff x enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum

* vgl output stage
* The units' gates dump about 0.05 pC each into vgl when they turn on. xdecap takes the edge and
* xsink, which can sink tens of times its standing current, takes the average.
xsink vgl x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=40 mult=40 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 40 fingers of xdiodex, saturated at vgl of 0.2 V
xpullup vgl bp vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ standing current of xsink, two copies of xpbias
xpvgl vgl en vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum
xdecap vin vgl vin vin sky130_fd_pr__pfet_01v8 w=5 l=2 m=240 mult=240 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 20 pF to vin, l=2 keeps its channel fast

* unit replica at the unit's own drain voltage, twice vref
xreplica rd vgl vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two unit fingers, for less mismatch than one
xrtop rd sense vss sky130_fd_pr__res_high_po w=0.69 l=36.05 $ four equal pieces of 17.5 kohm, 17 uA at tt
xrupper sense tap vss sky130_fd_pr__res_high_po w=0.69 l=36.05
xrlower tap low vss sky130_fd_pr__res_high_po w=0.69 l=36.05
xrbottom low vss vss sky130_fd_pr__res_high_po w=0.69 l=36.05

* aps copy of vgl
xraps vgl vgl_aps vss sky130_fd_pr__res_high_po w=5.73 l=4 $ about 300 ohm, fast enough that vgl_aps settles with vgl
xdecapaps vin vgl_aps vin vin sky130_fd_pr__pfet_01v8 w=5 l=2 m=1160 mult=1160 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 95 pF, so the 0.7 pC that the aps cascode's gate takes at ff moves it under 10 mV
xpvgla vgl_aps en vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum

* start-up boost
* z is charged while en is low and pulls both rails down hard from enable until the replica carries
* between half and 85 % of its current. It then stays low until en falls again, so the boost runs once.
xdetect z sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at three quarters of rd
xzkeep z zb zkeep vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, off once z has fallen
xzlimit zkeep bp vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ limits the keeper to a twentieth of xpbias
xzpre z en vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum
xnandpz zb z vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only, minimum
xnandpe zb en vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandnz zb z zn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandne zn en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbinvp boost zb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.5 against its leakage at ff while en is low
xbinvn boost zb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboost vgl boost vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ width in proportion to the rail's capacitance, so vgl and vgl_aps fall together
xboostaps vgl_aps boost vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58

* assist comparator bias
xpast na vgl vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follows the unit current, 0.25 to 0.33 uA over the corners
xnad na na vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnast ib_ast na vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with xnad
.ends
