* ldo: the regulator, and the same circuit with its loop open at fb
.subckt ldo_open vin ref vout gnd fbtap fb

xcore vin gnd ref fb nb gate vout ldo_core
xpass vin gnd gate vout fbtap ldo_pass
xbias vin gnd nb ldo_bias

* estimated wire loads between the blocks
cw_gate gate gnd 60f
cw_vout vout gnd 150f
cw_fbtap fbtap gnd 20f
cw_nb nb gnd 40f

.ends ldo_open

.subckt ldo vin ref vout gnd
xopen vin ref vout gnd fb fb ldo_open
.ends ldo
