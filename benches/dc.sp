* dc: output over line and load
.include netlist/ldo_core.spice
.include netlist/ldo.spice

* supply, reference and load
vsup sup 0 {vdd}
rsup sup vin 0.5
vref refsrc 0 0.8
rref refsrc ref 10k
xdut vin ref vout 0 vin 0 0 0 0 0 ldo
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload vout 0 5m

* the same regulator through ldo_open with fbtap and fb joined outside
vsup2 sup2 0 {vdd}
rsup2 sup2 vin2 0.5
vref2 refsrc2 0 0.8
rref2 refsrc2 ref2 10k
xopen vin2 ref2 vout2 0 fb2 fb2 vin2 0 0 0 0 0 ldo_open
iload2 vout2 0 5m

* 100 pF at every cap corner, so only the regulator's own capacitors follow the corner
.param cload_side = {sqrt(100e-12 / sw_cap_mim_ca) - sw_cap_mim_dw * 1e6}

.control
set num_threads=1

* corner supply, 5 mA
op
let vout_v = v(vout)
let vout_open_v = v(vout2)
let r1_delta_uv = 1e6 * (v(vout2) - v(vout))
let v1_v = v(xdut.xopen.xcore.v1)
let gate_v = v(xdut.xopen.gate)
echo "vout_v = $&vout_v"
echo "vout_open_v = $&vout_open_v"
echo "r1_delta_uv = $&r1_delta_uv"
echo "v1_v = $&v1_v"
echo "gate_v = $&gate_v"

* line by load on the first copy, with the second copy off
* Newton does not converge from one point to the next in this circuit, so every point is a fresh
* operating point with gmin or source stepping. With the second copy off each one costs about half
* as much, and the 5 mA line errors are read from the same points.
alter vsup2 dc = 0
set vmin = 10
set vmax = -10
foreach supply 1.62 1.8 1.98
  alter vsup dc = $supply
  foreach load 0.5m 5m 10m
    alter iload dc = $load
    op
    let vnow = v(vout)
    if vnow lt $vmin
      set vmin = "$&vnow"
    end
    if vnow gt $vmax
      set vmax = "$&vnow"
    end
    echo point $supply V $load A vout $&vnow V
    if abs($load - 5m) lt 1u
      let line_err_mv = 1e3 * (vnow - 1.2)
      if abs($supply - 1.62) lt 1m
        set line_err_low = "$&line_err_mv"
      end
      if abs($supply - 1.8) lt 1m
        set line_err_mid = "$&line_err_mv"
      end
      if abs($supply - 1.98) lt 1m
        set line_err_high = "$&line_err_mv"
      end
    end
  end
end

echo "line_err_low_mv = $line_err_low"
echo "line_err_mid_mv = $line_err_mid"
echo "line_err_high_mv = $line_err_high"
echo "vout_min_v = $vmin"
echo "vout_max_v = $vmax"
.endc

.end
