* shutdown: supply current with en low, output free and output held at 1.2 V
.include netlist/ldo_core.spice
.include netlist/ldo.spice

* en through the driver's impedance: low for the operating point, and in the transient
* high until 10 us, so every node starts from where regulation left it
ven ensrc 0 dc 0 pwl(0 {vdd} 10u {vdd} 10.02u 0)
ren ensrc en 1k

* output free, discharged by the regulator itself
vsup sup 0 {vdd}
rsup sup vin 0.5
vref refsrc 0 0.8
rref refsrc ref 10k
xfree vin ref vfree 0 en 0 0 0 0 0 ldo_wired
xload vfree 0 sky130_fd_pr__cap_mim_m3_1 w={cload_side} l={cload_side}
.param cload_side = {sqrt(100e-12 / sw_cap_mim_ca) - sw_cap_mim_dw * 1e6}

* output held at 1.2 V by another supply
vsup2 sup2 0 {vdd}
rsup2 sup2 vin2 0.5
vref2 refsrc2 0 0.8
rref2 refsrc2 ref2 10k
xheld vin2 ref2 vheld 0 en 0 0 0 0 0 ldo_wired
vhold holdsrc 0 1.2
rhold holdsrc vheld 0.5

.control
set num_threads=1
op
let free_op_ua = -1e6 * i(vsup)
let held_op_ua = -1e6 * i(vsup2)
let hold_op_ma = -1e3 * i(vhold)
echo "free_op_ua = $&free_op_ua"
echo "held_op_ua = $&held_op_ua"
echo "hold_op_ma = $&hold_op_ma"

* A node that nothing drives keeps its charge for milliseconds, so the current is also read
* 2 ms after en falls.
tran 1u 2.01m 0 10u
meas tran free_tran avg i(vsup) from = 1.91m to = 2.01m
meas tran held_tran avg i(vsup2) from = 1.91m to = 2.01m
let free_tran_ua = -1e6 * free_tran
let held_tran_ua = -1e6 * held_tran
echo "free_tran_ua = $&free_tran_ua"
echo "held_tran_ua = $&held_tran_ua"
let free_op_ua = op1.free_op_ua
let held_op_ua = op1.held_op_ua
let shutdown_ua = free_op_ua
foreach reading held_op_ua free_tran_ua held_tran_ua
  if $reading gt shutdown_ua
    let shutdown_ua = $reading
  end
end
echo "shutdown_ua = $&shutdown_ua"
.endc

.end
