* trim: the output at every trim code, at the corner supply and 5 mA
.include netlist/ldo_core.spice
.include netlist/ldo.spice

vsup sup 0 {vdd}
rsup sup vin 0.5
vref refsrc 0 0.8
rref refsrc ref 10k
xdut vin ref vout 0 vin trim4 trim3 trim2 trim1 trim0 ldo_wired
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload vout 0 5m
.param cload_side = {sqrt(100e-12 / sw_cap_mim_ca) - sw_cap_mim_dw * 1e6}

* the pins count up one code a window in two's complement, from -16 (10000) to 15 (01111)
.param window = 10u
vtrim4 trim4 0 pulse({vdd} 0 {16*window} 10n 10n {40*window} {80*window})
vtrim3 trim3 0 pulse(0 {vdd} {8*window} 10n 10n {8*window - 10n} {16*window})
vtrim2 trim2 0 pulse(0 {vdd} {4*window} 10n 10n {4*window - 10n} {8*window})
vtrim1 trim1 0 pulse(0 {vdd} {2*window} 10n 10n {2*window - 10n} {4*window})
vtrim0 trim0 0 pulse(0 {vdd} {window} 10n 10n {window - 10n} {2*window})

.control
set num_threads=1

* One operating point at code -16, then a transient through the codes. A dc sweep of the code
* goes through gmin stepping at every point and takes three times as long.
save v(vout)
tran 100n 320u

* output over the last fifth of each window, and its drift since the middle
let window_s = 10u
let index = 0
while index lt 32
  let code = index - 16
  let middle_s = (index + 0.5) * window_s
  let from_s = (index + 0.8) * window_s
  let to_s = (index + 1) * window_s
  meas tran level_v avg v(vout) from = $&from_s to = $&to_s
  meas tran middle_v avg v(vout) from = $&middle_s to = $&from_s
  let offset_uv = 1e6 * (level_v - 1.2)
  let drift_uv = 1e6 * (level_v - middle_v)
  echo trim_code $&code offset_uv $&offset_uv drift_uv $&drift_uv

  * the output's excursion in the first 2 us after the pins change
  if index gt 0
    let start_s = index * window_s
    let settle_s = start_s + 2u
    meas tran change_high_v max v(vout) from = $&start_s to = $&settle_s
    meas tran change_low_v min v(vout) from = $&start_s to = $&settle_s
    let high_uv = 1e6 * (change_high_v - 1.2)
    let low_uv = 1e6 * (change_low_v - 1.2)
    echo trim_change $&code high_uv $&high_uv low_uv $&low_uv
  end
  let index = index + 1
end
.endc

.end
