* psrr_ip: supply rejection of the whole extracted IP, closed loop at code 0
.include netlist/ldo.spice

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
let vout_ip = v(vout)
echo "vout_ip_v = $&vout_ip"
ac dec 20 10k 10meg
let psrr_db = -db(v(vout) / v(vin))
meas ac psrr_ip_100k_db find psrr_db at = 100e3
meas ac psrr_ip_1m_db find psrr_db at = 1e6
.endc
.end
