* bias_enable: ldo_bias alone, power-down current, en timing, glitch, restart and the ready threshold
.include netlist/ldo_bias.spice

.param tie=0
.param t0=5u
.param vstart={vdd}
.param tramp=10u
.param tdown=20m
.param vlow={vdd}

* supply, constant unless a run ramps it
vsup src 0 dc {vdd} pwl(0 {vstart} {tramp} {vdd} {tdown} {vdd} {tdown + 0.3m} {vlow})
rsup src vin 0.5

* en: rises at t0, a 10 ns low glitch at t0 + 30 us, low from t0 + 40 us to t0 + 45 us,
* and low for good from t0 + 80 us. With tie=1 en follows vin instead.
ven enpwl 0 dc 0 pwl(0 0 {t0} 0 {t0 + 1n} {vdd}
+ {t0 + 30u} {vdd} {t0 + 30u + 1n} 0 {t0 + 30u + 11n} 0 {t0 + 30u + 12n} {vdd}
+ {t0 + 40u} {vdd} {t0 + 40u + 1n} 0 {t0 + 45u} 0 {t0 + 45u + 1n} {vdd}
+ {t0 + 80u} {vdd} {t0 + 80u + 1n} 0)
etie en ensum vin 0 {tie}
epwl ensum 0 enpwl 0 {1 - tie}

* vin / 2, where on's edges are timed
ehalf half 0 vin 0 0.5

vref refsrc 0 0.8
rref refsrc ref 10k

xdut vin 0 en ref nb run runb on onb ldo_bias

* switch gates on on and onb
xcon on 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xconb onb 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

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
* The trapezoidal rule rings on the supply current by microamps here, so every run uses gear.
* reset drops the option, so it is set again after each one.
option method=gear

* power-down current from an operating point
op
let idd_off_op_na = -i(vsup) * 1e9
let op_ok = 1
if v(on) gt 0.1
  let op_ok = 0
end
if v(onb) lt 0.9 * v(vin)
  let op_ok = 0
end
if v(nb) gt 0.05
  let op_ok = 0
end
if v(xdut.np) lt 0.95 * v(vin)
  let op_ok = 0
end
echo "idd_off_op_na = $&idd_off_op_na"
echo "off_op_state_ok = $&op_ok"

* running current from an operating point
alterparam tie=1
reset
option method=gear
op
let idd_on_op_ua = -i(vsup) * 1e6
let ibias_op_ua = -i(vdrain1) * 1e6
echo "idd_on_op_ua = $&idd_on_op_ua"
echo "ibias_op_ua = $&ibias_op_ua"

* power-down current 1 ms after en last falls, the whole en sequence first
alterparam tie=0
reset
option method=gear
tran 1u 1.09m
let last = length(time) - 1
let idd_off_tran_na = 1e12
if abs(time[last] - 1.09m) lt 1n
  let idd_off_tran_na = -i(vsup)[last] * 1e9
end
echo "idd_off_tran_na = $&idd_off_tran_na"

* en edges, glitch and restart
tran 1n 80u 0 10n
let ta = 5u
let v10 = v(vin)[0] / 10
let v90 = 9 * v(vin)[0] / 10

let t_on = 1
let t_off = 1
let t_on2 = 1
meas tran t_on when v(on)=v(half) rise=1 from=$&ta
let tb = ta + 40u
meas tran t_off when v(on)=v(half) fall=1 from=$&tb
let tc = ta + 45u
meas tran t_on2 when v(on)=v(half) rise=1 from=$&tc
let en_rise_to_on_us = (t_on - ta) * 1e6
let en_fall_to_off_us = (t_off - tb) * 1e6
let restart_to_on_us = (t_on2 - tc) * 1e6
echo "en_rise_to_on_us = $&en_rise_to_on_us"
echo "en_fall_to_off_us = $&en_fall_to_off_us"
echo "restart_to_on_us = $&restart_to_on_us"

* on and onb edges, 10 to 90%
let on_rise = 1
let on_fall = 1
let onb_rise = 1
let onb_fall = 1
meas tran on_rise trig v(on) val=$&v10 rise=1 targ v(on) val=$&v90 rise=1
meas tran on_fall trig v(on) val=$&v90 fall=1 targ v(on) val=$&v10 fall=1
meas tran onb_fall trig v(onb) val=$&v90 fall=1 targ v(onb) val=$&v10 fall=1
meas tran onb_rise trig v(onb) val=$&v10 rise=1 targ v(onb) val=$&v90 rise=1
let edge_max = on_rise
if on_fall gt edge_max
  let edge_max = on_fall
end
if onb_rise gt edge_max
  let edge_max = onb_rise
end
if onb_fall gt edge_max
  let edge_max = onb_fall
end
let edge_max_ns = edge_max * 1e9
echo "edge_max_ns = $&edge_max_ns"

* glitch: on, onb and the finger current over the 5 us that follow
let tg = ta + 30u
let tg0 = tg - 1u
let tg1 = tg + 5u
let ibias_first = 0
let on_min = 0
let onb_max = 1e3
let ibias_min = 0
let ibias_max = 1e3
meas tran ibias_first avg i(vdrain1) from=$&tg0 to=$&tg
meas tran on_min min v(on) from=$&tg to=$&tg1
meas tran onb_max max v(onb) from=$&tg to=$&tg1
meas tran ibias_min min i(vdrain1) from=$&tg to=$&tg1
meas tran ibias_max max i(vdrain1) from=$&tg to=$&tg1
let glitch_on_dip_mv = (v(vin)[0] - on_min) * 1e3
let glitch_onb_rise_mv = onb_max * 1e3
let on_moved = 0
if glitch_on_dip_mv gt 0.1 * v(vin)[0] * 1e3
  let on_moved = 1
end
if glitch_onb_rise_mv gt 0.1 * v(vin)[0] * 1e3
  let on_moved = 1
end
let glitch_ibias_err_pct = 100 * abs(ibias_max - ibias_first) / abs(ibias_first)
if abs(ibias_min - ibias_first) gt abs(ibias_max - ibias_first)
  let glitch_ibias_err_pct = 100 * abs(ibias_min - ibias_first) / abs(ibias_first)
end
echo "glitch_on_dip_mv = $&glitch_on_dip_mv"
echo "glitch_onb_rise_mv = $&glitch_onb_rise_mv"
echo "glitch_on_moved = $&on_moved"
echo "glitch_ibias_err_pct = $&glitch_ibias_err_pct"

* restart after 5 us low against the first start, 25 us after each rising edge
let tr0 = tc + 24u
let tr1 = tc + 25u
let ibias_restart = 0
meas tran ibias_restart avg i(vdrain1) from=$&tr0 to=$&tr1
let restart_err_pct = 100 * abs(ibias_restart - ibias_first) / abs(ibias_first)
let isup_on = 0
meas tran isup_on avg i(vsup) from=$&tg0 to=$&tg
let idd_on_tran_ua = -isup_on * 1e6
echo "restart_err_pct = $&restart_err_pct"
echo "idd_on_tran_ua = $&idd_on_tran_ua"

* ready on a slow supply ramp with en tied to vin, up in 1 ms and down to 1.3 V
alterparam tie=1
alterparam t0=20m
alterparam vstart=0
alterparam tramp=1m
alterparam tdown=1.05m
alterparam vlow=1.3
reset
option method=gear
tran 10n 1.4m 0 50n
let vin_on_rise = 0
let vin_on_fall = 0
meas tran vin_on_rise find v(vin) when v(on)=v(half) rise=1 from=0.1m
meas tran vin_on_fall find v(vin) when v(on)=v(half) fall=1 from=1.05m
let vin_ready_rise_v = vin_on_rise
let vin_ready_fall_v = vin_on_fall
let ready_hyst_mv = (vin_on_rise - vin_on_fall) * 1e3
echo "vin_ready_rise_v = $&vin_ready_rise_v"
echo "vin_ready_fall_v = $&vin_ready_fall_v"
echo "ready_hyst_mv = $&ready_hyst_mv"
.endc

.end
