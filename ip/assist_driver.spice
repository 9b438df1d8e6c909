* assist_driver
.subckt assist_driver vina vin vss cmp en test arm vgl vout flag aps_g

* arming condition
xmtp testb test vina vina sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static logic, minimum size
xmtn testb test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmg1p gateb en vina vina sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmg2p gateb arm vina vina sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmg3p gateb testb vina vina sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmg1n gateb en g1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmg2n g1 arm g2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmg3n g2 testb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* arm latch, set by the first low cmp after arming and cleared with gateb
* it keeps a comparator whose bias is still starting, with its output floating high, from firing the aps
xms1p s1 cmp vina vina sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xms2p set gateb s1 vina sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xms1n set cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2n set gateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xml1p l1 set vina vina sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xml2p fire_enb fire_en l1 vina sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xml1n fire_enb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xml2n fire_enb fire_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xml3p l2 gateb vina vina sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xml4p fire_en fire_enb l2 vina sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xml3n fire_en gateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xml4n fire_en fire_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fire path, cmp to aps gate
xmf1p nf cmp vina vina sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand, cmp on the output-side nmos for the fast edge
xmf2p nf fire_en vina vina sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf1n nf cmp f1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf2n f1 fire_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf3p fi nf vina vina sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ taper of about 5 per stage into the switch gate
xmf3n fi nf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the wide pull-up of the last stage on for the release
xmf4p aps_g fi vina vina sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ the rising gate edge turns the switch off, twice the width of the pull-down for the release
xmf4n aps_g fi vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ strong pull-down, the falling gate edge turns the switch on

* auxiliary power switch
* The cascode sits on the vin side, so its source never moves. With the switch on the vin side
* instead, the cascode's source jumped 1.2 V at each firing and its gate capacitance kicked vgl
* up by 0.28 V, which starved the APS and every unit for tens of nanoseconds.
xmsw0 vout aps_g xa vin sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6 $ full-swing switch, wide so that its drop stays small against the cascode's overdrive
xmsw1 vout aps_g xa vin sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xmsw2 vout aps_g xa vin sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xmsw3 vout aps_g xa vin sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xmsw4 vout aps_g xa vin sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xmsw5 vout aps_g xa vin sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xmsw6 vout aps_g xa vin sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xmsw7 vout aps_g xa vin sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xmsw8 vout aps_g xa vin sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xmsw9 vout aps_g xa vin sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xmsw10 vout aps_g xa vin sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xmsw11 vout aps_g xa vin sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xmcas xa vgl vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=948 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode at vgl from the unit's own 2/0.5 finger, 948 fingers are 79 units, 6.8 to 10.4 mA over corners, so a 3 ns release at ff stays under the overshoot row

* flag buffer
xmfl1p cmpb cmp vina vina sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfl1n cmpb cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfl2p flag cmpb vina vina sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the controller's latch and the pin
xmfl2n flag cmpb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

cw_aps_g aps_g vss 10f
cw_xa xa vss 10f
cw_flag flag vss 5f
.ends
