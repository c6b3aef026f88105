* startup: output 10 us after a 10 us supply ramp from 0 V, its overshoot, and the ground current once settled
.include netlist/ldo_core.spice
.include netlist/ldo.spice

* The dc value gives op the full supply, while tran starts from the pwl's 0 V.
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})
rsup sup vin 0.5
vref refsrc 0 0.8
rref refsrc ref 10k
xdut vin ref vout 0 vin 0 0 0 0 0 ldo_wired
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
vsense vout sink 0
rload sink 0 {1.2 / iload}
.param cload_side = {sqrt(100e-12 / sw_cap_mim_ca) - sw_cap_mim_dw * 1e6}

.control
set num_threads=1

* reference from the running operating point
* An op outside 1.2 V +- 2% is the dead state (or a transient op that settled there),
* so the reference falls back to 1.2 V and a regulator that never starts cannot pass.
op
let vop = v(vout)
let vref_run = 1.2
if abs(vop - 1.2) le 0.024
  let vref_run = vop
end
echo op output $&vop V, reference $&vref_run V

tran 5n 40u 0 20n
meas tran v20 find v(vout) at = 20u
meas tran vend find v(vout) at = 40u
meas tran vpeak max v(vout) from = 0 to = 40u
meas tran isupply avg i(vsup) from = 30u to = 40u
meas tran iout avg i(vsense) from = 30u to = 40u
let vout_err_pct = 100 * abs(v20 - op1.vref_run) / op1.vref_run
let ignd_ua = 1e6 * (-isupply - iout)
let overshoot_mv = 1e3 * (vpeak - vend)
echo "vout_err_pct = $&vout_err_pct"
echo "overshoot_mv = $&overshoot_mv"
echo "ignd_ua = $&ignd_ua"

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup_curve.txt v(vin) v(vout)
.endc

.end
