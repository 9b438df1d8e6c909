* soft_start
.subckt soft_start vin vref en vref_ss vss

* enable inverter
xmip enb en vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xmin enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic

* start delay
* The ramp waits about 70 ns for vgl, which settles in 40 to 140 ns over corners. Its slope
* starts at zero, so the units carry little current until vgl has settled. en low clears it.
xrd en end vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kohm
xcd end vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pf
xmdclr end enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the delay while disabled
xmd1p ssb end vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channels limit the crowbar current on the slow edge
xmd1n ssb end vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd2p ss_on ssb vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd2n ss_on ssb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* two-pole rc
* The loop adds one unit a clock, so vout can follow a target whose acceleration stays below
* one unit's slope per clock. The large first capacitor behind a small resistor keeps the two
* poles near 270 and 90 ns with little interaction, which holds the start gentle without a
* long tail, and the last capacitor stays at 4 pf against the dead-zone comparators' kick.
xr1 vref mid1 vss sky130_fd_pr__res_high_po w=1 l=30 $ about 10 kohm
xmser mid1 ss_on mid2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, opens the path from vref while en is low
xc1 mid2 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf
xr2 mid2 vref_ss vss sky130_fd_pr__res_high_po w=1 l=90 $ about 30 kohm
xc2 vref_ss vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pf
xmsh1 mid2 ssb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ both nodes held at vss until the ramp starts
xmsh2 vref_ss ssb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends soft_start
