* pass_share: pass current over the sense diodes' current at 10 mA, ldo_pass alone
.include netlist/ldo_pass.spice

vsup sup 0 {vdd}
rsup sup vin 0.5

* output held at 1.2 V, the load's current read in vload, gate swept
vhold hold 0 1.2
vload vout hold 0
vgate gate 0 {vdd}
vtap fbtap 0 0.8
xpass vin 0 gate vout fbtap nb vin vin 0 sense ldo_pass

* bench bias, one unit diode from a 5 uA reference
ibias vin nb 5u
xunit nb nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* One sense diode unit outside the cell, its drain held at the sense node by a bench source,
* carries a sixteenth of the diodes' current without loading the node.
esense copy 0 sense 0 1
vcopy copy copyd 0
xcopy copyd sense 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
dc vgate 2 0 -1m
let iout = i(vload)
let idiodes = 16 * i(vcopy)
meas dc sense_heavy find idiodes when iout = 10m
let share_ratio = 10m / sense_heavy
echo "share_ratio = $&share_ratio"
.endc

.end
