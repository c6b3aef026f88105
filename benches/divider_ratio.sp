* divider_ratio: fbtap over vout of ldo_divider alone at code 0, vout held at 1.2 V
vsup sup 0 {vdd}
rsup sup vin 0.5
vhold hold 0 1.2
rhold hold vout 0.5
vrunb runb 0 0

* code 0: sel16 at the decoder's supply, every other sel at gnd
xdiv vin 0 vout fbtap runb vdec 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdec 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ ldo_divider

.control
set num_threads=1
set numdgt=7
op
let ratio = v(fbtap) / v(vout)
print ratio
.endc

.end
