* release: the load falls from 5 mA to zero in 1 us
.include netlist/ldo_core.spice
.include netlist/ldo.spice

vsup sup 0 {vdd}
rsup sup vin 0.5
vref refsrc 0 0.8
rref refsrc ref 10k
xdut vin ref vout 0 vin 0 0 0 0 0 ldo_wired
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
.param cload_side = {sqrt(100e-12 / sw_cap_mim_ca) - sw_cap_mim_dw * 1e6}

* 5 mA to zero in 1 us at 5 us
iload vout 0 pwl(0 5m 5u 5m 6u 0)

.control
set num_threads=1
tran 2n 40u 0 5n

* final value and no-load supply current from the last 5 us, 29 us after the load is gone
meas tran vfinal avg v(vout) from = 35u to = 40u
meas tran isupply avg i(vsup) from = 35u to = 40u

* peak and dip from the falling edge on
meas tran vpeak max v(vout) from = 5u to = 40u
meas tran vlow min v(vout) from = 5u to = 40u
let release_overshoot_mv = 1e3 * (vpeak - vfinal)
let release_dip_mv = 1e3 * (vfinal - vlow)
let noload_supply_ua = -1e6 * isupply
echo "release_final_v = $&vfinal"
echo "release_overshoot_mv = $&release_overshoot_mv"
echo "release_dip_mv = $&release_dip_mv"
echo "noload_supply_ua = $&noload_supply_ua"
.endc

.end
