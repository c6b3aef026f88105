* dc: output over line and load
.include netlist/ldo_core.spice
.include netlist/ldo.spice

* supply, reference and load
vsup sup 0 {vdd}
rsup sup vin 0.5
vref refsrc 0 0.8
rref refsrc ref 10k
xdut vin ref vout 0 vin 0 0 0 0 0 ldo_wired
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload vout 0 5m

* 100 pF at every cap corner, so only the regulator's own capacitors follow the corner
.param cload_side = {sqrt(100e-12 / sw_cap_mim_ca) - sw_cap_mim_dw * 1e6}

.control
set num_threads=1
let corner_supply = @vsup[dc]
set found = 0

* line by load
* Newton does not converge from one point to the next in this circuit, so every point is a fresh
* operating point with gmin stepping. The corner's own point (its supply, 5 mA) and the 5 mA line
* errors are read from the same nine points, so no point is solved twice.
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
      if abs($supply - corner_supply) lt 1m
        set found = 1
        let v1_now = v(xdut.xopen.xcore.v1)
        let gate_now = v(xdut.xopen.gate)
        set vout_v = "$&vnow"
        set v1_v = "$&v1_now"
        set gate_v = "$&gate_now"
      end
    end
  end
end

* a corner whose supply is not on the line grid gets its own point
if $found eq 0
  alter vsup dc = corner_supply
  alter iload dc = 5m
  op
  let vout_now = v(vout)
  let v1_now = v(xdut.xopen.xcore.v1)
  let gate_now = v(xdut.xopen.gate)
  set vout_v = "$&vout_now"
  set v1_v = "$&v1_now"
  set gate_v = "$&gate_now"
end

* corner supply, 5 mA
echo "vout_v = $vout_v"
echo "v1_v = $v1_v"
echo "gate_v = $gate_v"
echo "line_err_low_mv = $line_err_low"
echo "line_err_mid_mv = $line_err_mid"
echo "line_err_high_mv = $line_err_high"
echo "vout_min_v = $vmin"
echo "vout_max_v = $vmax"
.endc

.end
