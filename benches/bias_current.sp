* bias_current: current of one nb unit sink, ldo_bias alone, en raised once the supply is up
.include netlist/ldo_bias.spice

* supply ramp through the source impedance, en high 5 us after the ramp
vsup src 0 pwl(0 0 10u {vdd})
rsup src vin 0.5
ven en 0 pwl(0 0 15u 0 15.01u {vdd})

* ref from 0.8 V through the specification's 10 kOhm
vref refsrc 0 0.8
rref refsrc ref 10k
xbias vin 0 en ref nb run runb on onb ldo_bias

* one sink of the core's unit size, drain held at 0.6 V
vdrain drain 0 0.6
xsink drain nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
set num_threads=1
option method=gear
tran 20n 40u 0 50n
let last = length(time) - 1
let tend = time[last]
let ibias_ua = 0
if abs(tend - 40u) lt 1n
  let ibias_ua = -1e6 * i(vdrain)[last]
else
  echo transient stopped early at $&tend s
end
let on_v = v(on)[last]
echo "on at 40 us $&on_v V"
echo "ibias_ua = $&ibias_ua"
.endc

.end
