* enable: turn-on, glitch and turn-off on en, loaded and unloaded
.include netlist/ldo_core.spice
.include netlist/ldo.spice

* en from a driver at vin level through 1 kOhm, with 20 ns edges
* on at 5 us, a 10 ns low glitch at 45 us, off at 70 us, on again at 75 us
.param tedge = 20n
ven ensrc 0 dc 0 pwl(0 0 5u 0 {5u + tedge} {vdd}
+ 45u {vdd} {45u + tedge} 0 {45u + tedge + 10n} 0 {45u + 2 * tedge + 10n} {vdd}
+ 70u {vdd} {70u + tedge} 0 75u 0 {75u + tedge} {vdd})
ren ensrc en 1k

* loaded regulator, resistive load so that it falls to 0 V when off
vsup sup 0 {vdd}
rsup sup vin 0.5
vref refsrc 0 0.8
rref refsrc ref 10k
xdut vin ref vout 0 en 0 0 0 0 0 ldo_wired
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
rload vout 0 {1.2 / iload}
.param cload_side = {sqrt(100e-12 / sw_cap_mim_ca) - sw_cap_mim_dw * 1e6}

* unloaded regulator on the same en, for the discharge
vsup2 sup2 0 {vdd}
rsup2 sup2 vin2 0.5
vref2 refsrc2 0 0.8
rref2 refsrc2 ref2 10k
xfree vin2 ref2 vfree 0 en 0 0 0 0 0 ldo_wired
xload2 vfree 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}

.control
set num_threads=1
tran 5n 120u 0 20n

* first cycle, final value before the glitch
meas tran final1 avg v(vout) from = 40u to = 45u
meas tran v25 find v(vout) at = 25u
meas tran peak1 max v(vout) from = 5u to = 45u
let settle1_pct = 100 * abs(v25 - final1) / final1
let overshoot1_mv = 1e3 * (peak1 - final1)

* glitch
meas tran glitch_high max v(vout) from = 45u to = 55u
meas tran glitch_low min v(vout) from = 45u to = 55u
let en_glitch_mv = 1e3 * max(abs(glitch_high - final1), abs(glitch_low - final1))

* discharge without load
let falling = (time gt 70u) * (v(vfree) lt 0.1)
meas tran discharged when falling = 0.5 rise = 1
let discharge_us = 1e6 * (discharged - 70u)

* second cycle after 5 us low
meas tran final2 avg v(vout) from = 115u to = 120u
meas tran v95 find v(vout) at = 95u
meas tran peak2 max v(vout) from = 75u to = 120u
meas tran low_between min v(vout) from = 70u to = 75u
let settle2_pct = 100 * abs(v95 - final2) / final2
let overshoot2_mv = 1e3 * (peak2 - final2)

echo "settle1_pct = $&settle1_pct"
echo "settle2_pct = $&settle2_pct"
echo "overshoot1_mv = $&overshoot1_mv"
echo "overshoot2_mv = $&overshoot2_mv"
echo "low_between_v = $&low_between"
echo "en_glitch_mv = $&en_glitch_mv"
echo "discharge_us = $&discharge_us"
let settle_pct = settle1_pct
if settle2_pct gt settle1_pct
  let settle_pct = settle2_pct
end
let overshoot_mv = overshoot1_mv
if overshoot2_mv gt overshoot1_mv
  let overshoot_mv = overshoot2_mv
end
echo "settle_pct = $&settle_pct"
echo "overshoot_mv = $&overshoot_mv"

.endc

.end
