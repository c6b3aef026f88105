* share: the tail share that ldo_pass's sense finger gives, against the load current
.include netlist/ldo_pass.spice

vsup sup 0 {vdd}
rsup sup vin 0.5

* output held at 1.2 V, gate swept
vhold hold 0 1.2
vload vout hold 0
vgate gate 0 {vdd}
xpass vin 0 gate vout fbtap nb vin vin 0 sense ldo_pass

* bench bias, one unit diode from a 5 uA reference
ibias vin nb 5u
xunit nb nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* a copy of ldo_core's share fingers, drains at the tail's level
vtail tailsrc 0 0.35
vshare tail tailsrc 0
xshare1 tail sense 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xshare2 tail sense 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xshare3 tail sense 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
dc vgate 2 0 -2m
let iout = i(vload)
let ishare = -i(vshare)
meas dc share_light find ishare when iout = 0.5m
meas dc share_heavy find ishare when iout = 10m
let lift = 1e3 * (v(xpass.sdrain) - v(vout))
meas dc lift_light_mv find lift when iout = 0.5m
meas dc lift_heavy_mv find lift when iout = 10m
let share_light_per_800 = 800 * share_light / 0.5m
let share_heavy_per_800 = 800 * share_heavy / 10m
echo "share_light_per_800 = $&share_light_per_800"
echo "share_heavy_per_800 = $&share_heavy_per_800"
.endc

.end
