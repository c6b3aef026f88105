* trim_search: the production trim of one sample, then its output over line, load and temperature
.include netlist/ldo_core.spice
.include netlist/ldo.spice

.param vref = 0.8
vsup sup 0 {vdd}
rsup sup vin 0.5
vreference refsrc 0 {vref}
rref refsrc ref 10k
xdut vin ref vout 0 vin trim4 trim3 trim2 trim1 trim0 ldo_wired
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload vout 0 5m
.param cload_side = {sqrt(100e-12 / sw_cap_mim_ca) - sw_cap_mim_dw * 1e6}

* trim pins, each at vin (gain 1) or gnd (gain 0)
etrim4 trim4 0 vin 0 0
etrim3 trim3 0 vin 0 0
etrim2 trim2 0 vin 0 0
etrim1 trim1 0 vin 0 0
etrim0 trim0 0 vin 0 0

.control
set num_threads=1
let corner_supply = @vsup[dc]
set corner_supply = "$&corner_supply"
set corner_temp = $temp

* production read at code 0, 1.8 V, 5 mA and 27 C
option temp=27
alter vsup dc = 1.8
alter iload dc = 5m
op
let offset_uv = 1e6 * (v(vout) - 1.2)
let reference_v = v(refsrc)
set offset_code0_uv = "$&offset_uv"
echo trim_reference ref_v $&reference_v

* The step is the divider's design value, one 360 Ohm string unit over the 160 kOhm below fb at
* code 0 (0.225% of 1.2 V), fixed in the tester's program rather than measured on each part.
let step_uv = 2700
let code = floor(-offset_uv / step_uv + 0.5)
if code gt 15
  let code = 15
end
if code lt -16
  let code = -16
end
set code = "$&code"

* two's complement on the pins
let word = code
if code lt 0
  let word = code + 32
end
let bit4 = floor(word / 16)
let bit3 = floor(word / 8) - 2 * floor(word / 16)
let bit2 = floor(word / 4) - 2 * floor(word / 8)
let bit1 = floor(word / 2) - 2 * floor(word / 4)
let bit0 = word - 2 * floor(word / 2)
alter etrim4 gain = bit4
alter etrim3 gain = bit3
alter etrim2 gain = bit2
alter etrim1 gain = bit1
alter etrim0 gain = bit0
set pins = "$&bit4$&bit3$&bit2$&bit1$&bit0"

* production read after trim
op
let offset_uv = 1e6 * (v(vout) - 1.2)
set offset_trimmed_uv = "$&offset_uv"
echo trim_read code0_uv $offset_code0_uv code $code pins $pins trimmed_uv $offset_trimmed_uv

* the held code over line and load, one sweep a temperature
foreach temperature -40 27 125
  option temp=$temperature
  dc vsup 1.62 1.98 0.36 iload 0.5m 10m 9.5m
  let index = 0
  while index lt 4
    let supply = 1.62 + 0.36 * (index - 2 * floor(index / 2))
    let load_ma = 0.5 + 9.5 * floor(index / 2)
    let offset_uv = 1e6 * (vout[index] - 1.2)
    echo trim_point $temperature C $&supply V $&load_ma mA $&offset_uv uV
    let index = index + 1
  end
end

* the corner's own supply and temperature at 5 mA, which at tt is the production point
if abs($corner_supply - 1.8) lt 1m and abs($corner_temp - 27) lt 0.1
  echo trim_corner $corner_temp C $corner_supply V $offset_trimmed_uv uV
else
  option temp=$corner_temp
  alter vsup dc = corner_supply
  alter iload dc = 5m
  op
  let offset_uv = 1e6 * (v(vout) - 1.2)
  echo trim_corner $corner_temp C $corner_supply V $&offset_uv uV
end
.endc

.end
