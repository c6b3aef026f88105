* psrr: supply rejection, closed loop and with the loop opened at fb
.include netlist/ldo_core.spice
.include netlist/ldo.spice

vsup sup 0 dc {vdd} ac 1
rsup sup vin 0.5
vref refsrc 0 0.8
rref refsrc ref 10k
xdut vin ref vout 0 vin trim4 trim3 trim2 trim1 trim0 ldo_wired

* trim pins of the closed loop, code 0 until the extreme codes are run
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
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

* the closed loop at codes -16 and 15, where the tap moves beta and the divider's Thevenin most
* Vectors stay with the plot they were made in, so what the codes share is kept in variables.
let high_v = @vsup[dc]
set high = "$&high_v"
set worst_psrr = 1000
foreach code -16 15
  if $code lt 0
    set name = low_code
    alter vtrim4 dc = $high
    alter vtrim3 dc = 0
    alter vtrim2 dc = 0
    alter vtrim1 dc = 0
    alter vtrim0 dc = 0
  else
    set name = high_code
    alter vtrim4 dc = 0
    alter vtrim3 dc = $high
    alter vtrim2 dc = $high
    alter vtrim1 dc = $high
    alter vtrim0 dc = $high
  end
  op
  ac lin 1 100k 100k
  let psrr_now = -db(v(vout) / v(vin))
  echo "psrr_100k_{$name}_db = $&psrr_now"
  if psrr_now lt $worst_psrr
    set worst_psrr = "$&psrr_now"
  end
end
echo "trim_psrr_100k_db = $worst_psrr"
.endc

.end
