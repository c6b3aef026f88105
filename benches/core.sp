* core: supply current of ldo_core, regulating into its own pass device from a bench bias
.include netlist/ldo_core.spice
.include netlist/ldo_pass.spice
.include netlist/ldo_divider.spice

vsup sup 0 {vdd}
rsup sup vin 0.5
vref refsrc 0 0.8
rref refsrc ref 10k

* the core's own supply pin, through a sense source
vcore vin vin_core 0
xcore vin_core 0 ref fb nb gate vout vin_core 0 sense ldo_core

* bench bias, one unit diode from a 5 uA reference
ibias vin nb 5u
xunit nb nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* next stage and load
xpass vin 0 gate vout fb nb vin vin 0 sense ldo_pass

* feedback divider at code 0
xdiv vin 0 vout fb 0 vdec 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vin 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ldo_divider
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload vout 0 5m
.param cload_side = {sqrt(100e-12 / sw_cap_mim_ca) - sw_cap_mim_dw * 1e6}

.control
set num_threads=1
op
let core_supply_ua = 1e6 * i(vcore)
let vout_v = v(vout)
echo "core_supply_ua = $&core_supply_ua"
echo "vout_v = $&vout_v"
.endc

.end
