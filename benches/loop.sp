* loop: loop gain at the fb break with a Tian probe
.include netlist/ldo_core.spice
.include netlist/ldo.spice

vsup sup 0 {vdd}
rsup sup vin 0.5
vref refsrc 0 0.8
rref refsrc ref 10k
xdut vin ref vout 0 fbtap fb vin trim4 trim3 trim2 trim1 trim0 ldo_open

* trim pins, code 0 until the extreme codes are run
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload vout 0 {iload}
.param cload_side = {sqrt(100e-12 / sw_cap_mim_ca) - sw_cap_mim_dw * 1e6}

* Tian probe, fbtap drives and fb is driven
vprobe fbtap fb dc 0 ac 0
iprobe 0 fb dc 0 ac 0

.control
set num_threads=1

* code 0 first, then codes -16 and 15, where the tap moves beta and the divider's Thevenin most
* Vectors stay with the plot they were made in, so what the codes share is kept in variables.
let high_v = @vsup[dc]
set high = "$&high_v"
set worst_pm = 1000
set worst_gm = 1000
foreach code 0 -16 15
  if $code eq 0
    set name = ""
  else
    if $code lt 0
      set name = "_low_code"
      alter vtrim4 dc = $high
    else
      set name = "_high_code"
      alter vtrim4 dc = 0
      alter vtrim3 dc = $high
      alter vtrim2 dc = $high
      alter vtrim1 dc = $high
      alter vtrim0 dc = $high
    end
  end
  op

  * voltage injection, then current injection
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1 1g
  set voltage_plot = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1 1g
  set current_plot = $curplot

  * Middlebrook's combination of the two return ratios
  let tv = -{$voltage_plot}.v(fbtap) / {$voltage_plot}.v(fb)
  let ti = -{$current_plot}.i(vprobe) / ({$current_plot}.i(vprobe) + 1)
  let loopgain = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(loopgain)
  let phase_deg = 180 / pi * cph(loopgain)

  * last unity crossing, so a conditionally stable loop is judged where it matters
  meas ac ugf_hz when gain_db = 0 fall = last
  meas ac phase_at_ugf find phase_deg at = ugf_hz
  let pm_deg = 180 + phase_at_ugf
  echo "pm{$name}_deg = $&pm_deg"

  * gain margin: the most gain left anywhere above the unity crossing where the phase is past -180
  let beyond = (phase_deg le -180) * (real(frequency) gt ugf_hz)
  let margin_db = -gain_db + 1000 * (1 - beyond)
  let gm_db = vecmin(margin_db)
  if gm_db lt 500
    echo "gm{$name}_db = $&gm_db"
  else
    echo note: phase stays above -180 deg up to 1 GHz at code $code, so gm{$name}_db is not printed
  end

  if $code eq 0
    let dc_gain_db = gain_db[0]
    echo "ugf_hz = $&ugf_hz"
    echo "dc_gain_db = $&dc_gain_db"

    * curve for the datasheet
    set wr_singlescale
    set wr_vecnames
    wrdata loop_curve.txt gain_db phase_deg
  else
    if pm_deg lt $worst_pm
      set worst_pm = "$&pm_deg"
    end
    if gm_db lt $worst_gm
      set worst_gm = "$&gm_db"
    end
  end
end

echo "trim_pm_deg = $worst_pm"
if $worst_gm lt 500
  echo "trim_gm_db = $worst_gm"
else
  echo note: phase stays above -180 deg up to 1 GHz at both codes, so trim_gm_db is not printed
end
.endc

.end
