* ldo: the regulator, and the same circuit with its loop open at fb
.subckt ldo_open vin ref vout gnd fbtap fb en trim4 trim3 trim2 trim1 trim0

xcore vin gnd ref fb nb gate vout run runb sense ldo_core
xpass vin gnd gate vout fbtap nb run on onb sense ldo_pass
xbias vin gnd en ref nb run runb on onb ldo_bias

* estimated wire loads between the blocks
cw_gate gate gnd 60f
cw_vout vout gnd 150f
cw_fbtap fbtap gnd 20f
cw_nb nb gnd 40f
cw_sense sense gnd 40f
cw_run run gnd 40f
cw_runb runb gnd 40f
cw_on on gnd 40f
cw_onb onb gnd 40f

.ends ldo_open

.subckt ldo vin ref vout gnd en trim4 trim3 trim2 trim1 trim0
xopen vin ref vout gnd fb fb en trim4 trim3 trim2 trim1 trim0 ldo_open
.ends ldo
