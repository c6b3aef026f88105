* offset_ea1: ldo_ea1 alone at the regulator's levels, its current into v1 against fb less ref
vin vin 0 {level_vin}
vrun run 0 {level_vin}
vrunb runb 0 0
vref ref 0 {level_ref}
vdiff fb ref 0
vnb nb 0 {level_nb}
vsense sense 0 {level_sense}
vv1 v1 0 {level_v1}
xea1 vin 0 ref fb nb v1 run runb sense ldo_ea1

.control
set num_threads=1
dc vdiff -40m 40m 0.1m
let difference = v(fb) - v(ref)
let current = i(vv1)
echo ea1_fb_less_ref_v $&difference
echo ea1_v1_current_a $&current
.endc

.end
