* bias_startup: ldo_bias current 10 us after a 10 us supply ramp from 0 V
.include netlist/ldo_bias.spice

* supply ramp through the source impedance
* The dc value gives op the full supply. Without it op sees the pwl at t = 0 (0 V) and finds
* the zero-current state, while tran still starts from 0 V.
vsup src 0 dc {vdd} pwl(0 0 10u {vdd})
rsup src vin 0.5

* en tied to vin, ref from 0.8 V through the specification's 10 kOhm
vref refsrc 0 0.8
rref refsrc ref 10k
xbias vin 0 vin ref nb run runb on onb ldo_bias

* regulator sink fingers on nb, finger 1 is measured
vdrain1 drain1 0 0.6
vdrain drain 0 0.6
xsink1 drain1 nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsink2 drain nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsink3 drain nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsink4 drain nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsink5 drain nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsink6 drain nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsink7 drain nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsink8 drain nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsink9 drain nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsink10 drain nb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
set num_threads=1

* reference from the running operating point
* A finger outside 2.5 to 10 uA means the op found the zero-current state (or a transient
* op that settled there), so we fall back to the typical 5 uA. The three corners give 3.5 to 7.4 uA.
op
let iop = -i(vdrain1)
let iref = 5u
if iop ge 2.5u
  if iop le 10u
    let iref = iop
  end
end
echo op finger current $&iop A, reference $&iref A

* start-up from 0 V
tran 10n 20u 0 20n
let last = length(time) - 1
let tend = time[last]
let ifinal = -i(vdrain1)[last]
let ibias_err_pct = 100
if abs(tend - 20u) lt 1n
  let ibias_err_pct = 100 * abs(ifinal - op1.iref) / op1.iref
else
  echo transient stopped early at $&tend s
end
echo finger current at 20 us $&ifinal A
print ibias_err_pct
.endc

.end
