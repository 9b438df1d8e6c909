assist core alone, flag on a 20 mV/ns fall of vout

* supplies and bias
vsup vin 0 {vdd}
vsupa vina 0 {vdd}
vref vref_ss 0 0.6
ibias ib_ast 0 0.3u
vgl vgl 0 0.4

* controls, code 16, armed
ven en 0 {vdd}
varm arm 0 {vdd}
vtest test 0 0
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* vout held at 1.2 V while the biases settle, then a fall to 1.05 V and back
vramp vr 0 pwl(0 1.2 0.25u 1.2 0.2575u 1.05 0.28u 1.05 0.2875u 1.2)
rramp vr vout 1

xcore vin vina 0 vout vref_ss ib_ast vgl en test arm trim4 trim3 trim2 trim1 trim0 tap_hi tap_lo flag assist_core
cflag flag 0 10f

.options klu

.control
set num_threads=1
save v(vout) v(flag) v(vin)
tran 0.1n 0.35u
meas tran vhalf find v(vin) at=0.245u
meas tran flag_idle max v(flag) from=0.2u to=0.245u
meas tran tcross when v(vout)=1.15 td=0.245u fall=1
meas tran tflag when v(flag)='vhalf/2' td=0.245u rise=1
let fire_ns = (tflag - tcross)*1e9
let flag_idle_v = flag_idle
print fire_ns flag_idle_v
.endc
.end
