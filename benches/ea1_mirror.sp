* ea1_mirror: the mirror pole of ldo_ea1, from the diode node's impedance in the open loop
.include netlist/ldo_core.spice
.include netlist/ldo.spice

vsup sup 0 {vdd}
rsup sup vin 0.5
vref refsrc 0 0.8
rref refsrc ref 10k
xdut vin ref vout 0 fbtap fb vin 0 0 0 0 0 ldo_open
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload vout 0 5m
.param cload_side = {sqrt(100e-12 / sw_cap_mim_ca) - sw_cap_mim_dw * 1e6}

* the break closes at dc and holds fb at ac ground
lbreak fbtap fb 1e9
cbreak fb 0 1

* 1 A of ac test current into the diode node, so its voltage reads as impedance
* The core runs extracted, where ldo_ea1's diode node is the flat net xea1_diode, and ngspice
* joins a top-level element to it by its hierarchical name.
itest 0 xdut.xcore.xea1_diode dc 0 ac 1

.control
set num_threads=1
op
ac dec 40 10k 1g
let z_db = db(v(xdut.xcore.xea1_diode))
let flat_db = z_db[0]
let corner_db = flat_db - 3
meas ac mirror_pole_hz when z_db = corner_db fall = 1
let mirror_pole_mhz = mirror_pole_hz / 1e6
let diode_kohm = 10 ^ (flat_db / 20) / 1e3
echo "diode_kohm = $&diode_kohm"
echo "mirror_pole_mhz = $&mirror_pole_mhz"
.endc

.end
