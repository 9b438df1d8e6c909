* assist_comp
.subckt assist_comp vina vss inp inn vout ib_ast arm cmp

* arm inverter
xmai armb arm vina vina sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xman armb arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vbp_a diode and rc boost
xmbias ib_ast ib_ast vina vina sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrc vtg vss ib_ast vina sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp vout vtg sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* hold until armed
* A transmission gate, because a lone pfet is nearly off at ss once vbp_a sits below 0.9 V.
xmholdp vtg arm ib_ast vina sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholdn vtg armb ib_ast vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The soft start pushes about 0.24 pC through cp into vbp_a, which ib_ast alone takes
* microseconds to remove. This sink adds about one ib_ast while arm is low, so vbp_a sits
* below its armed level and recovers upward once armed. A stronger sink moves the trip
* point in test mode, where arm stays low.
xmsink1 ib_ast armb sink1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsink2 sink1 armb sink2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsink3 sink2 armb sink3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsink4 sink3 armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail, twice the diode
xmtail0 tail vtg vina vina sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail1 tail vtg vina vina sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
xmin_p o2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmin_n d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror load, o2 is the only high-impedance node
xmd2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn2 o2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output buffer
* The first stage compares currents rather than levels. Its pull-down matches two copies of xmd2
* and its pull-up is one tail unit, so o2 trips near the level of d2 at every corner and bias.
xmb1p ob vtg vina vina sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb1n ob o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2p cmp ob vina vina sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmb2n cmp ob vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

cw_vtg vtg vss 2f
cw_cmp cmp vss 3f
.ends
