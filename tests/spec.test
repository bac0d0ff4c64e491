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
test spec-3.1 {unknown key} -body {
    load_error tests/cases/spec_unknown_key.tcl
} -result {spec tests/cases/spec_unknown_key.tcl: unknown key targets colour}

test spec-3.2 {missing key} -body {
    load_error tests/cases/spec_missing_key.tcl
} -result {spec tests/cases/spec_missing_key.tcl: missing key targets ctat_ratio}

test spec-3.3 {wrong unit} -body {
    load_error tests/cases/spec_wrong_unit.tcl
} -match glob -result {*: targets branch_current has the unit 'mA', expected uA}

test spec-3.4 {value without its unit} -body {
    load_error tests/cases/spec_no_unit.tcl
} -match glob -result {*: supply typ is '3.3', expected a number and the unit V}

test spec-3.5 {value that is not a number} -body {
    load_error tests/cases/spec_not_number.tcl
} -match glob -result {*: targets frequency is 'fast', expected a number in MHz}

test spec-3.6 {fractional unit count} -body {
    load_error tests/cases/spec_units_fraction.tcl
} -match glob -result {*: targets r1_units is '2.5', expected a whole number}

test spec-3.7 {stretch flag that is no flag} -body {
    load_error tests/cases/spec_flag.tcl
} -match glob -result {*: limits calibrated_error_full stretch is 'yes', expected 0 or 1}

# one case just past each range limit
set number 0
foreach {case expected} {
    supply_low         {supply min 1.61 V is below 1.62 V}
    supply_high        {supply max 5.51 V is above 5.5 V}
    supply_order       {supply typ 3.61 V is outside supply min 3.0 V to max 3.6 V}
    supply_typ_low     {supply typ 2.99 V is outside supply min 3.0 V to max 3.6 V}
    temperature_low    {temperature min -55.1 C is below -55 C}
    temperature_high   {temperature max 150.1 C is above 150 C}
    temperature_order  {temperature min -40 C is not below max -40 C}
    limit_zero         {limits leakage max 0 nA must be above 0}
    percent_low        {limits iptat_prediction max 0.009 % is below 0.01 %}
    percent_high       {limits frequency_prediction max 100.1 % is above 100 %}
    frequency_order    {limits frequency min 3.1 MHz is not below max 3.1 MHz}
    window_cold        {limits calibrated_error_full from -40.1 C is below temperature min -40 C}
    window_hot         {limits calibrated_error_full to 125.1 C is above temperature max 125 C}
    window_order       {limits calibrated_error from 70 C is not below to 70 C}
    target_cold        {targets temperature -40.1 C is outside -40 C to 125 C}
    target_hot         {targets temperature 125.1 C is outside -40 C to 125 C}
    current_low        {targets branch_current 0.09 uA is below 0.1 uA}
    current_high       {targets branch_current 100.1 uA is above 100 uA}
    frequency_slow     {targets frequency 1.69 MHz is outside limits frequency 1.7 MHz to 3.1 MHz}
    frequency_fast     {targets frequency 3.11 MHz is outside limits frequency 1.7 MHz to 3.1 MHz}
    ratio_low          {targets ctat_ratio -0.1 is below 0}
    ratio_high         {targets ctat_ratio 1000.1 is above 1000}
    units_low          {targets r1_units 0 is below 1}
    units_high         {targets r3_units 65 is above 64}
    sense_low          {targets sense_voltage 0.49 V is below 0.5 V}
    sense_high         {targets sense_voltage 3.0 V is not below supply min 3.0 V}
    width_low          {targets switch_w 0.41 um is below 0.42 um}
    width_high         {targets comp_w 100.1 um is above 100 um}
    length_low         {targets switch_l 0.49 um is below 0.5 um}
    length_high        {targets pullup_l 20.01 um is above 20 um}
    hold_low           {targets hold_l 0.49 um is below 0.5 um}
    hold_high          {targets hold_l 20.01 um is above 20 um}
    reference_low      {targets reference_voltage 0.49 V is below 0.5 V}
    reference_high     {targets reference_voltage 2.51 V is above 2.5 V}
    copies_low         {targets reference_ratio 0 is below 1}
    ramp_high          {targets ramp_ratio 33 is above 32}
    delay_low          {targets comparator_delay -0.1 ns is below 0 ns}
    residual_low       {targets trim_residual 0.009 % is below 0.01 %}
    mismatch_high      {targets vref_mismatch 50.1 % is above 50 %}
    gain_high          {targets ramp_gain 1.51 is above 1.5}
    wiring_low         {targets ramp_wiring -0.1 fF is below 0 fF}
    off_high           {targets bank_off 10000.1 fF is above 10000 fF}
    columns_low        {targets mim_columns 1 is below 2}
} {
    set file tests/cases/spec_$case.tcl
    test spec-4.[incr number] "out of range: $case" -body {
        load_error $file
    } -result "spec $file: $expected"
}

# every error is one line
test spec-5.1 {errors fit on one line} -body {
    set long {}
    foreach file [glob tests/cases/spec_*.tcl] {
        if {[llength [split [load_error $file] \n]] != 1} {
            lappend long $file
        }
    }
    set long
} -result {}

test spec-5.2 {every case file fails to load} -body {
    set loaded {}
    foreach file [glob tests/cases/spec_*.tcl] {
        if {[load_error $file] eq "loaded"} {
            lappend loaded $file
        }
    }
    set loaded
} -result {}

cleanupTests
