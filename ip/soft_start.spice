* soft_start
.subckt soft_start vin vref en vref_ss vss

* enable inverter
xmip enb en vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xmin enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic

* start delay
* The ramp waits about 250 ns for vgl to settle, because a code counted up against units that
* cannot yet conduct overshoots vout by far more than the dead zone. en low clears it at once.
xrd en end vss sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kohm
xcd end vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pf
xmdclr end enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the delay while disabled
xmd1p ssb end vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channels limit the crowbar current on the slow edge
xmd1n ssb end vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd2p ss_on ssb vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd2n ss_on ssb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* two-pole rc
* The second pole starts the ramp with zero slope, so the loop, which can add only one unit
* a clock, tracks it from code zero instead of lagging and then overshooting. Both capacitors
* are 4 pf, because the dead-zone comparators kick vref_ss at every clock edge.
xr1 vref mid1 vss sky130_fd_pr__res_high_po w=1 l=66 $ about 22 kohm with the source
xmser mid1 ss_on mid2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, opens the path from vref while en is low
xc1 mid2 vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pf
xr2 mid2 vref_ss vss sky130_fd_pr__res_high_po w=1 l=68 $ about 22 kohm, poles near 230 and 35 ns
xc2 vref_ss vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pf
xmsh1 mid2 ssb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ both nodes held at vss until the ramp starts
xmsh2 vref_ss ssb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends soft_start
