* offset_divider: ldo_divider alone with vout held at the regulator's level, fbtap over vout at every code
vin vin 0 {level_vin}
vrunb runb 0 0
vout vout 0 {level_vout}
xdiv vin 0 vout fbtap runb vdec sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28
+ sel29 sel30 sel31 ldo_divider

* every sel low; the loop below raises one at a time to the decoder's level, vin
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0
vsel8 sel8 0 0
vsel9 sel9 0 0
vsel10 sel10 0 0
vsel11 sel11 0 0
vsel12 sel12 0 0
vsel13 sel13 0 0
vsel14 sel14 0 0
vsel15 sel15 0 0
vsel16 sel16 0 0
vsel17 sel17 0 0
vsel18 sel18 0 0
vsel19 sel19 0 0
vsel20 sel20 0 0
vsel21 sel21 0 0
vsel22 sel22 0 0
vsel23 sel23 0 0
vsel24 sel24 0 0
vsel25 sel25 0 0
vsel26 sel26 0 0
vsel27 sel27 0 0
vsel28 sel28 0 0
vsel29 sel29 0 0
vsel30 sel30 0 0
vsel31 sel31 0 0

.control
set num_threads=1
save v(fbtap) v(vout)
let sel_high = @vin[dc]

* code c selects tap c + 16
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter vsel$tap dc = $&sel_high
  op
  let code = $tap - 16
  let ratio_ppm = 1e6 * (v(fbtap) / v(vout) - 2 / 3)
  echo divider_code $&code ratio_less_two_thirds_ppm $&ratio_ppm
  alter vsel$tap dc = 0
end
.endc

.end
