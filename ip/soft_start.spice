* soft_start
.subckt soft_start vin vref en vgl vref_ss vss

* enable inverter
xmip enb en vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xmin enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic

* start delay
* The ramp waits about 70 ns after en. Its tail current comes from vgl, so it cannot run
* ahead of the units while vgl is still settling (40 to 140 ns over corners).
xrd en end vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kohm
xcd end vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pf
xmdclr end enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the delay while disabled
xmd1p ssb end vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channels limit the crowbar current on the slow edge
xmd1n ssb end vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd2p ss_on ssb vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd2n ss_on ssb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* end delay, about 1.6 us
xre en ende vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ about 1 megohm
xce ende vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ 2.3 pf
xmeclr ende enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme1p doneb ende vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xme1n doneb ende vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xme2p done doneb vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xme2n done doneb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ramp enable, from the start delay to the end delay
xmn1p ramp_offb ss_on vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn2p ramp_offb doneb vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn1n ramp_offb ss_on n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn2n n1 doneb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* slew-limited follower
* The loop adds one unit a clock, so vout can follow a target whose slope grows by less
* than a unit's worth per clock. A follower whose output slews at its tail current into a
* fixed capacitor gives a straight ramp that needs about three units at every corner,
* because the tail is a fraction of a unit on vgl and the capacitor tracks the output MIM.
xmt tsrc vgl vin vin sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 4.5 uA at tt, a half unit finger scaled
xmts tail ramp_offb tsrc vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, drain side so it adds no source drop
xm1 d1 vref tail vin sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion, low vsg keeps the tail saturated at ss
xm2 x x tail vin sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 x d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcx x vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pf

* end of the ramp
* vref is switched straight onto the ramp node once the ramp is over, so the follower's
* offset leaves the regulated level, and the follower's tail stops.
xmbyp vref done x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* corner rounding
xr2 x vref_ss vss sky130_fd_pr__res_high_po w=1 l=75 $ about 25 kohm, 100 ns with xc2
xc2 vref_ss vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pf, against the dead-zone comparators' kick
xmsh1 x ssb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ both nodes held at vss until the ramp starts
xmsh2 vref_ss ssb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends soft_start
