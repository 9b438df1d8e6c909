assist release: vout falls at 20 mV/ns until the comparator fires, then rises at 45 mV/ns

* vout is an ideal source through the real ladder and capacitors. It holds 1.2 V until 2.2 us,
* 2 us after en as in the load-step run, then falls at 20 mV/ns; once cmp is high it rises at
* 45 mV/ns, the APS's fastest slope against 4 mA, and stops at 1.30 V. delay_ns runs from the
* falling crossing of 1.150 V to cmp; release_ns from the rising crossing of 1.150 V to the APS
* gate back within 10 % of vin. The run ends 200 ns after the ramp so a comparator that holds
* the APS on, or fires again with vout at 1.30 V, shows in refires.

* supplies
vsup vsup 0 {vdd}
rsup vsup vsup1 0.2
lsup vsup1 vin 1n
vsupa vsupa 0 {vdd}
rsupa vsupa vsupa1 0.2
lsupa vsupa1 vina 1n

* reference, bias and soft start
vrefs vrefs 0 0.6
rref vrefs vref 1k
xbias vin vref en vgl vgl_aps ib_ast 0 drive_bias
xss vin vref en vgl vref_ss 0 soft_start

* controls, code 16, armed 1 us after en like the controller
ven en 0 pwl(0 0 200n 0 200.1n {vdd})
varm arm 0 pwl(0 0 1.2u 0 1.2001u {vdd})
vtest test 0 0
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* fired latch: s rises within about 0.1 ns once cmp is high after the ramp starts, and stays
bs 0 s i = ((time > 2.2u) && (v(xcore.cmp) > 0.5*v(vsup))) ? 1e-2*(1.0 - v(s)) : 0
cs s 0 1p
rs s 0 1e12
* vout: 1 nF integrator, -20 mV/ns before the firing, +45 mV/ns after it up to 1.30 V
bramp 0 vx i = (time > 2.2u) ? ((v(s) > 0.5) ? ((v(vx) < 1.3) ? 45e-3 : 0) : -20e-3) : 0
cx vx 0 1n
rx vx v12 1e9
v12 v12 0 1.2
evout vout 0 vx 0 1

xcore vin vina 0 vout vref_ss ib_ast vgl_aps en test arm trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo flag assist_core
cflag flag 0 30f

.include $ROOT/ip/assist_core.spice

.control
set num_threads=1
save i(vsupa) v(vout) v(xcore.cmp) v(xcore.aps_g) v(flag) v(vin) v(vina) v(s) v(xcore.xcomp.vtg) v(xcore.xcomp.o2) v(xcore.xcomp.ob) v(ib_ast)
tran 0.05n 2.4u
meas tran vsupply find v(vina) at=2.19u
meas tran tfall when v(vout)=1.15 td=2.2u fall=1
meas tran tcmp when v(xcore.cmp)='vsupply/2' td=2.2u rise=1
meas tran trise when v(vout)=1.15 td=2.2u rise=1
meas tran trel when v(xcore.aps_g)='0.9*vsupply' td=trise rise=1
meas tran vpeak max v(vout) from=2.2u to=2.4u
meas tran iq_vina avg i(vsupa) from=2.1u to=2.2u
let delay_ns = (tcmp - tfall)*1e9
let release_ns = (trel - trise)*1e9
let iq_ua = -iq_vina*1e6
* firings after the release, with vout at 1.30 V
let n = length(time)
let fired = v(xcore.cmp) gt vsupply/2
let late = time[1,n-1] gt (trel + 5n)
let refires = mean((fired[1,n-1] gt fired[0,n-2])*late)*(n-1)
print delay_ns release_ns refires iq_ua
.endc
.end
