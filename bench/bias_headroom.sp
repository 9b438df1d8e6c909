drive_bias saturation margins

* supply, reference and enable
vsup vsup 0 {vdd}
rsup vsup vsup_l 0.2
lsup vsup_l vin 1n
vrefsrc vref_s 0 0.6
rref vref_s vref 1k
ven en 0 pwl(0 0 200n 0 200.1n {vdd})
vss vss 0 0

xbias vin vref en vgl vgl_aps ib_ast vss drive_bias
xast ib_ast ib_ast vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save @m.xbias.xpbias.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.xpbias.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xbias.xtail.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xbias.xinref.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.xinref.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xbias.xintap.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.xintap.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xbias.xloady.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xloady.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xsinkx.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xsinkx.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xdiodex.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xdiodex.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xbias.xsink.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xsink.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xpullup.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.xpullup.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xbias.xreplica.msky130_fd_pr__pfet_01v8[vds] @m.xbias.xreplica.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xbias.xpast.msky130_fd_pr__pfet_01v8[vds] @m.xbias.xpast.msky130_fd_pr__pfet_01v8[vdsat] @m.xbias.xnad.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xnad.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xnast.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xnast.msky130_fd_pr__nfet_01v8[vdsat]
tran 1n 1.5u

* vds less vdsat once settled, every device that is not a switch, a capacitor or logic
let margin = abs(@m.xbias.xpbias.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xpbias.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran bias_diode_v avg margin from=1.4u to=1.5u
let margin = abs(@m.xbias.xtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran tail_v avg margin from=1.4u to=1.5u
let margin = abs(@m.xbias.xinref.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xinref.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran input_ref_v avg margin from=1.4u to=1.5u
let margin = abs(@m.xbias.xintap.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xintap.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran input_tap_v avg margin from=1.4u to=1.5u
let margin = abs(@m.xbias.xloady.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xloady.msky130_fd_pr__nfet_01v8[vdsat])
meas tran load_ref_v avg margin from=1.4u to=1.5u
let margin = abs(@m.xbias.xsinkx.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xsinkx.msky130_fd_pr__nfet_01v8[vdsat])
meas tran sink_tap_v avg margin from=1.4u to=1.5u
let margin = abs(@m.xbias.xdiodex.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xdiodex.msky130_fd_pr__nfet_01v8[vdsat])
meas tran diode_tap_v avg margin from=1.4u to=1.5u
let margin = abs(@m.xbias.xsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xsink.msky130_fd_pr__nfet_01v8[vdsat])
meas tran sink_v avg margin from=1.4u to=1.5u
let margin = abs(@m.xbias.xpullup.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xpullup.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran pullup_v avg margin from=1.4u to=1.5u
let margin = abs(@m.xbias.xreplica.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xreplica.msky130_fd_pr__pfet_01v8[vdsat])
meas tran replica_v avg margin from=1.4u to=1.5u
let margin = abs(@m.xbias.xpast.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xpast.msky130_fd_pr__pfet_01v8[vdsat])
meas tran assist_source_v avg margin from=1.4u to=1.5u
let margin = abs(@m.xbias.xnad.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xnad.msky130_fd_pr__nfet_01v8[vdsat])
meas tran assist_diode_v avg margin from=1.4u to=1.5u
let margin = abs(@m.xbias.xnast.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xnast.msky130_fd_pr__nfet_01v8[vdsat])
meas tran assist_mirror_v avg margin from=1.4u to=1.5u
let saturation_margin_mv = 1e3*bias_diode_v
if 1e3*tail_v < saturation_margin_mv
  let saturation_margin_mv = 1e3*tail_v
end
if 1e3*input_ref_v < saturation_margin_mv
  let saturation_margin_mv = 1e3*input_ref_v
end
if 1e3*input_tap_v < saturation_margin_mv
  let saturation_margin_mv = 1e3*input_tap_v
end
if 1e3*load_ref_v < saturation_margin_mv
  let saturation_margin_mv = 1e3*load_ref_v
end
if 1e3*sink_tap_v < saturation_margin_mv
  let saturation_margin_mv = 1e3*sink_tap_v
end
if 1e3*diode_tap_v < saturation_margin_mv
  let saturation_margin_mv = 1e3*diode_tap_v
end
if 1e3*sink_v < saturation_margin_mv
  let saturation_margin_mv = 1e3*sink_v
end
if 1e3*pullup_v < saturation_margin_mv
  let saturation_margin_mv = 1e3*pullup_v
end
if 1e3*replica_v < saturation_margin_mv
  let saturation_margin_mv = 1e3*replica_v
end
if 1e3*assist_source_v < saturation_margin_mv
  let saturation_margin_mv = 1e3*assist_source_v
end
if 1e3*assist_diode_v < saturation_margin_mv
  let saturation_margin_mv = 1e3*assist_diode_v
end
if 1e3*assist_mirror_v < saturation_margin_mv
  let saturation_margin_mv = 1e3*assist_mirror_v
end
print saturation_margin_mv
.endc
.end
