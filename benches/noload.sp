* noload: no external load, a 50 uA kick of 200 ns, and the ringing 100 us later
.include netlist/ldo_core.spice
.include netlist/ldo.spice

vsup sup 0 {vdd}
rsup sup vin 0.5
vref refsrc 0 0.8
rref refsrc ref 10k
xdut vin ref vout 0 vin 0 0 0 0 0 ldo_wired
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
.param cload_side = {sqrt(100e-12 / sw_cap_mim_ca) - sw_cap_mim_dw * 1e6}

* the kick, with 20 ns edges
ikick vout 0 pwl(0 0 10u 0 10.02u 50u 10.2u 50u 10.22u 0)

.control
set num_threads=1
tran 2n 125u 0 10n
meas tran first_high max v(vout) from = 10u to = 20u
meas tran first_low min v(vout) from = 10u to = 20u
meas tran late_high max v(vout) from = 110u to = 120u
meas tran late_low min v(vout) from = 110u to = 120u
meas tran no_load_vout_v avg v(vout) from = 120u to = 125u
let first_mv = 1e3 * (first_high - first_low)
let late_mv = 1e3 * (late_high - late_low)
let no_load_ring_pct = 100 * late_mv / first_mv
echo "first_mv = $&first_mv"
echo "late_mv = $&late_mv"
echo "no_load_ring_pct = $&no_load_ring_pct"
echo "no_load_vout_v = $&no_load_vout_v"
.endc

.end
