* dz_comp
.subckt dz_comp vin clk en inp inn out vss

* enable inverter
xmei enb en vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmein enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clock gate and buffer, ck high resets the latch
* ckb is nor(clk, enb), so with en low ck rests high and nothing inside switches. The disabling
* pfet sits on the vin side of the stack and is long, so that its leakage stays in the nanoamps at ff.
xmc1a ckm enb vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long against leakage at 85 c
xmc1b ckb clk ckm vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc1c ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc1d ckb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc2p ck ckb vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 2.9 um of gate, small for dynamic current
xmc2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* bias
* The enable switch sits at the top of the resistor, so the string rests at vss while disabled and
* the bias starts within about 30 ns of en. It is an lvt nfet because pb sits near 0.75 V at ss.
xmbe rb0 en pb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, passes pb at ss with en at 1.5 v
xrb0 rb0 rb1 vss sky130_fd_pr__res_high_po w=0.35 l=650 $ 2.6 megohm in four, about 0.43 ua at tt
xrb1 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=650
xrb2 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=650
xrb3 rb3 vss vss sky130_fd_pr__res_high_po w=0.35 l=650
xmboff pb en vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the mirror off while disabled
xmpb pb pb vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate area for a fast start, 65 mv above vdsat at ss
xmpt0 ptail pb vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six copies, 2.6 ua tail at tt
xmpt1 ptail pb vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt2 ptail pb vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt3 ptail pb vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt4 ptail pb vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt5 ptail pb vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preamplifier
* A static pmos pair with resistor loads takes the inputs, so the latch's kickback lands on the two
* load nodes as common mode. Its gain of 7 to 10 keeps the latch's offset near 1 mv at the input and
* gives the latch some tens of millivolts to decide on, which the simulator resolves at its default
* tolerances. The load time constant is 8 to 13 ns.
xmp1a gn inp ptail vin sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 96 um2 a side for 1.4 mv sigma, wide for weak inversion and headroom at ss
xmp1b gn inp ptail vin sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmp2a gp inn ptail vin sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmp2b gp inn ptail vin sky130_fd_pr__pfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.6 ps=32.6
xrl1 gn hn vss sky130_fd_pr__res_high_po w=0.35 l=470 $ about 470 kohm, output common mode 0.36 to 0.73 v over the corners
xrl2 gp hp vss sky130_fd_pr__res_high_po w=0.35 l=470

* hysteresis
* The latch's kick leaves the next decision leaning the other way, so on a slow ramp the output
* alternated over about 0.3 mv of input. The foot of the winning side's load is shorted, which gives
* 0.6 mv of hysteresis at the input at every corner.
xrh1 hn vss vss sky130_fd_pr__res_high_po w=0.35 l=3 $ about 3.7 kohm, head included
xrh2 hp vss vss sky130_fd_pr__res_high_po w=0.35 l=3
xmh1 hn q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few hundred ohms against the 3.7 kohm
xmh2 hp qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* strongarm, pmos input, evaluates while ck is low
xmt tail ck vin vin sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ long against leakage while disabled
xm1a d1 gp tail vin sky130_fd_pr__pfet_01v8_lvt w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 mv sigma, a tenth of it at the input
xm2a d2 gn tail vin sky130_fd_pr__pfet_01v8_lvt w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3 o1 o2 d1 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length for the decision time at ss
xm4 o2 o1 d2 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 o1 o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to vss while ck is high
xmr1 o1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr2 o2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr3 d1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears the input drains to remove memory
xmr4 d2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverters
* Equal, state-independent loads on o1 and o2, so the latch's state cannot bias the next decision.
* Both outputs rise together before the latch splits them, so the first inverters trip near three
* quarters of vin to keep that common rise from setting and resetting the latch at once.
xmi1p s1b o2 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ skewed high, so only the winner's full swing trips it
xmi1n s1b o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2p r1b o1 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi2n r1b o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmj1p s1 s1b vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ off while disabled, long against leakage
xmj1n s1 s1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset held while disabled, r1 is nand(r1b, en)
xmj2p r1 r1b vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmj2q r1 en vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmj2n r1 r1b rn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmj2m rn en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* nor sr latch, s1 high sets, r1 high resets
xml1p l1 r1 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml2p q qb l1 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml1n q r1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xml2n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xml3p l2 s1 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml4p qb q l2 vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml3n qb s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xml4n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* output buffer
xmo1p outb q vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo1n outb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmo2p out outb vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the proportional unit and the controller, long against leakage
xmo2n out outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dz_comp
