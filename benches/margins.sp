* margins: Vds less Vdsat of the core's devices that run short of headroom, schematic only
.include netlist/ldo_core.spice
.include netlist/ldo.spice

vsup sup 0 {vdd}
rsup sup vin 0.5
vref refsrc 0 0.8
rref refsrc ref 10k
xdut vin ref vout 0 vin 0 0 0 0 0 ldo_wired
iload vout 0 {iload}

.control
set num_threads=1
op

* pair halves, tail, level shift and its sink, mirror and cascode on the v1 side
let tail_v = v(xdut.xopen.xcore.xea1.tail)
let pair_fb_margin_v = v(xdut.xopen.xcore.xea1.diode) - tail_v - @m.xdut.xopen.xcore.xea1.xmfb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_ref_margin_v = v(xdut.xopen.xcore.v1) - tail_v - @m.xdut.xopen.xcore.xea1.xmrf1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tail_margin_v = tail_v - @m.xdut.xopen.xcore.xea1.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let shift_margin_v = v(vin) - v(xdut.xopen.xcore.xea2.shift) - @m.xdut.xopen.xcore.xea2.xmsh.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let shift_sink_margin_v = v(xdut.xopen.xcore.xea2.shift) - @m.xdut.xopen.xcore.xea2.xmss.msky130_fd_pr__nfet_01v8[vdsat]
let mirror_margin_v = v(vin) - v(xdut.xopen.xcore.xea1.caso) - abs(@m.xdut.xopen.xcore.xea1.xmlo1.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_margin_v = v(xdut.xopen.xcore.xea1.caso) - v(xdut.xopen.xcore.v1) - abs(@m.xdut.xopen.xcore.xea1.xmco1.msky130_fd_pr__pfet_01v8[vdsat])
let buffer_sink_margin_v = v(xdut.xopen.xcore.xcomp.buffer) - @m.xdut.xopen.xcore.xcomp.xmbs1.msky130_fd_pr__nfet_01v8[vdsat]
let gate_sink_margin_v = v(xdut.xopen.gate) - @m.xdut.xopen.xcore.xea2.xmos1.msky130_fd_pr__nfet_01v8[vdsat]
let v1_over_diode_v = v(xdut.xopen.xcore.v1) - v(xdut.xopen.xcore.xea1.diode)
echo "v1_over_diode_v = $&v1_over_diode_v"
echo "pair_fb_margin_v = $&pair_fb_margin_v"
echo "pair_ref_margin_v = $&pair_ref_margin_v"
echo "tail_margin_v = $&tail_margin_v"
echo "shift_margin_v = $&shift_margin_v"
echo "shift_sink_margin_v = $&shift_sink_margin_v"
echo "mirror_margin_v = $&mirror_margin_v"
echo "cascode_margin_v = $&cascode_margin_v"
echo "buffer_sink_margin_v = $&buffer_sink_margin_v"
echo "gate_sink_margin_v = $&gate_sink_margin_v"
.endc

.end
