kouplassist-ldo steady: windows at 20 uA, 1 mA and 4 mA
.include $ROOT/ip/assist_core.spice
.include $ROOT/ip/ldo_top.spice

* supply, reference, clock
vsup sup 0 {vdd}
rsup sup sup_l 0.2
lsup sup_l vin 1n
vina_meter vin vina 0
vrefs refs 0 0.6
rref refs vref 1k
vclk clks 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clks clk 50

* controls
ven ens 0 pwl(0 0 200n 0 200.1n {vdd})
ren ens en 50
vtest test 0 0
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* load
iload vout 0 pwl(0 0 200n 0 200.1n 20u 3.2u 20u 3.7u 1m 5u 1m 5.5u 4m)
cflag flag 0 50f

xdut vin vina 0 vout vref clk en test trim4 trim3 trim2 trim1 trim0 flag ldo_top

.control
set num_threads=1
save v(vout) v(flag) v(xdut.above) v(xdut.below)
tran 0.5n 7u
set wr_singlescale
set wr_vecnames
wrdata steady.dat v(vout) v(flag) v(xdut.above) v(xdut.below)
.endc
.end
