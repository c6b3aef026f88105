* trim_decoder: the exported ldo_trim at codes -16, 0 and 15, operating point at 1.8 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/trim/ldo_trim.spice

.param vdd = 1.8
.param b4 = 1 b3 = 0 b2 = 0 b1 = 0 b0 = 0

vsup vdd 0 {vdd}
v4 t4 0 {b4 * vdd}
v3 t3 0 {b3 * vdd}
v2 t2 0 {b2 * vdd}
v1 t1 0 {b1 * vdd}
v0 t0 0 {b0 * vdd}
xdut t4 t3 t2 t1 t0
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ vdd 0 ldo_trim

.control
set num_threads=1
set errors = 0

* each code with the index of the one sel it must assert
foreach run 0 1 2
    if $run = 0
        alterparam b4 = 1
        alterparam b3 = 0
        alterparam b2 = 0
        alterparam b1 = 0
        alterparam b0 = 0
        let want = 0
        set code = -16
    end
    if $run = 1
        alterparam b4 = 0
        let want = 16
        set code = 0
    end
    if $run = 2
        alterparam b3 = 1
        alterparam b2 = 1
        alterparam b1 = 1
        alterparam b0 = 1
        let want = 31
        set code = 15
    end
    reset
    op

    let wrong = 0
    let highest_low = 0
    let index = 0
    while index < 32
        let level = v(s{$&index}) / v(vdd)
        if index = want
            let high = level
            if level < 0.9
                let wrong = wrong + 1
            end
        else
            if level > highest_low
                let highest_low = level
            end
            if level > 0.1
                let wrong = wrong + 1
            end
        end
        let index = index + 1
    end
    echo "code $code: sel[$&want] at $&high of the supply, highest other $&highest_low, wrong $&wrong"
    if wrong > 0
        set errors = 1
    end
end

if $errors = 0
    echo "trim_decoder: every code selects its own tap alone"
else
    echo "trim_decoder: FAILED"
end
quit
.endc
.end
