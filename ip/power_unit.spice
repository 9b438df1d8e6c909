* power_unit
.subckt power_unit vin vout vgl on vss
xpdrv gate on vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the gate to vin, minimum
xndrv gate on vgl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Copies made with m share one mismatch draw, and mult scales that draw down to the spread of twelve
* separate fingers. Twelve separate instances ran eight times slower in the array.
xpow vout gate vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twelve replica fingers, l=0.5 trades 0.3 V saturation against gate charge
.ends
