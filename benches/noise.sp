* noise: output noise integrated from 10 Hz to 100 kHz
.include netlist/ldo_core.spice
.include netlist/ldo.spice

vsup sup 0 {vdd}
rsup sup vin 0.5
vref refsrc 0 dc 0.8 ac 1
rref refsrc ref 10k
xdut vin ref vout 0 vin 0 0 0 0 0 ldo_wired
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload vout 0 {iload}
.param cload_side = {sqrt(100e-12 / sw_cap_mim_ca) - sw_cap_mim_dw * 1e6}

.control
set num_threads=1
op
noise v(vout) vref dec 20 10 100k
setplot noise2
let vn_uvrms = 1e6 * onoise_total
echo "vn_uvrms = $&vn_uvrms"
.endc

.end
