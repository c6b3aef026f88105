* ldo_core: amplifier and compensation, the drawn part
.subckt ldo_core vin gnd ref fb nb gate vout

xea1 vin gnd ref fb nb v1 ldo_ea1
xea2 vin gnd v1 nb gate ldo_ea2
xcomp vin gnd vout v1 gate nb ldo_comp

* estimated wire loads, removed once the core is drawn
cw_v1 v1 gnd 20f
cw_fb fb gnd 10f
cw_ref ref gnd 10f
cw_gate gate gnd 30f
cw_vout vout gnd 30f

.ends ldo_core
