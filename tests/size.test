package require tcltest 2.5
namespace import tcltest::*
file mkdir build/test
configure -tmpdir build/test {*}$argv

lappend auto_path thrsize
package require thrsize
source [file join [file dirname [info script]] helpers.tcl]

set sizing_file [file join [temporaryDirectory] wake33.tcl]
thrsize::size::save [dict get [thrsize::size::solve [thrsize spec load specs/wake33.tcl]] sizing] \
    $sizing_file specs/wake33.tcl
set sizing [thrsize::size::load $sizing_file]

# dVBE and VBE
test size-1.1 {dVBE at 27 C is 53.78 mV within 0.1 %} -body {
    # k T / q = 1.380649e-23 x 300.15 / 1.602176634e-19 = 25.865 mV, times ln 8 = 2.0794
    set value [dict get [thrsize::eq::dvbe [thrsize::size::kelvin 27 -40 125]] value]
    within $value 53.78e-3 [expr {53.78e-3 * 1e-3}]
} -result 1

test size-1.2 {kT/q takes any number without a range check} -body {
    list [thrsize::eq::thermal_voltage 0] [expr {[thrsize::eq::thermal_voltage -40] < 0}]
} -result {0.0 1}

test size-1.3 {dVBE line} -body {
    dict get [thrsize::eq::dvbe 300.15] line
} -result {dVBE = (kT/q) ln(8) = 25.865 mV x 2.0794 = 53.78 mV at 300.15 K}

# one sky130_fd_pr__pnp_05v5_W3p40L3p40 at 1 uA in an ngspice 45 operating point at tt
foreach {number celsius simulated} {1 -40 0.804123 2 30 0.673813 3 125 0.484611} {
    test size-2.$number "VBE at 1 uA and $celsius C within 0.5 mV of ngspice" -body {
        set value [dict get [thrsize::eq::vbe 1e-6 [thrsize::size::kelvin $celsius -40 125]] value]
        within $value $simulated 0.5e-3
    } -result 1
}

test size-2.4 {VBE is zero without forward current} -body {
    list [dict get [thrsize::eq::vbe 0 300.15] value] [dict get [thrsize::eq::vbe -1e-6 233.15] value]
} -result {0.0 0.0}

# branch current
test size-3.1 {I_PTAT without CTAT legs against a hand calculation} -body {
    # ctat_ratio 0, R1 = 27 kOhm: the card's dVBE at the PNP current (as in equations-2.3)
    # is 54.325 mV, so I = 54.325 mV / 27 kOhm = 2.01203 uA
    set value [dict get [thrsize::eq::branch_current 300.15 27e3 0] value]
    within $value 2.01203e-6 [expr {2.01203e-6 * 1e-5}]
} -result 1

test size-3.2 {CTAT legs add VBE / R3} -body {
    # R1 = 45 kOhm, R3 = 837 kOhm: dVBE 54.352 mV, PNP current 1.207811 uA, VBE 684.434 mV,
    # I = 1.207811 uA + 684.434 mV / 837 kOhm = 2.025534 uA
    set result [thrsize::eq::branch_current 300.15 45e3 837e3]
    list [within [dict get $result value] 2.025534e-6 1e-11] [within [dict get $result pnp] 1.207811e-6 1e-11]
} -result {1 1}

test size-3.3 {R1 solved for 2 uA gives 2 uA back} -body {
    set r1 [dict get [thrsize::eq::r1_for_current 2e-6 300.15 18.6] value]
    set value [dict get [thrsize::eq::branch_current 300.15 $r1 [expr {18.6 * $r1}]] value]
    within $value 2e-6 1e-9
} -result 1

# unit resistor
test size-4.1 {unit strip of 10 um at 25 C against a hand calculation} -body {
    # weff - 0.0672 (0.69 - 0.35) = 0.35 - 0.056 - 0.022848 = 0.271152 um
    # body = 2000 x (10 - 0.0592) / 0.271152 = 73322.7 Ohm
    # head = 188.2 / (0.271152 + 1.41) = 111.95 Ohm at each end, 73546.6 Ohm in all
    set value [dict get [thrsize::eq::unit_resistor 10 298.15] value]
    within $value 73546.6 0.5
} -result 1

test size-4.2 {card TC body at 125 C is R25 (1 + tc1 100 + tc2 100^2)} -body {
    # tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3, tc2 = 2.7e-6, factor 0.78, 73322.7 x 0.78 = 57191.7 Ohm
    set body [dict get [thrsize::eq::unit_resistor 10 398.15 card] body]
    within $body 57191.7 0.5
} -result 1

test size-4.3 {sign-off body stays flat from -40 to 125 C} -body {
    list [dict get [thrsize::eq::unit_resistor 10 233.15 signoff] body] \
        [dict get [thrsize::eq::unit_resistor 10 398.15 signoff] body]
} -match glob -result {73322.7* 73322.7*}

test size-4.4 {head follows its own TC in both models} -body {
    # 111.95 x (1 - 4.3e-4 x 100 - 1.3e-5 x 100^2) = 92.58 Ohm
    list [within [dict get [thrsize::eq::unit_resistor 10 398.15 signoff] head] 92.58 0.01] \
        [within [dict get [thrsize::eq::unit_resistor 10 398.15 card] head] 92.58 0.01]
} -result {1 1}

test size-4.5 {unit length lands on the 0.005 um grid and gives the resistance back} -body {
    set length [dict get [thrsize::eq::unit_length R1 45.3e3 2 300.15] value]
    set unit [dict get [thrsize::eq::unit_resistor $length 300.15] value]
    list [expr {abs($length / 0.005 - round($length / 0.005)) < 1e-9}] \
        [within [expr {2 * $unit}] 45.3e3 [expr {2 * 0.0025 * 2000 / 0.271152}]]
} -result {1 1}

# temperature interface
test size-5.1 {temperatures just past the range and its 5 C margin are refused} -body {
    list [error_of {thrsize::size::kelvin -45.01 -40 125}] [error_of {thrsize::size::kelvin 130.01 -40 125}]
} -match glob -result {{temperature -45.01 C is outside -45.0 C to 130.0 C*} {temperature 130.01 C is outside*}}

test size-5.2 {the ends of the margin are accepted in kelvin} -body {
    list [thrsize::size::kelvin -45 -40 125] [thrsize::size::kelvin 130 -40 125]
} -result {228.14999999999998 403.15}

test size-5.3 {the prediction refuses a temperature past the range} -body {
    list [error_of {thrsize::size::predict_current tt 3.3 -45.01 typical $sizing_file}] \
        [error_of {thrsize::size::predict_current tt 3.3 130.01 typical $sizing_file}]
} -match glob -result {{temperature -45.01 C is outside*} {temperature 130.01 C is outside*}}

test size-5.4 {the prediction refuses an unknown corner and a supply past the range} -body {
    list [error_of {thrsize::size::predict_current nokit 3.3 27 typical $sizing_file}] \
        [error_of {thrsize::size::predict_current tt 3.3 27 nominal $sizing_file}] \
        [error_of {thrsize::size::predict_current tt 3.61 27 typical $sizing_file}]
} -match glob -result {{unknown corner 'nokit'*} {unknown corner 'nominal'*} {supply '3.61' is outside 3.0 V to 3.6 V}}

# sizing file
test size-6.1 {missing sizing file fails to load} -body {
    error_of {thrsize::size::load tests/cases/no_such_sizing.tcl}
} -result {sizing tests/cases/no_such_sizing.tcl: no such file}

test size-6.2 {garbled sizing file fails to load} -body {
    error_of {thrsize::size::load tests/cases/sizing_garbled.tcl}
} -match glob -result {sizing tests/cases/sizing_garbled.tcl: garbled Tcl*}

test size-6.3 {sizing file without a cell key fails to load} -body {
    error_of {thrsize::size::load tests/cases/sizing_missing_key.tcl}
} -result {sizing tests/cases/sizing_missing_key.tcl: missing key r1_l}

test size-6.4 {the written sizing names its writer and holds every cell key} -body {
    set channel [open $sizing_file]
    set first [gets $channel]
    close $channel
    set missing {}
    foreach key $thrsize::size::cell_keys {
        if {![dict exists $sizing $key]} {
            lappend missing $key
        }
    }
    list $first $missing
} -result {{# Written by thrsize size from specs/wake33.tcl} {}}

test size-6.5 {the cell takes the sizing} -body {
    llength [dict get [thrsize::cells::ptat_core $sizing] devices]
} -match regexp -result {^[1-9][0-9]*$}

test size-6.6 {stored branch current meets the target within 1 %} -body {
    within [dict get $sizing iptat_ua] 2.0 0.02
} -result 1

# command line
test size-7.0 {thrsize size prints each equation beside its number and writes the sizing} -body {
    set out [file join [temporaryDirectory] printed.tcl]
    list [thrsize size -spec specs/wake33.tcl -out $out] [expr {[thrsize::size::load $out] eq $sizing}]
} -match glob -output {(1) dVBE = (kT/q) ln(8) = 25.865 mV x 2.0794 = 53.78 mV at 300.15 K
(2) VBE = *
(3) dVBE = VBE(IE) - VBE(IE / 8) = *
(21) I (card TC on the body) = *
(22) I at the corners, sign-off model and card TC: tt (tt, typical passives, 27 C) * fast_hot (ff, low passives, 125 C) *
(23) window *
(24) Itail, Ipull-up, V(X) and I(VDD) at the corners: tt (3.3 V) *; slow_cold (3.0 V) *; fast_hot (3.6 V) *
(25) mirror copies on PG: 2 units of I / 2 into VREF (1 I), M = 4 copies of I into C_T (8 units)
(26) R_A = 20 R1 (40 units), R_B = 38 units: VREF * V at tt; over 0 to 70 C, sign-off model, worst corner: error * C, sensitivity * %/K, budget * C; card-TC margin +* %
(27) R_A = 24 R1 (48 units), *
(35) R_A = 56 R1 (112 units), *
(36) R_A = 20 R1 (40 units), the least budgeted error (* C) among the 10 of 10 choices whose card-TC frequencies stay inside the window
(37) R_B = VREF / (I - (VREF - VBE3) / R_A) = 1.210 V / * = * units of 22.80 kOhm, 38 units give VREF = * V at 300.15 K
(38) budget = core + VREF bow / S + 2 f dt_d / S = *
(39) margin = min((fmin - 1.700 MHz) / 1.700 MHz, (3.100 MHz - fmax) / 3.100 MHz) = *
(40) VREF = alpha (I R_A + VBE3) = 0.4872 x (1.999 uA x 912.0 kOhm + * mV) = 1.213 V at 300.15 K, Q3 at (VREF - VBE3) / R_A = *
(41) C_T = M I (1 / (2 f) - t_d) / VREF = 4 x 1.999 uA x (1 / (2 x 2.200 MHz) - 10.00 ns) / 1.213 V = 1.433 pF
(42) ramp time = C_T VREF / (M I) = 1.433 pF x 1.213 V / (4 x 1.999 uA) = 217.3 ns
(43) f_OSC = 1 / (2 (ramp time + t_d)) = 1 / (2 x (217.3 ns + 10.00 ns)) = 2.200 MHz
(44) tt (tt, typical passives), sign-off model, C_T * for 2.200 MHz at 300.15 K: VREF * V and f * MHz at -40, 0, 27, 70, 125 C, calibrated error * C over 0 to 70 C and * C over -40 to 125 C
(45) slow_cold (ss, high passives), sign-off model, *
(46) fast_hot (ff, low passives), sign-off model, *
(47) tt (tt, typical passives), card TC, *
(48) slow_cold (ss, high passives), card TC, *
(49) fast_hot (ff, low passives), card TC, *
(50) trim span = g C_T (1 -/+ 5.1 %) (1 -/+ 5.0 %) at each corner: tt 0.977 x 1.433 pF = 1.400 pF, 1.262 pF to 1.545 pF; slow_cold 0.977 x *; fast_hot 0.977 x *
(51) bits = least n with (u - C_off / (2^n - 1)) / 2 / low <= 0.70 % at every corner: 7 bits leave +/-0.551 % at slow_cold, 6 would leave +/-1.00* % at slow_cold
(52) unit and fixed part: a 2.00 um square, u = ca (w + dw)^2 = tt 9.245 fF, slow_cold 11.24 fF, fast_hot 7.517 fF; F = * = 83 units with W = 270.0 fF and C_off = -109.0 fF, F + 127 = 210 >= max (high - W) / u = *; C_eff from W + C_off + u F to W + u (F + 127): tt *
(53) trim code = (g C_T - W - C_off - u F) / (u - C_off / N) at the design temperature, sign-off model: tt *, so 47 *, slow_cold *, so 10 *, fast_hot *, so 103 * of 0 to 127
(54) comparator input = VREF (1 -/+ 3 sigma) = *} -result {*/build/test/printed.tcl 1} -cleanup {
    file delete $out
}

test size-7.5 {the sizing prints 54 lines} -body {
    llength [dict get [thrsize::size::solve [thrsize spec load specs/wake33.tcl]] lines]
} -result 54

test size-7.1 {-reference prints the Group 1 sizing beside its published figures} -body {
    thrsize size -reference
} -match glob -output {(1) dVBE = *
(2) R1 = 12 x 7.535 kOhm = 90.42 kOhm, R_ref = 70.667 x 7.535 kOhm = 532.5 kOhm
(3) I = dVBE/R1 = *
(4) VREF = I R_A + VBE3 = *
(5) I predicted * against 1.100 uA published (* %)
(6) VREF predicted * against 1.227 V published (* %)
(7) the published current needs *} -result {}

test size-7.2 {unknown option} -body {
    error_of {thrsize size -colour blue}
} -result {thrsize size: unknown option '-colour', expected -spec, -out, -fmin, -fmax, -tmin, -tmax or -reference}

test size-7.3 {report is not written yet} -body {
    error_of {thrsize report}
} -result {thrsize report: not written yet}

test size-7.4 {a CTAT ratio of 0 leaves the legs out} -body {
    set spec [thrsize spec load specs/wake33.tcl]
    dict set spec targets ctat_ratio 0
    set result [thrsize::size::solve $spec]
    set zero [dict get $result sizing]
    list [dict get $zero r3_units] [expr {[dict get $zero r3_l] == [dict get $zero r1_l]}] \
        [within [dict get $zero iptat_ua] 2.0 0.02]
} -result {0 1 1}

# prediction
test size-8.1 {prediction at tt and 27 C equals the stored branch current} -body {
    within [thrsize::size::predict_current tt 3.3 27 typical $sizing_file] [dict get $sizing iptat_ua] 1e-4
} -result 1

test size-8.2 {high sheet resistance predicts less current than low} -body {
    set high [thrsize::size::predict_current tt 3.3 27 high $sizing_file]
    set low [thrsize::size::predict_current tt 3.3 27 low $sizing_file]
    list [expr {$high < $low}] [expr {$high < [dict get $sizing iptat_ua]}]
} -result {1 1}

test size-8.3 {the card TC spans more than the sign-off model} -body {
    expr {[dict get $sizing ratio_card] > [dict get $sizing ratio_signoff]}
} -result 1

# branch current at the corners of the specification
test size-9.1 {card TC column at slow_cold against a hand calculation} -body {
    # ss, high passives, 233.15 K. narrow width 0.35 - 0.056 + 2 x 5.5e-9 - 0.0672 x 0.34 = 0.271152 um,
    # tc1 = -1.47e-3 - 5e-7 x 2300 = -2.62e-3, body factor 1 + 0.1703 + 2.7e-6 x 65^2 = 1.181708,
    # head 188.2 / 1.681152 x 1.125 x (1 + 4.3e-4 x 65 - 1.3e-5 x 65^2) = 122.543 Ohm.
    # R1 unit = 2300 x 3.0608 / 0.271152 x 1.181708 + 2 x 122.543 = 30925.41 Ohm, R1 = 61850.82 Ohm
    # R3 unit = 2300 x 22.9508 / 0.271152 x 1.181708 + 2 x 122.543 = 230295.4 Ohm, R3 = 1151477 Ohm
    # the card's dVBE at ss and high passives settles the PNP current at 0.683458 uA, and
    # I = 0.683458 uA + VBE / 1151477 Ohm = 1.377964 uA
    set index [lsearch [dict get $sizing corner_names] slow_cold]
    set card [lindex [dict get $sizing i_corner_card_ua] $index]
    set vbe [dict get [thrsize::eq::vbe 0.683458e-6 233.15 ss high] value]
    list [within $card [expr {0.683458 + 1e6 * $vbe / 1151477}] 1e-4] [within $card 1.377964 1e-4]
} -result {1 1}

# Figures of one run in tests/cases/core_runs.txt, the design runs of the extracted core
proc recorded {bench corner} {
    foreach line [split [slurp tests/cases/core_runs.txt] \n] {
        if {[lindex $line 0] eq $bench && [lindex $line 1] eq $corner} {
            set figures {}
            foreach pair [lrange $line 2 end] {
                lassign [split $pair =] key value
                dict set figures $key $value
            }
            return $figures
        }
    }
    error "tests/cases/core_runs.txt has no $bench at $corner"
}

test size-9.2 {sign-off column at each corner against the extracted core in ngspice} -body {
    set result {}
    foreach name [dict get $sizing corner_names] value [dict get $sizing i_corner_signoff_ua] {
        set simulated [dict get [recorded core_op $name] iptat_ua]
        lappend result $name [within $value $simulated [expr {0.005 * $simulated}]]
    }
    set result
} -result {tt 1 slow_cold 1 fast_hot 1}

test size-9.4 {tail, pull-up, second stage and supply at each corner within 20 % of the extracted core} -body {
    set result {}
    foreach name [dict get $sizing corner_names] \
            tail [dict get $sizing tail_corner_ua] pullup [dict get $sizing pullup_corner_ua] \
            gate [dict get $sizing stage_vgs_corner_v] supply [dict get $sizing supply_corner_ua] \
            branch [dict get $sizing i_corner_signoff_ua] {
        set simulated [recorded core_op $name]
        foreach {predicted key} [list $tail itail_ua $pullup ipullup_ua $gate vx_v $supply isupply_ua \
                $branch istage_ua] {
            set value [dict get $simulated $key]
            if {![within $predicted $value [expr {0.2 * $value}]]} {
                lappend result "$name $key: predicted $predicted, simulated $value"
            }
        }
    }
    set result
} -result {}

test size-9.5 {the record of the design runs is read, and a missing run is refused} -body {
    list [dict get [recorded core_leak fast_hot] vdd] [error_of {recorded core_leak slow_cold}]
} -result {3.6 {tests/cases/core_runs.txt has no core_leak at slow_cold}}

test size-9.3 {the prediction of the post script is the sign-off column} -body {
    set index [lsearch [dict get $sizing corner_names] fast_hot]
    within [thrsize::size::predict_current ff 3.6 125 low $sizing_file] \
        [lindex [dict get $sizing i_corner_signoff_ua] $index] 1e-4
} -result 1

# VREF
test size-10.1 {VREF with R_B left out is I R_A + VBE3} -body {
    # 1 uA x 500 kOhm = 0.5 V, plus VBE at 1 uA and 300.15 K
    set vbe [dict get [thrsize::eq::vbe 1e-6 300.15] value]
    within [dict get [thrsize::eq::vref 1e-6 500e3 {} 300.15] value] [expr {0.5 + $vbe}] 1e-9
} -result 1

test size-10.2 {R_B scales the sum by R_B / (R_A + R_B), with VBE3 at Q3's own current} -body {
    # R_A = 600 kOhm, R_B = 1.2 MOhm: alpha = 2/3, VREF = 2/3 (0.6 V + VBE3) with VBE3 at
    # (VREF - VBE3) / R_A; by bisection on that current (as in equations-7.1) 306.3386 nA,
    # VBE3 = 648.5905 mV and VREF = 832.3936 mV
    set result [thrsize::eq::vref 1e-6 600e3 1.2e6 300.15]
    set vbe [dict get $result vbe]
    list [within [dict get $result alpha] [expr {2 / 3.0}] 1e-12] [within [dict get $result value] 0.8323936 1e-6] \
        [within [dict get $result value] [expr {2 / 3.0 * (0.6 + $vbe)}] 1e-9] \
        [within $vbe [dict get [thrsize::eq::vbe [dict get $result pnp] 300.15] value] 1e-6]
} -result {1 1 1 1}

# reference sizing
test size-11.1 {the Group 1 current and VREF by hand} -body {
    # I = dVBE / (12 x 7535 Ohm) with the card's dVBE at that current, 54.397 mV, so 0.601618 uA,
    # and VREF = I x 70.667 x 7535 Ohm + VBE(I) = 0.320349 V + 0.666228 V = 0.986577 V
    set result [thrsize::size::reference]
    list [within [dict get $result current] 0.601618e-6 1e-11] [within [dict get $result vref] 0.986577 1e-5]
} -result {1 1}

test size-11.2 {the emitter ratio that the published current would need} -body {
    # 1.10 uA x 90.42 kOhm = 99.462 mV, exp(99.462 mV / 25.8654 mV) = 46.8
    format %.1f [dict get [thrsize::size::reference] ratio]
} -result 46.8

# frequency window and temperature range
set window_line {window fmax / fmin = 3.100 MHz / 1.700 MHz = 1.824 against I(398.15 K) / I(233.15 K) = 1.162 in the sign-off model and 1.752 with the card TC, both inside the window}

# A sizing with options, stored in a file of its own
proc sized {args} {
    set out [file join [temporaryDirectory] options.tcl]
    thrsize size {*}$args -out $out
    set result [thrsize::size::load $out]
    file delete $out
    return $result
}

# The error of a refused sizing, whether an earlier sizing stayed byte-identical, and
# whether a new path (and its folder) stayed absent
proc refused {args} {
    set earlier [file join [temporaryDirectory] earlier.tcl]
    set fresh [file join [temporaryDirectory] refused new.tcl]
    file copy -force $::sizing_file $earlier
    set before [slurp $earlier]
    set message [error_of {thrsize size {*}$args -out $earlier}]
    set kept [expr {[slurp $earlier] eq $before}]
    error_of {thrsize size {*}$args -out $fresh}
    set absent [expr {![file exists [file dirname $fresh]]}]
    file delete $earlier
    list $message $kept $absent
}

test size-12.1 {the example prints its equations and the window, and stores the spec's ranges} -body {
    set given [sized -fmin 1.7e6 -fmax 3.1e6 -tmin -40 -tmax 125]
    list [expr {$given eq $sizing}] [dict get $given freq_min_hz] [dict get $given freq_max_hz] \
        [dict get $given temp_min_c] [dict get $given temp_max_c]
} -match glob -output "(1) dVBE = (kT/q) ln(8) = 25.865 mV*\n(*) $window_line\n(*) Itail, *\n" \
    -result {1 1.7e+06 3.1e+06 -40 125}

test size-12.2 {the example from the shell} -body {
    set out [file join [temporaryDirectory] shell.tcl]
    set printed [exec [info nameofexecutable] thrsize/cli.tcl size -fmin 1.7e6 -fmax 3.1e6 \
        -tmin -40 -tmax 125 -out $out]
    list [string match "(1) dVBE = *" $printed] [string match "*) $window_line\n*" $printed] \
        [expr {[thrsize::size::load $out] eq $sizing}]
} -result {1 1 1} -cleanup {
    file delete $out
}

test size-12.3 {without options the sizing stores the spec's window in Hz and range in C} -body {
    lmap key {freq_min_hz freq_max_hz temp_min_c temp_max_c spec_temp_min_c spec_temp_max_c} {
        dict get $sizing $key
    }
} -result {1.7e+06 3.1e+06 -40 125 -40 125}

# A window that the card-TC frequencies at the chosen R_A still fit changes nothing else.
# The R_A rule reads the window, so a narrower one moves R_A (size-12.20 and 12.21).
test size-12.4 {-fmin alone narrows the window and nothing else} -body {
    set given [sized -fmin 1.72e6]
    list [dict get $given freq_min_hz] [expr {[dict remove $given freq_min_hz] eq [dict remove $sizing freq_min_hz]}]
} -output "*) window fmax / fmin = 3.100 MHz / 1.720 MHz = 1.802 against *" -match glob -result {1.72e+06 1}

test size-12.5 {-fmax alone narrows the window and nothing else} -body {
    set given [sized -fmax 3.09e6]
    list [dict get $given freq_max_hz] [expr {[dict remove $given freq_max_hz] eq [dict remove $sizing freq_max_hz]}]
} -output "*) window fmax / fmin = 3.090 MHz / 1.700 MHz = 1.818 against *" -match glob -result {3.09e+06 1}

# The tables move with the range, the corners at -40 and 125 C do not
set table_keys {temp_min_c temp_max_c i_signoff_ua i_card_ua ratio_signoff ratio_card}

test size-12.6 {-tmin alone starts the tables there and keeps the corners} -body {
    set given [sized -tmin 0]
    list [dict get $given temp_min_c] [dict get $given spec_temp_min_c] \
        [expr {[lrange [dict get $given i_signoff_ua] 1 end] eq [lrange [dict get $sizing i_signoff_ua] 1 end]}] \
        [expr {[dict get $given ratio_signoff] < [dict get $sizing ratio_signoff]}] \
        [expr {[dict remove $given {*}$table_keys] eq [dict remove $sizing {*}$table_keys]}]
} -output "*) window fmax / fmin = * against I(398.15 K) / I(273.15 K) = *" -match glob -result {0 -40 1 1 1}

test size-12.7 {-tmax alone ends the tables there and keeps the corners} -body {
    set given [sized -tmax 70]
    list [dict get $given temp_max_c] [dict get $given spec_temp_max_c] \
        [expr {[lrange [dict get $given i_card_ua] 0 1] eq [lrange [dict get $sizing i_card_ua] 0 1]}] \
        [expr {[dict get $given ratio_card] < [dict get $sizing ratio_card]}] \
        [expr {[dict remove $given {*}$table_keys] eq [dict remove $sizing {*}$table_keys]}]
} -output "*) window fmax / fmin = * against I(343.15 K) / I(233.15 K) = *" -match glob -result {70 125 1 1 1}

test size-12.8 {a narrowed sizing still predicts and benches at the locked corners} -body {
    set out [file join [temporaryDirectory] narrow.tcl]
    thrsize size -tmin 0 -tmax 70 -out $out
    list [within [thrsize::size::predict_current ss 3.0 -40 high $out] \
            [thrsize::size::predict_current ss 3.0 -40 high $sizing_file] 1e-9] \
        [within [thrsize::size::predict_current ff 3.6 125 low $out] \
            [thrsize::size::predict_current ff 3.6 125 low $sizing_file] 1e-9] \
        [thrsize::bench::points {vdd 3.3 temp 27} {} {-40 125} [thrsize::size::load $out]] \
        [error_of {thrsize::size::predict_current tt 3.3 -45.01 typical $out}]
} -output * -match glob -result {1 1 {{3.3 -40} {3.3 125}} {temperature -45.01 C is outside*}} -cleanup {
    file delete $out
}

test size-12.9 {each end of the spec's window and range is accepted} -body {
    set given [sized -fmin 1.7e6 -fmax 3.1e6 -tmin -40 -tmax 125]
    set narrow [sized -tmin 27]
    list [expr {$given eq $sizing}] \
        [dict get [thrsize::size::ranges [thrsize spec load specs/wake33.tcl] {-fmin 2.2e6}] freq_min_hz] \
        [dict get $narrow temp_min_c]
} -output * -match glob -result {1 2.2e+06 27}

test size-12.10 {values just past each end of the frequency window are refused} -body {
    list [lindex [refused -fmin 1.6999e6] 0] [lindex [refused -fmin 3.1001e6] 0] \
        [lindex [refused -fmax 1.6999e6] 0] [lindex [refused -fmax 3.1001e6] 0]
} -result {{thrsize size: -fmin 1.6999e6 Hz is below the spec's frequency min 1.7 MHz} {thrsize size: -fmin 3.1001e6 Hz is above the spec's frequency max 3.1 MHz} {thrsize size: -fmax 1.6999e6 Hz is below the spec's frequency min 1.7 MHz} {thrsize size: -fmax 3.1001e6 Hz is above the spec's frequency max 3.1 MHz}}

test size-12.11 {values just past each end of the temperature range are refused} -body {
    list [lindex [refused -tmin -40.01] 0] [lindex [refused -tmin 125.01] 0] \
        [lindex [refused -tmax -40.01] 0] [lindex [refused -tmax 125.01] 0]
} -result {{thrsize size: -tmin -40.01 C is below the spec's temperature min -40 C} {thrsize size: -tmin 125.01 C is above the spec's temperature max 125 C} {thrsize size: -tmax -40.01 C is below the spec's temperature min -40 C} {thrsize size: -tmax 125.01 C is above the spec's temperature max 125 C}}

test size-12.12 {a min not below its max is refused, equal or in either order} -body {
    lmap options {
        {-fmin 2.5e6 -fmax 2.5e6} {-fmin 2.6e6 -fmax 2.5e6} {-fmax 2.5e6 -fmin 2.6e6}
        {-tmin 30 -tmax 30} {-tmin 70 -tmax 0} {-fmin 3.1e6} {-tmax -40}
    } {
        lindex [refused {*}$options] 0
    }
} -result {{thrsize size: -fmin 2.5e6 Hz is not below -fmax 2.5e6 Hz} {thrsize size: -fmin 2.6e6 Hz is not below -fmax 2.5e6 Hz} {thrsize size: -fmin 2.6e6 Hz is not below -fmax 2.5e6 Hz} {thrsize size: -tmin 30 C is not below -tmax 30 C} {thrsize size: -tmin 70 C is not below -tmax 0 C} {thrsize size: -fmin 3.1e6 Hz is not below the spec's frequency max 3.1 MHz} {thrsize size: the spec's temperature min -40 C is not below -tmax -40 C}}

test size-12.13 {a garbled value of each option is refused} -body {
    list [lindex [refused -fmin 1.7e6x] 0] [lindex [refused -fmax abc] 0] \
        [lindex [refused -tmin {}] 0] [lindex [refused -tmax 12,5] 0]
} -result {{thrsize size: -fmin '1.7e6x' is not a number in Hz} {thrsize size: -fmax 'abc' is not a number in Hz} {thrsize size: -tmin '' is not a number in C} {thrsize size: -tmax '12,5' is not a number in C}}

test size-12.14 {a missing value of each option is refused} -body {
    list [error_of {thrsize size -fmin}] [error_of {thrsize size -fmax}] \
        [lindex [refused -tmin] 0] [lindex [refused -tmax] 0]
} -result {{thrsize size: -fmin needs a value in Hz} {thrsize size: -fmax needs a value in Hz} {thrsize size: -tmin needs a value in C} {thrsize size: -tmax needs a value in C}}

test size-12.15 {a refusal keeps an earlier sizing byte-identical and creates no new one} -body {
    lmap options {
        {-fmin 1.6999e6} {-fmax 3.1001e6} {-tmin -40.01} {-tmax 125.01}
        {-tmin 70 -tmax 0} {-fmin 1.7e6x} {-tmax abc} {-fmin}
    } {
        lrange [refused {*}$options] 1 2
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test size-12.16 {a refusal from the shell exits with the error and stores nothing} -body {
    set out [file join [temporaryDirectory] shell_refused.tcl]
    set failed [catch {exec [info nameofexecutable] thrsize/cli.tcl size -fmin abc -out $out} message]
    list $failed $message [file exists $out]
} -result {1 {thrsize: thrsize size: -fmin 'abc' is not a number in Hz} 0}

test size-12.17 {a leading zero is read as decimal, not octal} -body {
    dict get [sized -tmin -040] temp_min_c
} -output * -match glob -result -40

test size-12.18 {the window line names the model whose span is outside the window, either one} -body {
    set kelvins {233.15 300.15 398.15}
    set window {freq_min_hz 2e+06 freq_max_hz 3e+06}
    lmap pair {{1.4 1.6} {1.6 1.4} {1.6 1.6} {1.4 1.4}} {
        lassign $pair flat tilted
        lindex [split [thrsize::size::window_line $window $kelvins [dict create ratio $flat] \
            [dict create ratio $tilted]] ,] end
    }
} -result {{ the card TC outside it} { the sign-off model outside it} { both outside it} { both inside the window}}

test size-12.19 {a range or window that leaves out the design point is refused} -body {
    list [error_of {thrsize::size::ranges [thrsize spec load specs/wake33.tcl] {-tmin 27.01}}] \
        [error_of {thrsize::size::ranges [thrsize spec load specs/wake33.tcl] {-tmax 26.99}}] \
        [error_of {thrsize::size::ranges [thrsize spec load specs/wake33.tcl] {-fmax 2.1999e6}}] \
        [error_of {thrsize::size::ranges [thrsize spec load specs/wake33.tcl] {-fmin 2.2001e6}}] \
        [dict get [thrsize::size::ranges [thrsize spec load specs/wake33.tcl] {-tmin 27 -fmax 2.2e6}] temp_min_c]
} -result {{thrsize size: -tmin 27.01 C to the spec's temperature max 125 C leaves out the design target of 27 C}\
    {thrsize size: the spec's temperature min -40 C to -tmax 26.99 C leaves out the design target of 27 C}\
    {thrsize size: the spec's frequency min 1.7 MHz to -fmax 2.1999e6 Hz leaves out the design target of 2.2 MHz}\
    {thrsize size: -fmin 2.2001e6 Hz to the spec's frequency max 3.1 MHz leaves out the design target of 2.2 MHz} 27}

test size-12.20 {a window that no R_A keeps the card-TC frequencies inside is refused} -body {
    refused -fmin 2.0e6
} -match glob -result {{no R_A keeps the card-TC frequencies inside the window, the nearest is 56 R1 (112 units) at -*} 1 1}

test size-12.21 {a narrower window moves R_A to the least budget still inside it} -body {
    # with the card TC, slow_cold at 125 C runs 3.080 MHz at 20 R1, 3.045 at 24, 3.019 at 28
    # and 2.998 at 32 R1, the first inside 3.0 MHz
    set given [sized -fmax 3.0e6]
    list [dict get $given ra_units] [dict get $given rb_units] \
        [expr {[tcl::mathfunc::max {*}[concat {*}[dict get $given fosc_card_mhz]]] <= 3.0}]
} -output * -match glob -result {64 33 1}

# every stored figure of the design point against a hand calculation at tt and 27 C
test size-13.1 {resistor strips and the branch current} -body {
    # head = 188.2 / 1.681152 x (1 - 4.3e-4 x 2 - 1.3e-5 x 4) = 111.845 Ohm
    # R1 unit = 2000 x 3.0608 / 0.271152 + 2 x 111.845 = 22800.0 Ohm, R1 = 45599.9 Ohm
    # R3 unit = 2000 x 22.9508 / 0.271152 + 2 x 111.845 = 169507.3 Ohm, R3 = 847537 Ohm
    # dVBE 54.3523 mV (as in equations-2.3) gives a PNP current of 54.3523 mV / 45599.9 Ohm = 1.191938 uA
    # at VBE = 684.088 mV, I = 1.191938 uA + 684.088 mV / 847537 Ohm = 1.999087 uA, a unit 0.999544 uA
    set expected {dvbe_mv 54.3523 vbe_mv 684.088 r1_unit_ohm 22800.0 r1_ohm 45599.9 r3_unit_ohm 169507.3
        r3_ohm 847537 iptat_ua 1.999087 unit_ua 0.999544}
    lmap {key value} $expected {within [dict get $sizing $key] $value [expr {2e-5 * $value}]}
} -result {1 1 1 1 1 1 1 1}

test size-13.2 {OTA, start-up and supply figures} -body {
    # tail: T = 2.308592 V, Itail = 2.471776 uA (solved as in equations-4.2 with EA = 684.088 mV)
    # pair: 0.617944 uA each, gm = 4 x 0.617944 uA / Vov = 6.101296 uS a side
    # stage: 2 x 0.999544 / (2.471776 / 2) x 2/8 x 4 um = 1.61753 um, 1.620 on the grid
    # sense: 1.9 V / (0.999544 uA x 169507.3 Ohm) = 11.21, 11 units, 1.863729 V
    # pull-up 1.568681 uA, MS VGS 0.872977 V, release 0.872977 / 1.863729 = 0.468403
    # supply: 2 x 1.999087 + 0.999544 + 2.471776 + 1.999087 + 1.568681 = 11.03726 uA
    set expected {tail_ua 2.471776 gm_pair_us 6.101296 cc_ff 423.193 sense_v 1.863729
        release_fraction 0.468403 pullup_ua 1.568681 budget_ua 11.03726}
    list {*}[lmap {key value} $expected {within [dict get $sizing $key] $value [expr {2e-5 * $value}]}] \
        [dict get $sizing stage2_w] [dict get $sizing rs_units]
} -result {1 1 1 1 1 1 1 1.620 11}

test size-13.3 {branch current over temperature in both resistor models} -body {
    # -40 C, with the strips at their head TC: 1.872972 uA flat and 1.596453 uA with the card's
    # body TC; 27 C: 1.999087 and 2.009071 uA; 125 C: 2.175937 and 2.797435 uA
    set expected [list i_signoff_ua {1.872972 1.999087 2.175937} i_card_ua {1.596453 2.009071 2.797435}]
    set result {}
    foreach {key values} $expected {
        foreach stored [dict get $sizing $key] value $values {
            lappend result [within $stored $value [expr {2e-5 * $value}]]
        }
    }
    lappend result [within [dict get $sizing ratio_signoff] [expr {2.175937 / 1.872972}] 1e-4] \
        [within [dict get $sizing ratio_card] [expr {2.797435 / 1.596453}] 1e-4]
} -result {1 1 1 1 1 1 1 1}

# reference, ramp and trim at the design point, R_A = 40 and R_B = 38 units
test size-14.1 {R_A and R_B come from the rule and the target, VREF by hand} -body {
    # I = 1.999087 uA, strips of 22799.96 Ohm: solved as in equations-7.1, Q3 at 599.346 nA,
    # VREF = 1.2127354 V
    list [dict get $sizing ra_units] [dict get $sizing rb_units] [dict get $sizing vref_units] \
        [dict get $sizing ramp_units] [within [dict get $sizing vref_v] 1.2127354 2.5e-5]
} -result {40 38 2 8 1}

test size-14.2 {C_T, ramp time and f_OSC at the design point} -body {
    # C_T = 4 x 1.999087 uA x (1 / 4.4 MHz - 10 ns) / 1.2127354 V = 1432.62 fF, ramp time 217.2727 ns
    set current [expr {1e-6 * [dict get $sizing iptat_ua]}]
    set expected [expr {1e15 * 4 * $current * (1 / 4.4e6 - 10e-9) / [dict get $sizing vref_v]}]
    list [within [dict get $sizing ct_tt_ff] $expected 0.01] [within [dict get $sizing ct_tt_ff] 1432.62 0.03] \
        [within [dict get $sizing ramp_time_ns] 217.2727 1e-3] [within [dict get $sizing fosc_hz] 2.2e6 1] \
        [dict get $sizing td_ns]
} -result {1 1 1 1 10}

test size-14.3 {f at tt over temperature in the sign-off model and its calibrated error by hand} -body {
    # I and the strip from the sizer's equations at each temperature (1.948918, 1.981525, 2.013807,
    # 2.045800 and 2.077537 uA at 0, 17.5, 35, 52.5 and 70 C), VREF solved as in equations-7.1, and
    # C_T = 1432.622 fF for 2.2 MHz at 27 C: f = 2.143448, 2.179992, 2.216947, 2.254347 and 2.292224 MHz,
    # a line of 2.1254 kHz/K (0.096608 %/K of 2.2 MHz) through 0 and 70 C and errors 0, 0.3060,
    # 0.4182, 0.3212 and 0 C. f at -40 and 125 C is 2.061289 and 2.414716 MHz.
    set f [lindex [dict get $sizing fosc_signoff_mhz] 0]
    set slopes [lmap list [dict get $sizing fosc_signoff_mhz] {
        expr {100 * ([lindex $list 3] - [lindex $list 1]) / 70 / 2.2}
    }]
    list [within [lindex $f 0] 2.061289 2e-6] [within [lindex $f 1] 2.143448 2e-6] [lindex $f 2] \
        [within [lindex $f 3] 2.292224 2e-6] [within [lindex $f 4] 2.414716 2e-6] \
        [within [lindex [dict get $sizing err_signoff_c] 0] 0.41818 2e-4] \
        [within [lindex $slopes 0] 0.096608 2e-6] \
        [within [lindex [dict get $sizing ra_sensitivity_pct_k] 0] [tcl::mathfunc::min {*}$slopes] 1e-5]
} -result {1 1 2.200000 1 1 1 1 1}

test size-14.4 {every corner is trimmed to 2.2 MHz at 27 C and both models stay inside the window} -body {
    set result {}
    foreach model {signoff card} {
        foreach list [dict get $sizing fosc_${model}_mhz] {
            lappend result [lindex $list 2] [expr {[tcl::mathfunc::min {*}$list] >= 1.7 && [tcl::mathfunc::max {*}$list] <= 3.1}]
        }
    }
    list $result [llength [dict get $sizing err_card_c]] [llength [dict get $sizing err_full_signoff_c]]
} -result {{2.200000 1 2.200000 1 2.200000 1 2.200000 1 2.200000 1 2.200000 1} 3 3}

test size-14.5 {the pick has the least budget of the table} -body {
    set budgets [dict get $sizing ra_budget_c]
    set least [lsearch -real -exact $budgets [tcl::mathfunc::min {*}$budgets]]
    list [lindex [dict get $sizing ra_choices_r1] $least] [expr {[dict get $sizing ra_units] / [dict get $sizing r1_units]}]
} -result {20 20}

test size-14.6 {effective C and the span at each corner} -body {
    # g C_T with g = 0.977, widened by 0.949 x 0.95 and 1.051 x 1.05
    set result {}
    foreach capacitance [dict get $sizing ct_corner_ff] effective [dict get $sizing ct_effective_ff] \
            low [dict get $sizing trim_low_ff] high [dict get $sizing trim_high_ff] {
        lappend result [within $effective [expr {0.977 * $capacitance}] 0.01] \
            [within $low [expr {0.977 * $capacitance * 0.949 * 0.95}] 0.01] \
            [within $high [expr {0.977 * $capacitance * 1.051 * 1.05}] 0.01]
    }
    list $result [dict get $sizing ramp_gain] [dict get $sizing ramp_wiring_ff] [dict get $sizing bank_off_ff]
} -result {{1 1 1 1 1 1 1 1 1} 0.977 270 -109}

test size-14.7 {seven bits of a 2.00 um square, the least, and 83 fixed units cover every corner} -body {
    # units at 2.00 um: 2.0 x 2.15^2, 2.23 x 2.245^2 and 1.78 x 2.055^2 fF
    set units [list [expr {2.0 * 2.15 * 2.15}] [expr {2.23 * 2.245 * 2.245}] [expr {1.78 * 2.055 * 2.055}]]
    set fixed [dict get $sizing ct_fixed_units]
    set lows [dict get $sizing trim_low_ff]
    set highs [dict get $sizing trim_high_ff]
    set result {}
    foreach unit $units stored [dict get $sizing ct_unit_corner_ff] low $lows high $highs {
        lappend result [within $stored $unit 1e-4] [expr {270 - 109 + $unit * $fixed <= $low}] \
            [expr {270 + $unit * ($fixed + 127) >= $high}] [expr {($unit + 109 / 127.0) / 2 / $low <= 0.007}]
    }

    # one more fixed unit misses slow_cold's low end
    lappend result [expr {270 - 109 + [lindex $units 1] * ($fixed + 1) > [lindex $lows 1]}]
    list [dict get $sizing trim_bits] [dict get $sizing mim_w] $fixed $result \
        [within [dict get $sizing trim_residual_pct] [expr {100 * ([lindex $units 1] + 109 / 127.0) / 2 / [lindex $lows 1]}] 1e-3]
} -result {7 2.00 83 {1 1 1 1 1 1 1 1 1 1 1 1 1} 1}

test size-14.8 {comparator input range is VREF's span widened by 3 sigma} -body {
    # 1 -/+ 3 x 4.8 %
    set stored [concat {*}[dict get $sizing vref_signoff_v] {*}[dict get $sizing vref_card_v]]
    list [within [dict get $sizing comp_in_min_v] [expr {0.856 * [dict get $sizing vref_min_v]}] 1e-5] \
        [within [dict get $sizing comp_in_max_v] [expr {1.144 * [dict get $sizing vref_max_v]}] 1e-5] \
        [expr {[dict get $sizing vref_min_v] <= [tcl::mathfunc::min {*}$stored] + 1e-5}] \
        [expr {[dict get $sizing vref_max_v] >= [tcl::mathfunc::max {*}$stored] - 1e-5}] \
        [format %.2f [dict get $sizing comp_in_min_v]] [format %.2f [dict get $sizing comp_in_max_v]]
} -result {1 1 1 1 1.02 1.39}

# ramp prediction
test size-15.1 {prediction at tt and 27 C with tt's trim code against a hand calculation} -body {
    # C_eff = 270 - 109 x (127 - 47) / 127 + 9.245 x (83 + 47) = 1403.189 fF,
    # f = 1 / (2 (C_eff VREF / (0.977 x 4 I) + 10 ns))
    set capacitance [expr {(270 - 109 * 80 / 127.0 + 9.245 * 130) * 1e-15}]
    set expected [expr {1e-6 / (2 * ($capacitance * [dict get $sizing vref_v] / (0.977 * 4e-6 * [dict get $sizing iptat_ua]) + 10e-9))}]
    set predicted [thrsize::size::predict_ramp tt 3.3 27 typical typical 47 $sizing_file]
    list [dict get $sizing trim_code_corner] [within $predicted $expected 2e-5] \
        [expr {abs($predicted - 2.2) / 2.2 <= [dict get $sizing trim_residual_pct] / 100}]
} -result {{47 10 103} 1 1}

test size-15.2 {each corner's code trims it to 2.2 MHz within half a step} -body {
    set result {}
    foreach {process vdd res} {tt 3.3 typical ss 3.0 high ff 3.6 low} code [dict get $sizing trim_code_corner] {
        set predicted [thrsize::size::predict_ramp $process $vdd 27 $res $res $code $sizing_file]
        lappend result [expr {abs($predicted - 2.2) / 2.2 <= [dict get $sizing trim_residual_pct] / 100}]
    }
    set result
} -result {1 1 1}

test size-15.3 {a higher code and a higher MiM run slower} -body {
    set low [thrsize::size::predict_ramp tt 3.3 27 typical typical 0 $sizing_file]
    set top [thrsize::size::predict_ramp tt 3.3 27 typical typical 127 $sizing_file]
    set high [thrsize::size::predict_ramp tt 3.3 27 typical high 44 $sizing_file]
    set thin [thrsize::size::predict_ramp tt 3.3 27 typical low 44 $sizing_file]
    list [expr {$top < 2.2 && 2.2 < $low}] [expr {$high < $thin}] \
        [expr {[thrsize::size::predict_ramp tt 3.3 27 typical typical 010 $sizing_file] \
            == [thrsize::size::predict_ramp tt 3.3 27 typical typical 10 $sizing_file]}]
} -result {1 1 1}

test size-15.4 {the ramp prediction refuses a code past the bank, a garbled code and an unknown MiM corner} -body {
    lmap arguments {{tt 3.3 27 typical typical 128} {tt 3.3 27 typical typical -1} {tt 3.3 27 typical typical 1.5}
            {tt 3.3 27 typical typical {}} {tt 3.3 27 typical nominal 1} {tt 3.61 27 typical typical 1}
            {tt 3.3 130.01 typical typical 1}} {
        error_of {thrsize::size::predict_ramp {*}$arguments $sizing_file}
    }
} -match glob -result {{trim code '128' is outside 0 to 127} {trim code '-1' is outside 0 to 127}\
    {trim code '1.5' is outside 0 to 127} {trim code '' is outside 0 to 127}\
    {unknown corner 'nominal', expected one of typical, high, low} {supply '3.61' is outside 3.0 V to 3.6 V}\
    {temperature 130.01 C is outside*}}

test size-15.5 {the lowest and the top code at 27 C reach past the ramp bench's rows at every corner} -body {
    # rows: at least 2.31 MHz at code 0 and at most 2.09 MHz at code 127
    lmap {process vdd res} {tt 3.3 typical ss 3.0 high ff 3.6 low} {
        list [expr {[thrsize::size::predict_ramp $process $vdd 27 $res $res 0 $sizing_file] >= 2.31}] \
            [expr {[thrsize::size::predict_ramp $process $vdd 27 $res $res 127 $sizing_file] <= 2.09}]
    }
} -result {{1 1} {1 1} {1 1}}

test size-15.6 {the prediction at both ends of the bank is the stored C_eff over g M I} -body {
    # slow_cold at 27 C: C_eff 1103.13 fF at code 0, 2591.51 fF at code 127, stored to six digits
    set kelvin 300.15
    set current [dict get [thrsize::eq::corner_current $kelvin $sizing signoff ss high] value]
    set unit [dict get [thrsize::eq::unit_resistor [dict get $sizing r1_l] $kelvin signoff high ss] value]
    set vref [dict get [thrsize::eq::vref $current [expr {40 * $unit}] [expr {38 * $unit}] $kelvin ss high] value]
    lmap code {0 127} capacitance [lmap index {ct_low_code_ff ct_top_code_ff} {lindex [dict get $sizing $index] 1}] {
        set expected [expr {1e-6 / (2 * ($capacitance * 1e-15 * $vref / (0.977 * 4 * $current) + 10e-9))}]
        within [thrsize::size::predict_ramp ss 3.0 27 high high $code $sizing_file] $expected 3e-5
    }
} -result {1 1}

test size-15.7 {a sizing without the ramp's gain, wiring or off bank is refused} -body {
    set file [file join [temporaryDirectory] no_gain.tcl]
    set result {}
    foreach key {ramp_gain ramp_wiring_ff bank_off_ff} {
        thrsize::size::save [dict remove $sizing $key] $file specs/wake33.tcl
        lappend result [error_of {thrsize::size::predict_ramp tt 3.3 27 typical typical 46 $file}]
    }
    thrsize::size::save [dict replace $sizing ramp_gain high] $file specs/wake33.tcl
    lappend result [error_of {thrsize::size::predict_ramp tt 3.3 27 typical typical 46 $file}]
    file delete $file
    set result
} -match glob -result {{*: no number ramp_gain for the ramp prediction} {*: no number ramp_wiring_ff for the ramp prediction}\
    {*: no number bank_off_ff for the ramp prediction} {*: no number ramp_gain for the ramp prediction}}

file delete $sizing_file
cleanupTests
