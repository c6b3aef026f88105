* psrr: supply rejection, closed loop and with the loop opened at fb
.include netlist/ldo_core.spice
.include netlist/ldo.spice

vsup sup 0 dc {vdd} ac 1
rsup sup vin 0.5
vref refsrc 0 0.8
rref refsrc ref 10k
xdut vin ref vout 0 vin 0 0 0 0 0 ldo
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload vout 0 {iload}
.param cload_side = {sqrt(100e-12 / sw_cap_mim_ca) - sw_cap_mim_dw * 1e6}

* open loop: the break closes at dc and holds fb at ac ground
vsup2 sup2 0 dc {vdd} ac 1
rsup2 sup2 vin2 0.5
vref2 refsrc2 0 0.8
rref2 refsrc2 ref2 10k
xopen vin2 ref2 vout2 0 fbtap2 fb2 vin2 0 0 0 0 0 ldo_open
lbreak fbtap2 fb2 1e9
cbreak fb2 0 1
xload2 vout2 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
iload2 vout2 0 {iload}

.control
set num_threads=1
op
ac dec 40 1k 100meg
let psrr_db = -db(v(vout) / v(vin))
let open_gain_db = db(v(vout2) / v(vin2))
meas ac psrr_100k_db find psrr_db at = 100e3
meas ac psrr_1m_db find psrr_db at = 1e6
meas ac psrr_10k_db find psrr_db at = 10e3
meas ac open_supply_gain_100k_db find open_gain_db at = 100e3
meas ac open_supply_gain_1m_db find open_gain_db at = 1e6

* worst rejection anywhere in the sweep, and where it falls
let psrr_min_db = vecmin(psrr_db)
let at_min = (psrr_db le psrr_min_db) * real(frequency)
let psrr_min_hz = vecmax(at_min)
echo "psrr_min_hz = $&psrr_min_hz"
echo "psrr_min_db = $&psrr_min_db"
.endc

.end
