* power_unit_q
.subckt power_unit_q vin vout vgl on vss
xpdrv gate on vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the gate to vin, minimum
xndrv gate on vgl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpow vout gate vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three replica fingers, a quarter of power_unit, mult as there
.ends
