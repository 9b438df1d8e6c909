* assist_comp
* Asynchronous comparator: fires (cmp high) while inp (tap_ast) is below inn (vref_ss).
* The tail has three parts. A static part, mirrored from ib_ast, never turns off, so the output
* is set by the inputs at every bias the coupled gate can reach. A dynamic part on vtg, which CP
* couples to vout, grows exponentially on a fast fall of vout. A boost part, on while the APS
* gate aps_g is low, keeps the comparator at tens of microamps while it fires, so it lets go
* within a few nanoseconds of vout rising back through the threshold. Nothing here depends on
* arm or test, so test mode biases the comparator exactly as operation does.
.subckt assist_comp vina vss inp inn vout ib_ast aps_g cmp

* bias diode, vbp_a is ib_ast's own node
xmbias ib_ast ib_ast vina vina sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for the 0.25 to 0.33 uA of ib_ast, weak inversion

* dynamic tail gate: mrc restores vtg to vbp_a, cp couples vout into it
xmrc vtg vss ib_ast vina sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate at vss, 100 to 500 kohm, restores vtg in 25 to 125 ns, long against the 2 to 10 ns of a firing
xcp vout vtg sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pf, large against the tail gates so vtg follows vout almost 1:1

* tail
xmts tail ib_ast vina vina sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ static part, one diode, on whatever vtg does
xmtd0 tail vtg vina vina sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dynamic part, four diodes at rest: two gave 7 ns of delay at tt, four 4.1 ns
xmtd1 tail vtg vina vina sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtd2 tail vtg vina vina sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtd3 tail vtg vina vina sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtb tail boostg vina vina sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ boost part, tens of microamps while the aps is on

* input pair, body at vina so the tail node's swing does not move the thresholds
xmin_p o2 inp tail vina sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 um2 a side for the offset, small enough that its gate charge does not eat the boosted tail
xmin_n d2 inn tail vina sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror load, o2 is the only high-impedance node
xmd2 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um2 against the mirror's share of the offset
xmn2 o2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* xmclamp holds o2 within a threshold of d2 instead of letting it rise towards vina, which had
* driven xmin_p backwards and stretched the release. While the aps is on, xmcl1 holds o2 a few
* hundred millivolts above the second stage's trip, so it has little to fall at release. Its switch
* xmcl2 closes only once the aps gate is low, when the boost tail is on; switched by cmp itself it
* pulled o2 back below the trip before the boost arrived, and the dc trip moved 21 mV. A source into d2 gated
* by the aps gate, tried in its place, released as fast but let go with vout held 50 mV below the
* threshold, because its current outweighed the pair's share of the boosted tail.
xmclamp d2 d2 o2 o2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts only once o2 is a threshold above d2
xmcl1 o2 o2 ocl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ w/l a 48th of xmb1n, so o2 settles well above the trip; at l=1 the aps let go at ss with vout held at 1.10 V
xmcl2 ocl apson vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum; on the o2 side it added its drop to the clamp and the release took 3.8 ns at ss

* second stage, a current comparison
* The pull-up is a static copy of ib_ast, never the coupled gate, so ob is set by o2 at any vtg.
* While the aps is on, xmpb adds a few microamps so ob rises within a nanosecond at release.
xmb1n ob o2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ten times the mirror's w/l, so ob trips with o2 near 0.35 V, half-way to d2, and o2 swings less
xmpr ob ib_ast vina vina sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one diode's current
xmpb ob aps_g vina vina sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tens of microamps, well below what xmb1n sinks with o2 clamped high; at l=4 the release took 3.6 ns at ss
xmb2p cmp ob vina vina sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmai apson aps_g vina vina sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ apson, minimum logic
xman apson aps_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbgn boostg apson vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbgp boostg vss vina vina sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbg boostg vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xmb2n cmp ob vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

cw_vtg vtg vss 2f
cw_cmp cmp vss 3f
.ends
