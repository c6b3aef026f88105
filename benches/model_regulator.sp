* model_regulator: the whole regulator at the corner and load, for the model's levels and the transistors' figures
vsup sup 0 dc {vdd} ac 0
rsup sup vin 0.5
vref refsrc 0 dc 0.8 ac 0
rref refsrc ref 10k
xdut vin ref vout 0 fbtap fb vin 0 0 0 0 0 ldo_open
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload vout 0 {iload}
.param cload_side = {sqrt(100e-12 / sw_cap_mim_ca) - sw_cap_mim_dw * 1e6}

* Tian probe, fbtap drives and fb is driven; closed at dc and for the supply run
vprobe fbtap fb dc 0 ac 0
iprobe 0 fb dc 0 ac 0

.control
set num_threads=1
op

* levels for the block benches
set numdgt=12
let level_vin = v(vin)
let level_ref = v(ref)
let level_fb = v(fb)
let level_vout = v(vout)
let level_gate = v(xdut.gate)
let level_nb = v(xdut.nb)
let level_sense = v(xdut.sense)
let level_v1 = v(xdut.xcore.v1)
let level_run = v(xdut.run)
let level_runb = v(xdut.runb)
let level_on = v(xdut.on)
let level_onb = v(xdut.onb)
print level_vin level_ref level_fb level_vout level_gate level_nb level_sense level_v1
print level_run level_runb level_on level_onb

* supply rejection
alter vsup acmag = 1
ac dec 20 1k 10meg
let psrr_db = -db(v(vout) / v(vin))
let frequencies = real(frequency)
echo psrr_hz $&frequencies
echo psrr_db $&psrr_db
alter vsup acmag = 0
destroy all

* loop gain, the loop bench's probe and arithmetic at code 0
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1 1g
set voltage_plot = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1g
set current_plot = $curplot
let tv = -{$voltage_plot}.v(fbtap) / {$voltage_plot}.v(fb)
let ti = -{$current_plot}.i(vprobe) / ({$current_plot}.i(vprobe) + 1)
let loopgain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loopgain)
let phase_deg = 180 / pi * cph(loopgain)
meas ac ugf_hz when gain_db = 0 fall = last
meas ac phase_at_ugf find phase_deg at = ugf_hz
let pm_deg = 180 + phase_at_ugf
let beyond = (phase_deg le -180) * (real(frequency) gt ugf_hz)
let margin_db = -gain_db + 1000 * (1 - beyond)
let gm_db = vecmin(margin_db)
echo loop_pm_deg $&pm_deg
echo loop_gm_db $&gm_db
echo loop_ugf_hz $&ugf_hz
alter @iprobe[acmag] = 0

* output noise, as the noise bench takes it
alter vref acmag = 1
noise v(vout) vref dec 20 10 100k
* the integrated plot is the current one after a noise run
let noise_uvrms = 1e6 * onoise_total
echo noise_uvrms $&noise_uvrms
.endc

.end
