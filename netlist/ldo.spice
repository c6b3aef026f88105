* ldo: the regulator as drawn, and the same blocks with the loop open at fb and estimated wire loads
.subckt ldo vin ref vout gnd en trim4 trim3 trim2 trim1 trim0

xcore vin gnd ref fb nb gate vout run runb sense ldo_core
xpass vin gnd gate vout fb nb run on onb sense ldo_pass
xbias vin gnd en ref nb run runb on onb ldo_bias
xdiv vin gnd vout fb runb vdec sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27
+ sel28 sel29 sel30 sel31 ldo_divider
xtrim trim4 trim3 trim2 trim1 trim0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27
+ sel28 sel29 sel30 sel31 vdec gnd ldo_trim

.ends ldo

* the blocks with the loop open between fbtap and fb, and the wire loads between them
.subckt ldo_open vin ref vout gnd fbtap fb en trim4 trim3 trim2 trim1 trim0

xcore vin gnd ref fb nb gate vout run runb sense ldo_core
xpass vin gnd gate vout fbtap nb run on onb sense ldo_pass
xbias vin gnd en ref nb run runb on onb ldo_bias
xdiv vin gnd vout fbtap runb vdec sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27
+ sel28 sel29 sel30 sel31 ldo_divider
xtrim trim4 trim3 trim2 trim1 trim0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27
+ sel28 sel29 sel30 sel31 vdec gnd ldo_trim

* wire loads between the blocks, at least what the wiring bench extracts from the top drawing
cw_gate gate gnd 60f
cw_vout vout gnd 150f
cw_fbtap fbtap gnd 25f
cw_ref ref gnd 35f
cw_nb nb gnd 55f
cw_sense sense gnd 55f
cw_run run gnd 55f
cw_runb runb gnd 40f
cw_on on gnd 55f
cw_onb onb gnd 45f
cw_vdec vdec gnd 280f

* sel lines, the decoder's own routing and the straps to the multiplexer
cw_sel0 sel0 gnd 10f
cw_sel1 sel1 gnd 10f
cw_sel2 sel2 gnd 10f
cw_sel3 sel3 gnd 10f
cw_sel4 sel4 gnd 10f
cw_sel5 sel5 gnd 10f
cw_sel6 sel6 gnd 10f
cw_sel7 sel7 gnd 10f
cw_sel8 sel8 gnd 10f
cw_sel9 sel9 gnd 10f
cw_sel10 sel10 gnd 10f
cw_sel11 sel11 gnd 10f
cw_sel12 sel12 gnd 10f
cw_sel13 sel13 gnd 10f
cw_sel14 sel14 gnd 10f
cw_sel15 sel15 gnd 10f
cw_sel16 sel16 gnd 10f
cw_sel17 sel17 gnd 10f
cw_sel18 sel18 gnd 10f
cw_sel19 sel19 gnd 10f
cw_sel20 sel20 gnd 10f
cw_sel21 sel21 gnd 10f
cw_sel22 sel22 gnd 10f
cw_sel23 sel23 gnd 10f
cw_sel24 sel24 gnd 10f
cw_sel25 sel25 gnd 10f
cw_sel26 sel26 gnd 10f
cw_sel27 sel27 gnd 10f
cw_sel28 sel28 gnd 10f
cw_sel29 sel29 gnd 10f
cw_sel30 sel30 gnd 10f
cw_sel31 sel31 gnd 10f

.ends ldo_open

* the regulator as the benches simulate it, ldo_open closed at fb with its wire loads
.subckt ldo_wired vin ref vout gnd en trim4 trim3 trim2 trim1 trim0
xopen vin ref vout gnd fb fb en trim4 trim3 trim2 trim1 trim0 ldo_open
.ends ldo_wired
