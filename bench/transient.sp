kouplassist-ldo transient: wake-up at 20 uA, then 20 uA to 4 mA in 2 ns, 2 us after en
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
iload vout 0 pwl(0 0 200n 0 200.1n 20u 2.2u 20u 2.202u 4m)
cflag flag 0 50f

xdut vin vina 0 vout vref clk en test trim4 trim3 trim2 trim1 trim0 flag ldo_top

.control
set num_threads=1
save v(vout) v(flag) v(xdut.vgl) v(xdut.arm) v(xdut.above) v(xdut.below)
tran 0.5n 5.2u
set wr_singlescale
set wr_vecnames
wrdata transient.dat v(vout) v(flag) v(xdut.vgl) v(xdut.arm) v(xdut.above) v(xdut.below)
.endc
.end
