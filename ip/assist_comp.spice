* assist_comp
.subckt assist_comp vina vss inp inn vout ib_ast arm cmp

* tail bias, ib_ast is the vbp_a diode node
xmbias ib_ast ib_ast vina vina sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit of the tail mirror, the tail carries twice ib_ast
xmrc vtg vss ib_ast vina sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.85 megohm at tt, with cp a 0.2 us high-pass
xmhold vtg arm ib_ast vina sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the tail gate at vbp_a until arm
xcp vout vtg sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pf
xmtail1 tail vtg vina vina sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ two copies of the diode, near weak inversion to several ua, l 0.5 against dibl
xmtail2 tail vtg vina vina sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input pair
xmin_p d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ w/l 16, body at the source for headroom at 1.5 v
xmin_n d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* symmetric load
xmd1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small gates for a fast diode pole
xmd2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmm1 pm d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpm pm pm vina vina sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ratios are whole copies of the unit, because narrow pfets and nfets in weak inversion do not scale with width
xmup1 o2 pm vina vina sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ twice the inp-side current into o2
xmup2 o2 pm vina vina sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdn1 o2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ twice the inn-side current out of o2
xmdn2 o2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output buffer
xmb1p ob o2 vina vina sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up puts the trip point low, so o2 swings less
xmb1n ob o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2p cmp ob vina vina sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmb2n cmp ob vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

cw_vtg vtg vss 2f
cw_cmp cmp vss 3f
.ends
