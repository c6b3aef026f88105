* ldo_core: amplifier and compensation, the drawn part
.subckt ldo_core vin gnd ref fb nb gate vout on onb sense

xea1 vin gnd ref fb nb v1 on onb sense ldo_ea1
xea2 vin gnd v1 nb gate on onb ldo_ea2
xcomp vin gnd vout v1 gate nb ldo_comp

.ends ldo_core
