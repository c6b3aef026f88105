* loadstep: 0.5 to 5 mA and back with 1 us edges
.include netlist/ldo_core.spice
.include netlist/ldo.spice

vsup sup 0 {vdd}
rsup sup vin 0.5
vref refsrc 0 0.8
rref refsrc ref 10k
xdut vin ref out 0 vin 0 0 0 0 0 ldo_wired
xload out 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
.param cload_side = {sqrt(100e-12 / sw_cap_mim_ca) - sw_cap_mim_dw * 1e6}

* load through a sense source, so iout is positive out of the regulator
vsense out sink 0
iload sink 0 pwl(0 0.5m 5u 0.5m 6u 5m 25u 5m 26u 0.5m 45u 0.5m)

.control
set num_threads=1
tran 2n 45u 0 5n
let vout = v(out)
let iout = i(vsense)
set wr_singlescale
set wr_vecnames
set numdgt = 12
wrdata loadstep.txt vout iout
.endc

.end
