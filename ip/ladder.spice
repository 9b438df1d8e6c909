* ladder
.subckt ladder vin vss vout trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo tap_ast

* string, 1.2 megohm, 1 ua at vout 1.2 v
xrbot0 vss bot1 vss sky130_fd_pr__res_high_po w=0.35 l=98.710 $ vss to tap_hi, 0.6 v at vout 1.21 v
xrbot1 bot1 bot2 vss sky130_fd_pr__res_high_po w=0.35 l=98.710
xrbot2 bot2 bot3 vss sky130_fd_pr__res_high_po w=0.35 l=98.710
xrbot3 bot3 bot4 vss sky130_fd_pr__res_high_po w=0.35 l=98.710
xrbot4 bot4 bot5 vss sky130_fd_pr__res_high_po w=0.35 l=98.710
xrbot5 bot5 tap_hi vss sky130_fd_pr__res_high_po w=0.35 l=98.710
xrdz0 tap_hi tap_lo vss sky130_fd_pr__res_high_po w=0.35 l=9.083 $ 20 mv dead zone
xrgap0 tap_lo t0 vss sky130_fd_pr__res_high_po w=0.35 l=7.320 $ tap_lo to the code 0 tap
xrt0 t0 t1 vss sky130_fd_pr__res_high_po w=1.41 l=2.200 $ wide body so each 1.5 mv step is mostly body, not contact head
xrt1 t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=2.209
xrt2 t2 t3 vss sky130_fd_pr__res_high_po w=1.41 l=2.218
xrt3 t3 t4 vss sky130_fd_pr__res_high_po w=1.41 l=2.226
xrt4 t4 t5 vss sky130_fd_pr__res_high_po w=1.41 l=2.235
xrt5 t5 t6 vss sky130_fd_pr__res_high_po w=1.41 l=2.244
xrt6 t6 t7 vss sky130_fd_pr__res_high_po w=1.41 l=2.253
xrt7 t7 t8 vss sky130_fd_pr__res_high_po w=1.41 l=2.262
xrt8 t8 t9 vss sky130_fd_pr__res_high_po w=1.41 l=2.271
xrt9 t9 t10 vss sky130_fd_pr__res_high_po w=1.41 l=2.280
xrt10 t10 t11 vss sky130_fd_pr__res_high_po w=1.41 l=2.289
xrt11 t11 t12 vss sky130_fd_pr__res_high_po w=1.41 l=2.298
xrt12 t12 t13 vss sky130_fd_pr__res_high_po w=1.41 l=2.307
xrt13 t13 t14 vss sky130_fd_pr__res_high_po w=1.41 l=2.316
xrt14 t14 t15 vss sky130_fd_pr__res_high_po w=1.41 l=2.326
xrt15 t15 t16 vss sky130_fd_pr__res_high_po w=1.41 l=2.335
xrt16 t16 t17 vss sky130_fd_pr__res_high_po w=1.41 l=2.344
xrt17 t17 t18 vss sky130_fd_pr__res_high_po w=1.41 l=2.353
xrt18 t18 t19 vss sky130_fd_pr__res_high_po w=1.41 l=2.363
xrt19 t19 t20 vss sky130_fd_pr__res_high_po w=1.41 l=2.372
xrt20 t20 t21 vss sky130_fd_pr__res_high_po w=1.41 l=2.381
xrt21 t21 t22 vss sky130_fd_pr__res_high_po w=1.41 l=2.391
xrt22 t22 t23 vss sky130_fd_pr__res_high_po w=1.41 l=2.400
xrt23 t23 t24 vss sky130_fd_pr__res_high_po w=1.41 l=2.410
xrt24 t24 t25 vss sky130_fd_pr__res_high_po w=1.41 l=2.419
xrt25 t25 t26 vss sky130_fd_pr__res_high_po w=1.41 l=2.429
xrt26 t26 t27 vss sky130_fd_pr__res_high_po w=1.41 l=2.439
xrt27 t27 t28 vss sky130_fd_pr__res_high_po w=1.41 l=2.448
xrt28 t28 t29 vss sky130_fd_pr__res_high_po w=1.41 l=2.458
xrt29 t29 t30 vss sky130_fd_pr__res_high_po w=1.41 l=2.468
xrt30 t30 t31 vss sky130_fd_pr__res_high_po w=1.41 l=2.477
xrtop0 t31 top1 vss sky130_fd_pr__res_high_po w=0.35 l=93.078 $ code 31 tap to vout
xrtop1 top1 top2 vss sky130_fd_pr__res_high_po w=0.35 l=93.078
xrtop2 top2 top3 vss sky130_fd_pr__res_high_po w=0.35 l=93.078
xrtop3 top3 top4 vss sky130_fd_pr__res_high_po w=0.35 l=93.078
xrtop4 top4 top5 vss sky130_fd_pr__res_high_po w=0.35 l=93.078
xrtop5 top5 vout vss sky130_fd_pr__res_high_po w=0.35 l=93.078

* compensation across the string
* Both capacitors meet at t16, so fast edges reach the taps without crossing the 44 kohm of the
* middle section, whose taps then settle from t16 within about 10 ns. The ratio matches 0.6/1.15
* with the dead-zone comparators' input filters and this schematic's wire loads counted in; the
* drawn ladder's tap wiring lowers it (doc/failures.md, drawn core in the whole circuit).
xctop vout t16 sky130_fd_pr__cap_mim_m3_1 w=36.2 l=36.2 $ 2.62 pf
xcbot t16 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2.0 pf, plus about 0.4 pf of comparator filters

* trim inverters
xip0 trim0b trim0 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, only sets the tree's complement gates
xin0 trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip1 trim1b trim1 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin1 trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip2 trim2b trim2 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin2 trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip3 trim3b trim3 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin3 trim3b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip4 trim4b trim4 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin4 trim4b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap tree, code 0 picks t0, code 31 picks t31
xtn0 t0 trim0b s0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, the tree carries only dc
xtp0 t0 trim0 s0_0 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn1 t1 trim0 s0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp1 t1 trim0b s0_0 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn2 t2 trim0b s0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp2 t2 trim0 s0_1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn3 t3 trim0 s0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp3 t3 trim0b s0_1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn4 t4 trim0b s0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp4 t4 trim0 s0_2 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn5 t5 trim0 s0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp5 t5 trim0b s0_2 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn6 t6 trim0b s0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp6 t6 trim0 s0_3 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn7 t7 trim0 s0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp7 t7 trim0b s0_3 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn8 t8 trim0b s0_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp8 t8 trim0 s0_4 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn9 t9 trim0 s0_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp9 t9 trim0b s0_4 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn10 t10 trim0b s0_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp10 t10 trim0 s0_5 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn11 t11 trim0 s0_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp11 t11 trim0b s0_5 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn12 t12 trim0b s0_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp12 t12 trim0 s0_6 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn13 t13 trim0 s0_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp13 t13 trim0b s0_6 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn14 t14 trim0b s0_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp14 t14 trim0 s0_7 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn15 t15 trim0 s0_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp15 t15 trim0b s0_7 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn16 t16 trim0b s0_8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp16 t16 trim0 s0_8 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn17 t17 trim0 s0_8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp17 t17 trim0b s0_8 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn18 t18 trim0b s0_9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp18 t18 trim0 s0_9 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn19 t19 trim0 s0_9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp19 t19 trim0b s0_9 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn20 t20 trim0b s0_10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp20 t20 trim0 s0_10 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn21 t21 trim0 s0_10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp21 t21 trim0b s0_10 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn22 t22 trim0b s0_11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp22 t22 trim0 s0_11 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn23 t23 trim0 s0_11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp23 t23 trim0b s0_11 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn24 t24 trim0b s0_12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp24 t24 trim0 s0_12 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn25 t25 trim0 s0_12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp25 t25 trim0b s0_12 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn26 t26 trim0b s0_13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp26 t26 trim0 s0_13 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn27 t27 trim0 s0_13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp27 t27 trim0b s0_13 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn28 t28 trim0b s0_14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp28 t28 trim0 s0_14 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn29 t29 trim0 s0_14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp29 t29 trim0b s0_14 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn30 t30 trim0b s0_15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp30 t30 trim0 s0_15 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn31 t31 trim0 s0_15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp31 t31 trim0b s0_15 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn32 s0_0 trim1b s1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp32 s0_0 trim1 s1_0 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn33 s0_1 trim1 s1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp33 s0_1 trim1b s1_0 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn34 s0_2 trim1b s1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp34 s0_2 trim1 s1_1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn35 s0_3 trim1 s1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp35 s0_3 trim1b s1_1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn36 s0_4 trim1b s1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp36 s0_4 trim1 s1_2 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn37 s0_5 trim1 s1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp37 s0_5 trim1b s1_2 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn38 s0_6 trim1b s1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp38 s0_6 trim1 s1_3 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn39 s0_7 trim1 s1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp39 s0_7 trim1b s1_3 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn40 s0_8 trim1b s1_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp40 s0_8 trim1 s1_4 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn41 s0_9 trim1 s1_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp41 s0_9 trim1b s1_4 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn42 s0_10 trim1b s1_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp42 s0_10 trim1 s1_5 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn43 s0_11 trim1 s1_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp43 s0_11 trim1b s1_5 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn44 s0_12 trim1b s1_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp44 s0_12 trim1 s1_6 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn45 s0_13 trim1 s1_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp45 s0_13 trim1b s1_6 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn46 s0_14 trim1b s1_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp46 s0_14 trim1 s1_7 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn47 s0_15 trim1 s1_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp47 s0_15 trim1b s1_7 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn48 s1_0 trim2b s2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp48 s1_0 trim2 s2_0 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn49 s1_1 trim2 s2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp49 s1_1 trim2b s2_0 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn50 s1_2 trim2b s2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp50 s1_2 trim2 s2_1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn51 s1_3 trim2 s2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp51 s1_3 trim2b s2_1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn52 s1_4 trim2b s2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp52 s1_4 trim2 s2_2 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn53 s1_5 trim2 s2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp53 s1_5 trim2b s2_2 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn54 s1_6 trim2b s2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp54 s1_6 trim2 s2_3 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn55 s1_7 trim2 s2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp55 s1_7 trim2b s2_3 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn56 s2_0 trim3b s3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp56 s2_0 trim3 s3_0 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn57 s2_1 trim3 s3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp57 s2_1 trim3b s3_0 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn58 s2_2 trim3b s3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp58 s2_2 trim3 s3_1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn59 s2_3 trim3 s3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp59 s2_3 trim3b s3_1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn60 s3_0 trim4b tap_ast vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp60 s3_0 trim4 tap_ast vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn61 s3_1 trim4 tap_ast vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp61 s3_1 trim4b tap_ast vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* divider at the comparator input
* tap_ast sees vout through these at speed, and the tree only restores the dc level
* The fast ratio matches the dc ratio, so the two capacitors carry equal currents and put none
* into the tree. A fast ratio of 0.75 fired 0.5 ns sooner but pushed 85 uA into the string at each
* 45 mV/ns rise of vout, which lifted tap_hi and shed units, and left tap_ast high-passed, so
* the threshold still sat low microseconds after the soft-start ramp.
xcast_hi vout tap_ast sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58 $ 0.5 pf, large against the input pair's gate
xcast_lo tap_ast vss sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2 $ 0.41 pf, with about 40 ff of the pair's gate sets the fast ratio to 0.6/1.15

* wire loads
cw_tap_ast tap_ast vss 3f
cw_tap_hi tap_hi vss 2f
cw_tap_lo tap_lo vss 2f
.ends
