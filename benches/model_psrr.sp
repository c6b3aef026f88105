* model_psrr: the transistors' supply rejection at 10 mA, for the model to be held against
vsup sup 0 dc {vdd} ac 1
rsup sup vin 0.5
vref refsrc 0 0.8
rref refsrc ref 10k
xdut vin ref vout 0 vin 0 0 0 0 0 ldo
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload vout 0 {iload}
.param cload_side = {sqrt(100e-12 / sw_cap_mim_ca) - sw_cap_mim_dw * 1e6}

.control
set num_threads=1
op
ac dec 20 1k 10meg
let psrr_db = -db(v(vout) / v(vin))
let frequencies = real(frequency)
echo psrr_hz $&frequencies
echo psrr_db $&psrr_db
.endc

.end
