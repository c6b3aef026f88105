* offset_op: the regulator's levels at code 0, the corner supply and the load
vsup sup 0 {vdd}
rsup sup vin 0.5
vref refsrc 0 0.8
rref refsrc ref 10k
xdut vin ref vout 0 fb fb vin 0 0 0 0 0 ldo_open
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload vout 0 {load}
.param cload_side = {sqrt(100e-12 / sw_cap_mim_ca) - sw_cap_mim_dw * 1e6}

.control
set num_threads=1
save v(vin) v(ref) v(fb) v(vout) v(xdut.xcore.v1) v(xdut.nb) v(xdut.sense)
op

* print, since echo gives only six digits
set numdgt=12
let level_vin = v(vin)
let level_ref = v(ref)
let level_fb = v(fb)
let level_vout = v(vout)
let level_v1 = v(xdut.xcore.v1)
let level_nb = v(xdut.nb)
let level_sense = v(xdut.sense)
print level_vin level_ref level_fb level_vout level_v1 level_nb level_sense
.endc

.end
