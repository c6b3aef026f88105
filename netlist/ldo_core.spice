* ldo_core: amplifier and compensation, the drawn part
.subckt ldo_core vin gnd ref fb nb gate vout run runb sense

xea1 vin gnd ref fb nb v1 run runb sense ldo_ea1
xea2 vin gnd v1 nb gate run runb ldo_ea2
xcomp vin gnd vout v1 gate nb ldo_comp

.ends ldo_core
