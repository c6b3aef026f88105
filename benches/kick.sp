* kick: a small fast load step, to show that every loop's ringing decays
.include netlist/ldo_core.spice
.include netlist/ldo.spice

vsup sup 0 {vdd}
rsup sup vin 0.5
vref refsrc 0 0.8
rref refsrc ref 10k
xdut vin ref out 0 vin 0 0 0 0 0 ldo_wired
xload out 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
.param cload_side = {sqrt(100e-12 / sw_cap_mim_ca) - sw_cap_mim_dw * 1e6}

* 10% step in 10 ns at 2 us
iload out 0 pwl(0 {iload} 2u {iload} 2.01u {1.1 * iload} 6u {1.1 * iload})

.control
set num_threads=1
tran 1n 6u 0 2n
meas tran vfinal avg v(out) from = 5.5u to = 6u
let deviation = abs(v(out) - vfinal)
meas tran early_v max deviation from = 2u to = 2.5u
meas tran late_v max deviation from = 3.5u to = 4u
let ring_pct = 100 * late_v / early_v
echo "ring_pct = $&ring_pct"

* successive swings within 100 ns of the kick
* We walk the record from the dip and keep the first three turning points. The
* second swing over the first is the decay per half period of the fastest ring.
let dev = v(out) - vfinal
let k = 1
let found = 0
let e0 = 0
let e1 = 0
let e2 = 0
let slope_last = 0
while k < length(time) - 1
  let tk = time[k]
  if tk gt 2u
    if tk lt 2.1u
      let slope = dev[k + 1] - dev[k]
      if slope_last ne 0
        if slope * slope_last lt 0
          if found eq 0
            let e0 = dev[k]
          end
          if found eq 1
            let e1 = dev[k]
          end
          if found eq 2
            let e2 = dev[k]
          end
          let found = found + 1
        end
      end
      if slope ne 0
        let slope_last = slope
      end
    end
  end
  let k = k + 1
end
* No turning point at all means the kick never reached the output, so nothing is printed.
* One or two mean the response settles without a second swing, which is a ratio of 0.
let swing_ratio_pct = 0
if found ge 3
  let swing_ratio_pct = 100 * abs(e1 - e2) / abs(e1 - e0)
end
echo "turning_points = $&found"
if found ge 1
  echo "swing_ratio_pct = $&swing_ratio_pct"
end
.endc

.end
