* ea1_mirror: the mirror pole of ldo_ea1 from its small-signal parameters at the operating point
.include netlist/ldo_ea1.spice
.include netlist/ldo_bias.spice

vsup sup 0 {vdd}
rsup sup vin 0.5
xbias vin 0 nb ldo_bias
vref refsrc 0 0.8
rref refsrc ref 10k
vfb fb 0 0.8

* v1 held where ldo_ea2's input puts it at typical
vv1 v1 0 1.1
xea1 vin 0 ref fb nb v1 ldo_ea1

.control
set num_threads=1
op

* The diode node's ac response is masked by feedthrough from fb above the pole,
* so we take the pole as the diode's gm over every capacitance on that node.
let gm_diode = @m.xea1.xmld1.msky130_fd_pr__pfet_01v8[gm] + @m.xea1.xmld2.msky130_fd_pr__pfet_01v8[gm]
let c_gates = @m.xea1.xmld1.msky130_fd_pr__pfet_01v8[cgg] + @m.xea1.xmld2.msky130_fd_pr__pfet_01v8[cgg] + @m.xea1.xmlo1.msky130_fd_pr__pfet_01v8[cgg] + @m.xea1.xmlo2.msky130_fd_pr__pfet_01v8[cgg]
let c_diode_drains = @m.xea1.xmld1.msky130_fd_pr__pfet_01v8[capbd] + @m.xea1.xmld2.msky130_fd_pr__pfet_01v8[capbd]
let c_pair_drains = 4 * (@m.xea1.xmfb1.msky130_fd_pr__nfet_01v8_lvt[capbd] + abs(@m.xea1.xmfb1.msky130_fd_pr__nfet_01v8_lvt[cgd]))
let c_output_overlap = abs(@m.xea1.xmlo1.msky130_fd_pr__pfet_01v8[cgd]) + abs(@m.xea1.xmlo2.msky130_fd_pr__pfet_01v8[cgd])
let c_node = c_gates + c_diode_drains + c_pair_drains + c_output_overlap
let mirror_pole_mhz = gm_diode / (2 * pi * c_node) / 1e6
let c_node_ff = 1e15 * c_node
echo "c_node_ff = $&c_node_ff"
echo "mirror_pole_mhz = $&mirror_pole_mhz"
.endc

.end
