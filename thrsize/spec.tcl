# Spec files and their checks

namespace eval thrsize::spec {
    namespace export load
    namespace ensemble create -subcommands {load}

    # Leaves: {number UNIT LOW HIGH} with inclusive bounds, {positive UNIT},
    # {integer LOW HIGH}, {text}, {flag} and {nets UNIT LOW HIGH}, pairs of a net and a
    # number in the unit. A unit of {} means a bare number and a bound of {} no bound,
    # where a relation to other keys bounds the value instead.
    variable schema {
        name {text}
        supply {
            min {number V 1.62 5.5}
            typ {number V 1.62 5.5}
            max {number V 1.62 5.5}
        }
        temperature {
            min {number C -55 150}
            max {number C -55 150}
        }
        limits {
            frequency {min {positive MHz} max {positive MHz}}
            active_current {max {positive uA}}
            leakage {max {positive nA}}
            startup {max {positive us}}
            area {max {positive um2}}
            calibrated_error {max {positive C} from {number C {} {}} to {number C {} {}} stretch {flag}}
            calibrated_error_full {max {positive C} from {number C {} {}} to {number C {} {}} stretch {flag}}
            iptat_prediction {max {number % 0.01 100}}
            frequency_prediction {max {number % 0.01 100}}
        }
        targets {
            temperature {number C {} {}}
            branch_current {number uA 0.1 100}
            frequency {number MHz {} {}}
            ctat_ratio {number {} 0 1000}
            r1_units {integer 1 64}
            r3_units {integer 1 64}
            sense_voltage {number V 0.5 {}}
            mirror_w {number um 0.42 100}
            mirror_l {number um 0.5 20}
            tail_w {number um 0.42 100}
            tail_l {number um 0.5 20}
            pair_w {number um 0.42 100}
            pair_l {number um 0.5 20}
            load_w {number um 0.42 100}
            load_l {number um 0.5 20}
            stage2_l {number um 0.5 20}
            comp_w {number um 0.42 100}
            comp_l {number um 0.5 20}
            comp_units {integer 1 16}
            sense_w {number um 0.42 100}
            sense_l {number um 0.5 20}
            pullup_w {number um 0.42 100}
            pullup_l {number um 0.5 20}
            kick_w {number um 0.42 100}
            kick_l {number um 0.5 20}
            switch_w {number um 0.42 100}
            switch_l {number um 0.5 20}
            hold_l {number um 0.5 20}
            reference_voltage {number V 0.5 2.5}
            reference_ratio {integer 1 8}
            ramp_ratio {integer 1 32}
            comparator_delay {number ns 0 1000}
            vref_bow {number % 0 10}
            delay_bow {number ns 0 100}
            trim_residual {number % 0.01 10}
            trim_spare {number % 0 50}
            trim_mismatch {number % 0 50}
            ramp_gain {number {} 0.5 1.5}
            ramp_wiring {number fF 0 10000}
            bank_off {number fF -10000 10000}
            vref_mismatch {number % 0 50}
            string_units {integer 1 256}
            mim_columns {integer 2 64}
            cascode_w {number um 0.42 100}
            cascode_l {number um 0.5 20}
            bias_w {number um 0.42 100}
            bias_l {number um 0.5 20}
            reset_w {number um 0.42 100}
            reset_l {number um 0.5 20}
            trim_switch_w {number um 0.42 100}
            trim_switch_l {number um 0.5 20}
            cmp_tail_w {number um 0.42 100}
            cmp_tail_l {number um 0.5 20}
            cmp_tail_units {integer 1 64}
            cmp_pair_w {number um 0.42 100}
            cmp_pair_l {number um 0.5 20}
            cmp_load_w {number um 0.42 100}
            cmp_load_l {number um 0.5 20}
            cmp_stage_units {integer 1 64}
            cmp_stage_w {number um 0.42 100}
            cmp_sink_w {number um 0.42 100}
            cmp_sink_l {number um 0.5 20}
            cmp_sink_units {integer 1 64}
            cmp_filter_w {number um 0.42 100}
            cmp_filter_l {number um 0.5 20}
            cmp_filter_units {integer 1 64}
            comparator_headroom {number mV 0 1000}
            logic_w {number um 0.42 100}
            cb_n_w {number um 0.42 100}
            cb_p_w {number um 0.42 100}
            pulse_w {number um 0.42 100}
            logic_l {number um 0.5 20}
            delay_w {number um 0.42 100}
            delay_l {number um 0.5 20}
            delay_stages {integer 2 16}
            driver_w {number um 0.42 100}
            cmp_wiring {nets fF 0 10000}
            reset_residual {number mV 0.01 100}
            oscillator_current {positive uA}
        }
    }
}

proc thrsize::spec::load {file} {
    variable schema
    set spec [read_dict spec $file]
    check_node $file {} $schema $spec
    check_relations $file $spec
    return $spec
}

# Number of a spec entry, without its unit
proc thrsize::spec::value {spec args} {
    lindex [dict get $spec {*}$args] 0
}

# Evaluate a file that holds one dict, in a safe interpreter
proc thrsize::spec::read_dict {what file} {
    if {![file isfile $file]} {
        error "$what $file: no such file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set child [interp create -safe]
    set failed [catch {$child eval $text} result]
    interp delete $child
    if {$failed} {
        error "$what $file: garbled Tcl ([lindex [split $result \n] 0])"
    }
    if {[catch {dict size $result}]} {
        error "$what $file: does not hold a dict"
    }
    return $result
}

proc thrsize::spec::is_leaf {node} {
    expr {[lindex $node 0] in {number positive integer text flag nets}}
}

proc thrsize::spec::check_node {file path schema value} {
    if {[is_leaf $schema]} {
        check_leaf $file $path $schema $value
        return
    }
    if {[catch {dict size $value}]} {
        error "spec $file: [join $path] is not a dict"
    }
    foreach key [dict keys $value] {
        if {![dict exists $schema $key]} {
            error "spec $file: unknown key [join [concat $path [list $key]]]"
        }
    }
    dict for {key node} $schema {
        if {![dict exists $value $key]} {
            error "spec $file: missing key [join [concat $path [list $key]]]"
        }
        check_node $file [concat $path [list $key]] $node [dict get $value $key]
    }
}

proc thrsize::spec::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc thrsize::spec::check_leaf {file path schema value} {
    set name [join $path]
    set kind [lindex $schema 0]
    switch -- $kind {
        text {
            if {[llength $value] != 1 || $value eq ""} {
                error "spec $file: $name must be one word"
            }
            return
        }
        flag {
            if {$value ni {0 1}} {
                error "spec $file: $name is '$value', expected 0 or 1"
            }
            return
        }
        nets {
            lassign $schema kind unit low high
            if {[catch {llength $value} count] || !$count || $count % 2} {
                error "spec $file: $name is '$value', expected pairs of a net and a number in $unit"
            }
            set seen {}
            foreach {net entry} $value {
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
                    error "spec $file: $name has the net '$net', expected a net name"
                }
                if {[string toupper $net] in $seen} {
                    error "spec $file: $name gives $net twice"
                }
                lappend seen [string toupper $net]
                check_leaf $file [concat $path [list $net]] [list number $unit $low $high] $entry
            }
            return
        }
        integer {
            lassign $schema kind low high
            if {![regexp {^-?[0-9]+$} $value]} {
                error "spec $file: $name is '$value', expected a whole number"
            }
            set number $value
            set unit {}
        }
        number - positive {
            lassign $schema kind unit low high
            if {$unit eq ""} {
                set number $value
                set expected "a number"
            } else {
                if {[llength $value] != 2} {
                    error "spec $file: $name is '$value', expected a number and the unit $unit"
                }
                lassign $value number given
                if {$given ne $unit} {
                    error "spec $file: $name has the unit '$given', expected $unit"
                }
                set expected "a number in $unit"
            }
            if {![is_number $number]} {
                error "spec $file: $name is '$number', expected $expected"
            }
        }
    }

    set shown [string trim "$number $unit"]
    if {$kind eq "positive"} {
        if {$number <= 0} {
            error "spec $file: $name $shown must be above 0"
        }
        return
    }
    if {$low ne "" && $number < $low} {
        error "spec $file: $name $shown is below [string trim "$low $unit"]"
    }
    if {$high ne "" && $number > $high} {
        error "spec $file: $name $shown is above [string trim "$high $unit"]"
    }
}

proc thrsize::spec::check_relations {file spec} {
    set supply_min [value $spec supply min]
    set supply_typ [value $spec supply typ]
    set supply_max [value $spec supply max]
    if {$supply_typ < $supply_min || $supply_typ > $supply_max} {
        error "spec $file: supply typ $supply_typ V is outside supply min $supply_min V to max $supply_max V"
    }

    set cold [value $spec temperature min]
    set hot [value $spec temperature max]
    if {$cold >= $hot} {
        error "spec $file: temperature min $cold C is not below max $hot C"
    }

    set slow [value $spec limits frequency min]
    set fast [value $spec limits frequency max]
    if {$slow >= $fast} {
        error "spec $file: limits frequency min $slow MHz is not below max $fast MHz"
    }

    foreach row {calibrated_error calibrated_error_full} {
        set from [value $spec limits $row from]
        set to [value $spec limits $row to]
        if {$from < $cold} {
            error "spec $file: limits $row from $from C is below temperature min $cold C"
        }
        if {$to > $hot} {
            error "spec $file: limits $row to $to C is above temperature max $hot C"
        }
        if {$from >= $to} {
            error "spec $file: limits $row from $from C is not below to $to C"
        }
    }

    set at [value $spec targets temperature]
    if {$at < $cold || $at > $hot} {
        error "spec $file: targets temperature $at C is outside $cold C to $hot C"
    }

    set frequency [value $spec targets frequency]
    if {$frequency < $slow || $frequency > $fast} {
        error "spec $file: targets frequency $frequency MHz is outside limits frequency $slow MHz to $fast MHz"
    }

    set sense [value $spec targets sense_voltage]
    if {$sense >= $supply_min} {
        error "spec $file: targets sense_voltage $sense V is not below supply min $supply_min V"
    }
}
