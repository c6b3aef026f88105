* mux: on-resistance of the trim multiplexer and the leakage of its off switches into fb
vsup vin 0 {vdd}
vrunb runb 0 0
vfb fb 0 0.8

xdiv vin 0 vout fb runb vdec sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28
+ sel29 sel30 sel31 ldo_divider

* one code a window, sel at vin with 1 ns edges, code -16 first
.param window = 4u
vsel0 sel0 0 pulse(0 {vdd} {0*window} 1n 1n {window - 1n} {40*window})
vsel1 sel1 0 pulse(0 {vdd} {1*window} 1n 1n {window - 1n} {40*window})
vsel2 sel2 0 pulse(0 {vdd} {2*window} 1n 1n {window - 1n} {40*window})
vsel3 sel3 0 pulse(0 {vdd} {3*window} 1n 1n {window - 1n} {40*window})
vsel4 sel4 0 pulse(0 {vdd} {4*window} 1n 1n {window - 1n} {40*window})
vsel5 sel5 0 pulse(0 {vdd} {5*window} 1n 1n {window - 1n} {40*window})
vsel6 sel6 0 pulse(0 {vdd} {6*window} 1n 1n {window - 1n} {40*window})
vsel7 sel7 0 pulse(0 {vdd} {7*window} 1n 1n {window - 1n} {40*window})
vsel8 sel8 0 pulse(0 {vdd} {8*window} 1n 1n {window - 1n} {40*window})
vsel9 sel9 0 pulse(0 {vdd} {9*window} 1n 1n {window - 1n} {40*window})
vsel10 sel10 0 pulse(0 {vdd} {10*window} 1n 1n {window - 1n} {40*window})
vsel11 sel11 0 pulse(0 {vdd} {11*window} 1n 1n {window - 1n} {40*window})
vsel12 sel12 0 pulse(0 {vdd} {12*window} 1n 1n {window - 1n} {40*window})
vsel13 sel13 0 pulse(0 {vdd} {13*window} 1n 1n {window - 1n} {40*window})
vsel14 sel14 0 pulse(0 {vdd} {14*window} 1n 1n {window - 1n} {40*window})
vsel15 sel15 0 pulse(0 {vdd} {15*window} 1n 1n {window - 1n} {40*window})
vsel16 sel16 0 pulse(0 {vdd} {16*window} 1n 1n {window - 1n} {40*window})
vsel17 sel17 0 pulse(0 {vdd} {17*window} 1n 1n {window - 1n} {40*window})
vsel18 sel18 0 pulse(0 {vdd} {18*window} 1n 1n {window - 1n} {40*window})
vsel19 sel19 0 pulse(0 {vdd} {19*window} 1n 1n {window - 1n} {40*window})
vsel20 sel20 0 pulse(0 {vdd} {20*window} 1n 1n {window - 1n} {40*window})
vsel21 sel21 0 pulse(0 {vdd} {21*window} 1n 1n {window - 1n} {40*window})
vsel22 sel22 0 pulse(0 {vdd} {22*window} 1n 1n {window - 1n} {40*window})
vsel23 sel23 0 pulse(0 {vdd} {23*window} 1n 1n {window - 1n} {40*window})
vsel24 sel24 0 pulse(0 {vdd} {24*window} 1n 1n {window - 1n} {40*window})
vsel25 sel25 0 pulse(0 {vdd} {25*window} 1n 1n {window - 1n} {40*window})
vsel26 sel26 0 pulse(0 {vdd} {26*window} 1n 1n {window - 1n} {40*window})
vsel27 sel27 0 pulse(0 {vdd} {27*window} 1n 1n {window - 1n} {40*window})
vsel28 sel28 0 pulse(0 {vdd} {28*window} 1n 1n {window - 1n} {40*window})
vsel29 sel29 0 pulse(0 {vdd} {29*window} 1n 1n {window - 1n} {40*window})
vsel30 sel30 0 pulse(0 {vdd} {30*window} 1n 1n {window - 1n} {40*window})
vsel31 sel31 0 pulse(0 {vdd} {31*window} 1n 1n {window - 1n} {40*window})

* output for each code: where the selected tap sits at 0.8 V, for the leakage, and 60 mV higher in
* the first half of the window, for the on-resistance
* unit_ratio is a string unit over a leg segment at tt, 360 Ohm over 37.2 kOhm.
.param unit_ratio = 0.00969
.func level(tap) {0.8 * (48 * unit_ratio + 6) / ((48 - tap) * unit_ratio + 4)}
vbase base 0 pwl(
+ 0 {level(0)} 4u {level(0)} 4.01u {level(1)} 8u {level(1)} 8.01u {level(2)} 12u {level(2)}
+ 12.01u {level(3)} 16u {level(3)} 16.01u {level(4)} 20u {level(4)} 20.01u {level(5)} 24u {level(5)}
+ 24.01u {level(6)} 28u {level(6)} 28.01u {level(7)} 32u {level(7)} 32.01u {level(8)} 36u {level(8)}
+ 36.01u {level(9)} 40u {level(9)} 40.01u {level(10)} 44u {level(10)} 44.01u {level(11)}
+ 48u {level(11)} 48.01u {level(12)} 52u {level(12)} 52.01u {level(13)} 56u {level(13)}
+ 56.01u {level(14)} 60u {level(14)} 60.01u {level(15)} 64u {level(15)} 64.01u {level(16)}
+ 68u {level(16)} 68.01u {level(17)} 72u {level(17)} 72.01u {level(18)} 76u {level(18)}
+ 76.01u {level(19)} 80u {level(19)} 80.01u {level(20)} 84u {level(20)} 84.01u {level(21)}
+ 88u {level(21)} 88.01u {level(22)} 92u {level(22)} 92.01u {level(23)} 96u {level(23)}
+ 96.01u {level(24)} 100u {level(24)} 100.01u {level(25)} 104u {level(25)} 104.01u {level(26)}
+ 108u {level(26)} 108.01u {level(27)} 112u {level(27)} 112.01u {level(28)} 116u {level(28)}
+ 116.01u {level(29)} 120u {level(29)} 120.01u {level(30)} 124u {level(30)} 124.01u {level(31)}
+ 128u {level(31)})
vron vout base pulse(0.06 0 {window / 2} 10n 10n {window / 2 - 10n} {window})

.control
set num_threads=1

* Gear integration: with the trapezoidal rule the speed-up capacitor's current rings from step
* to step between the two sources that hold its plates, far above the leakage. The default gmin
* across the 32 junctions on fb alone reads as 26 pA, and the default tolerances as tens of pA.
option method=gear gmin=1e-15 reltol=1e-6 vntol=1e-12 abstol=1e-16

foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  save v(xdiv.tap$tap)
end
save i(vfb) v(vout)
tran 10n 128u 0 10n

* each figure at the end of its half window, worst over the codes
* In the on half the selected switch carries all of fb's current but the off switches' nA, so its
* current is read at vfb, which works on the extracted divider too. In the leakage half its current
* is taken from its drop and the on-resistance, and the drop is formed before meas rounds it.
let ron_ohm = 0
let leak_na = 0
let ron_code = 0
let leak_code = 0
let window_s = 4u
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let drop_v = v(xdiv.tap$tap) - 0.8
  let fb_a = i(vfb)
  let ron_at = ($tap + 0.5) * window_s - 20n
  let leak_at = ($tap + 1) * window_s - 20n
  meas tran ron_drop_v find drop_v at = $&ron_at
  meas tran ron_switch_a find fb_a at = $&ron_at
  meas tran leak_drop_v find drop_v at = $&leak_at
  meas tran leak_fb_a find fb_a at = $&leak_at
  let code = $tap - 16
  let ron_now = ron_drop_v / ron_switch_a
  let leak_on_a = leak_drop_v / ron_now
  let leak_now = 1e9 * abs(leak_on_a - leak_fb_a)
  echo code $&code ron $&ron_now Ohm leak $&leak_now nA
  if ron_now gt ron_ohm
    let ron_ohm = ron_now
    let ron_code = code
  end
  if leak_now gt leak_na
    let leak_na = leak_now
    let leak_code = code
  end
end
echo "mux_ron_ohm = $&ron_ohm"
echo "mux_ron_code = $&ron_code"
echo "mux_leak_na = $&leak_na"
echo "mux_leak_code = $&leak_code"
.endc

.end
