* loadsweep: gate and v1 over the load from 0 to 10 mA, where a latch or a fold would show
.include netlist/ldo_core.spice
.include netlist/ldo.spice

vsup sup 0 {vdd}
rsup sup vin 0.5
vref refsrc 0 0.8
rref refsrc ref 10k
xdut vin ref vout 0 vin 0 0 0 0 0 ldo_wired
vsense vout sink 0
iload sink 0 0

.control
set num_threads=1
dc iload 0 10m 0.25m
let gate = v(xdut.xopen.gate)
let v1 = v(xdut.xopen.xcore.v1)
let load_ma = 1e3 * i(vsense)
* The gate falls as the load grows; a step up is a fold.
let gate_rising_steps = 0
let k = 0
while k < length(load_ma)
  let load_now = load_ma[k]
  let vout_now = v(vout)[k]
  let gate_now = gate[k]
  let v1_now = v1[k]
  echo point $&load_now mA vout $&vout_now gate $&gate_now v1 $&v1_now
  if k gt 0
    if gate[k] gt gate[k - 1]
      let gate_rising_steps = gate_rising_steps + 1
    end
  end
  let k = k + 1
end
let sweep_vout_min_v = vecmin(v(vout))
let sweep_vout_max_v = vecmax(v(vout))
let gate_no_load_v = gate[0]
let gate_full_load_v = gate[length(gate) - 1]
echo "gate_rising_steps = $&gate_rising_steps"
echo "sweep_vout_min_v = $&sweep_vout_min_v"
echo "sweep_vout_max_v = $&sweep_vout_max_v"
echo "gate_no_load_v = $&gate_no_load_v"
echo "gate_full_load_v = $&gate_full_load_v"
.endc

.end
