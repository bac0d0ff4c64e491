package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

lappend auto_path thrsize
package require thrsize

proc load_error {file} {
    if {[catch {thrsize spec load $file} message]} {
        return $message
    }
    return "loaded"
}

# A case is wake33's spec with one change, {set PATH VALUE} or {unset PATH}, written
# to its own file under build/tests/spec
set work [file join build tests spec]
file delete -force $work
file mkdir $work
set base [thrsize::spec::read_dict spec specs/wake33.tcl]
set cases {}

proc spec_case {name change} {
    global base work cases
    set spec $base
    switch -- [lindex $change 0] {
        set { dict set spec {*}[lindex $change 1] [lindex $change 2] }
        unset { dict unset spec {*}[lindex $change 1] }
        default { error "case $name: no change '$change'" }
    }
    set file [file join $work spec_$name.tcl]
    set handle [open $file w]
    puts $handle [list dict create {*}$spec]
    close $handle
    lappend cases $file
    return $file
}

# good spec
test spec-1.1 {wake33 loads and returns its dict} -body {
    set spec [thrsize spec load specs/wake33.tcl]
    list [dict get $spec name] [dict get $spec targets branch_current] \
        [dict get $spec temperature min] [thrsize::spec::value $spec targets ctat_ratio]
} -result {wake33 {2.0 uA} {-40 C} 18.6}

test spec-1.2 {the ensemble dispatches spec load} -body {
    dict get [thrsize spec load specs/wake33.tcl] supply typ
} -result {3.3 V}

# unreadable files
test spec-2.1 {missing file} -body {
    load_error tests/cases/no_such_spec.tcl
} -result {spec tests/cases/no_such_spec.tcl: no such file}

test spec-2.2 {garbled Tcl} -body {
    load_error tests/cases/spec_garbled.tcl
} -result {spec tests/cases/spec_garbled.tcl: garbled Tcl (missing close-brace)}

test spec-2.3 {a list that is no dict} -body {
    load_error tests/cases/spec_not_dict.tcl
} -result {spec tests/cases/spec_not_dict.tcl: does not hold a dict}

# keys and units
set file [spec_case unknown_key {set {targets colour} blue}]
test spec-3.1 {unknown key} -body {
    load_error $file
} -result "spec $file: unknown key targets colour"

set file [spec_case missing_key {unset {targets ctat_ratio}}]
test spec-3.2 {missing key} -body {
    load_error $file
} -result "spec $file: missing key targets ctat_ratio"

set file [spec_case wrong_unit {set {targets branch_current} {2.0 mA}}]
test spec-3.3 {wrong unit} -body {
    load_error $file
} -match glob -result {*: targets branch_current has the unit 'mA', expected uA}

set file [spec_case no_unit {set {supply typ} 3.3}]
test spec-3.4 {value without its unit} -body {
    load_error $file
} -match glob -result {*: supply typ is '3.3', expected a number and the unit V}

set file [spec_case not_number {set {targets frequency} {fast MHz}}]
test spec-3.5 {value that is not a number} -body {
    load_error $file
} -match glob -result {*: targets frequency is 'fast', expected a number in MHz}

set file [spec_case units_fraction {set {targets r1_units} 2.5}]
test spec-3.6 {fractional unit count} -body {
    load_error $file
} -match glob -result {*: targets r1_units is '2.5', expected a whole number}

set file [spec_case flag {set {limits calibrated_error_full stretch} yes}]
test spec-3.7 {stretch flag that is no flag} -body {
    load_error $file
} -match glob -result {*: limits calibrated_error_full stretch is 'yes', expected 0 or 1}

# the comparator's keys, missing or garbled
set number 7
foreach {case change expected} {
    no_headroom {unset {targets comparator_headroom}} {missing key targets comparator_headroom}
    no_residual {unset {targets reset_residual}} {missing key targets reset_residual}
    no_budget {unset {targets oscillator_current}} {missing key targets oscillator_current}
    no_stages {unset {targets delay_stages}} {missing key targets delay_stages}
    headroom_volts {set {targets comparator_headroom} {0.15 V}} {targets comparator_headroom has the unit 'V', expected mV}
    residual_text {set {targets reset_residual} {few mV}} {targets reset_residual is 'few', expected a number in mV}
    bow_bare {set {targets delay_bow} 0.1} {targets delay_bow is '0.1', expected a number and the unit ns}
    stages_half {set {targets delay_stages} 4.5} {targets delay_stages is '4.5', expected a whole number}
    budget_text {set {targets oscillator_current} {forty uA}} {targets oscillator_current is 'forty', expected a number in uA}
    no_wiring {unset {targets cmp_wiring}} {missing key targets cmp_wiring}
    wiring_text {set {targets cmp_wiring Q} {lots fF}} {targets cmp_wiring Q is 'lots', expected a number in fF}
    wiring_bare {set {targets cmp_wiring Q} 77.8} {targets cmp_wiring Q is '77.8', expected a number and the unit fF}
    wiring_farads {set {targets cmp_wiring Q} {77.8 pF}} {targets cmp_wiring Q has the unit 'pF', expected fF}
    wiring_odd {set {targets cmp_wiring} {A {31.3 fF} C}} {targets cmp_wiring is 'A {31.3 fF} C', expected pairs of a net and a number in fF}
    wiring_empty {set {targets cmp_wiring} {}} {targets cmp_wiring is '', expected pairs of a net and a number in fF}
    wiring_twice {set {targets cmp_wiring} {A {31.3 fF} a {27.5 fF}}} {targets cmp_wiring gives a twice}
    wiring_net {set {targets cmp_wiring} {2A {31.3 fF}}} {targets cmp_wiring has the net '2A', expected a net name}
} {
    set file [spec_case $case $change]
    test spec-3.[incr number] "comparator key: $case" -body {
        load_error $file
    } -result "spec $file: $expected"
}

# one case just past each range limit
set number 0
foreach {case change expected} {
    supply_low {set {supply min} {1.61 V}}
        {supply min 1.61 V is below 1.62 V}
    supply_high {set {supply max} {5.51 V}}
        {supply max 5.51 V is above 5.5 V}
    supply_order {set {supply typ} {3.61 V}}
        {supply typ 3.61 V is outside supply min 3.0 V to max 3.6 V}
    supply_typ_low {set {supply typ} {2.99 V}}
        {supply typ 2.99 V is outside supply min 3.0 V to max 3.6 V}
    temperature_low {set {temperature min} {-55.1 C}}
        {temperature min -55.1 C is below -55 C}
    temperature_high {set {temperature max} {150.1 C}}
        {temperature max 150.1 C is above 150 C}
    temperature_order {set {temperature max} {-40 C}}
        {temperature min -40 C is not below max -40 C}
    limit_zero {set {limits leakage max} {0 nA}}
        {limits leakage max 0 nA must be above 0}
    percent_low {set {limits iptat_prediction max} {0.009 %}}
        {limits iptat_prediction max 0.009 % is below 0.01 %}
    percent_high {set {limits frequency_prediction max} {100.1 %}}
        {limits frequency_prediction max 100.1 % is above 100 %}
    frequency_order {set {limits frequency min} {3.1 MHz}}
        {limits frequency min 3.1 MHz is not below max 3.1 MHz}
    window_cold {set {limits calibrated_error_full from} {-40.1 C}}
        {limits calibrated_error_full from -40.1 C is below temperature min -40 C}
    window_hot {set {limits calibrated_error_full to} {125.1 C}}
        {limits calibrated_error_full to 125.1 C is above temperature max 125 C}
    window_order {set {limits calibrated_error from} {70 C}}
        {limits calibrated_error from 70 C is not below to 70 C}
    target_cold {set {targets temperature} {-40.1 C}}
        {targets temperature -40.1 C is outside -40 C to 125 C}
    target_hot {set {targets temperature} {125.1 C}}
        {targets temperature 125.1 C is outside -40 C to 125 C}
    current_low {set {targets branch_current} {0.09 uA}}
        {targets branch_current 0.09 uA is below 0.1 uA}
    current_high {set {targets branch_current} {100.1 uA}}
        {targets branch_current 100.1 uA is above 100 uA}
    frequency_slow {set {targets frequency} {1.69 MHz}}
        {targets frequency 1.69 MHz is outside limits frequency 1.7 MHz to 3.1 MHz}
    frequency_fast {set {targets frequency} {3.11 MHz}}
        {targets frequency 3.11 MHz is outside limits frequency 1.7 MHz to 3.1 MHz}
    ratio_low {set {targets ctat_ratio} -0.1}
        {targets ctat_ratio -0.1 is below 0}
    ratio_high {set {targets ctat_ratio} 1000.1}
        {targets ctat_ratio 1000.1 is above 1000}
    units_low {set {targets r1_units} 0}
        {targets r1_units 0 is below 1}
    units_high {set {targets r3_units} 65}
        {targets r3_units 65 is above 64}
    sense_low {set {targets sense_voltage} {0.49 V}}
        {targets sense_voltage 0.49 V is below 0.5 V}
    sense_high {set {targets sense_voltage} {3.0 V}}
        {targets sense_voltage 3.0 V is not below supply min 3.0 V}
    width_low {set {targets switch_w} {0.41 um}}
        {targets switch_w 0.41 um is below 0.42 um}
    width_high {set {targets comp_w} {100.1 um}}
        {targets comp_w 100.1 um is above 100 um}
    length_low {set {targets switch_l} {0.49 um}}
        {targets switch_l 0.49 um is below 0.5 um}
    length_high {set {targets pullup_l} {20.01 um}}
        {targets pullup_l 20.01 um is above 20 um}
    hold_low {set {targets hold_l} {0.49 um}}
        {targets hold_l 0.49 um is below 0.5 um}
    hold_high {set {targets hold_l} {20.01 um}}
        {targets hold_l 20.01 um is above 20 um}
    reference_low {set {targets reference_voltage} {0.49 V}}
        {targets reference_voltage 0.49 V is below 0.5 V}
    reference_high {set {targets reference_voltage} {2.51 V}}
        {targets reference_voltage 2.51 V is above 2.5 V}
    copies_low {set {targets reference_ratio} 0}
        {targets reference_ratio 0 is below 1}
    ramp_high {set {targets ramp_ratio} 33}
        {targets ramp_ratio 33 is above 32}
    delay_low {set {targets comparator_delay} {-0.1 ns}}
        {targets comparator_delay -0.1 ns is below 0 ns}
    residual_low {set {targets trim_residual} {0.009 %}}
        {targets trim_residual 0.009 % is below 0.01 %}
    mismatch_high {set {targets vref_mismatch} {50.1 %}}
        {targets vref_mismatch 50.1 % is above 50 %}
    gain_high {set {targets ramp_gain} 1.51}
        {targets ramp_gain 1.51 is above 1.5}
    wiring_low {set {targets ramp_wiring} {-0.1 fF}}
        {targets ramp_wiring -0.1 fF is below 0 fF}
    off_high {set {targets bank_off} {10000.1 fF}}
        {targets bank_off 10000.1 fF is above 10000 fF}
    columns_low {set {targets mim_columns} 1}
        {targets mim_columns 1 is below 2}
    headroom_high {set {targets comparator_headroom} {1000.1 mV}}
        {targets comparator_headroom 1000.1 mV is above 1000 mV}
    residual_small {set {targets reset_residual} {0.009 mV}}
        {targets reset_residual 0.009 mV is below 0.01 mV}
    stages_low {set {targets delay_stages} 1}
        {targets delay_stages 1 is below 2}
    budget_zero {set {targets oscillator_current} {0 uA}}
        {targets oscillator_current 0 uA must be above 0}
    cmp_wiring_low {set {targets cmp_wiring C} {-0.1 fF}}
        {targets cmp_wiring C -0.1 fF is below 0 fF}
    cmp_wiring_high {set {targets cmp_wiring C} {10000.1 fF}}
        {targets cmp_wiring C 10000.1 fF is above 10000 fF}
} {
    set file [spec_case $case $change]
    test spec-4.[incr number] "out of range: $case" -body {
        load_error $file
    } -result "spec $file: $expected"
}

# every error is one line
test spec-5.1 {errors fit on one line} -body {
    set long {}
    foreach file [concat [glob tests/cases/spec_*.tcl] $cases] {
        if {[llength [split [load_error $file] \n]] != 1} {
            lappend long $file
        }
    }
    set long
} -result {}

test spec-5.2 {every case fails to load} -body {
    set loaded {}
    foreach file [concat [glob tests/cases/spec_*.tcl] $cases] {
        if {[load_error $file] eq "loaded"} {
            lappend loaded $file
        }
    }
    set loaded
} -result {}

cleanupTests
