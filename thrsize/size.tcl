# Sizing of the PTAT core from a spec

namespace eval thrsize::size {
    # Temperatures given in Celsius are refused beyond the spec's range plus this margin
    variable margin 5.0

    # Corners of the locked specification, with their passives
    variable corners {
        tt        {process tt vdd 3.3 temp 27  res typical cap typical}
        slow_cold {process ss vdd 3.0 temp -40 res high    cap high}
        fast_hot  {process ff vdd 3.6 temp 125 res low     cap low}
    }

    # The Group 1 write-up's sizing (SkyWater 130nm Temperature Sensor, section How,
    # Bandgap module, and the TB_NCM table). It gives neither the emitter ratio nor the
    # PNP, so ours (1:8, pnp_05v5_W3p40L3p40) stand in.
    variable reference {
        unit_ohm  7535.0
        r1_units  12
        ref_units 70.667
        temp_c    27
        iptat_ua  1.10
        vref_v    1.227
    }

    # Keys that the cells read
    variable cell_keys {
        mirror_w mirror_l tail_w tail_l pair_w pair_l load_w load_l stage2_w stage2_l
        comp_w comp_l comp_units sense_w sense_l pullup_w pullup_l kick_w kick_l switch_w switch_l
        hold_l r1_units r1_l r3_units r3_l rs_units
        cascode_w cascode_l bias_w bias_l reset_w reset_l trim_switch_w trim_switch_l
        cmp_tail_w cmp_tail_l cmp_tail_units cmp_pair_w cmp_pair_l cmp_load_w cmp_load_l
        cmp_stage_units cmp_stage_w cmp_sink_w cmp_sink_l cmp_sink_units cmp_filter_w cmp_filter_l
        cmp_filter_units logic_w logic_l cb_n_w cb_p_w pulse_w delay_w delay_l delay_stages driver_w
        string_units mim_columns vref_units ramp_units ra_units rb_units trim_bits
        ct_fixed_units mim_w mim_l
    }

    # Keys of the comparator cell and its delay
    variable comparator_keys {
        mirror_w mirror_l hold_l reset_w reset_l cmp_tail_w cmp_tail_l cmp_tail_units cmp_pair_w
        cmp_pair_l cmp_load_w cmp_load_l cmp_stage_units cmp_stage_w cmp_sink_w cmp_sink_l cmp_sink_units
        cmp_filter_w cmp_filter_l cmp_filter_units logic_w logic_l cb_n_w cb_p_w pulse_w delay_w delay_l
        delay_stages driver_w
    }

    # Nets of the comparator cell that carry bias rather than logic
    variable analog_nets {VDD VSS PWRUP PD PG VREF RAMP T A B C}

    # Temperatures of the VREF and f_OSC lines, C
    variable oscillator_temps {-40 0 27 70 125}

    # Temperatures of the cal bench for each calibrated error row of the spec, C
    variable calibration {
        calibrated_error      {0 17.5 35 52.5 70}
        calibrated_error_full {-40 -5 0 17.5 35 52.5 70 97.5 125}
    }

    # R_A choices of the rule, in R1
    variable ra_choices {20 24 28 32 36 40 44 48 52 56}

    # Geometry that the spec chooses and the sizing passes on
    variable geometry_keys {
        mirror_w mirror_l tail_w tail_l pair_w pair_l load_w load_l stage2_l comp_w comp_l comp_units
        sense_w sense_l pullup_w pullup_l kick_w kick_l switch_w switch_l hold_l
        cascode_w cascode_l bias_w bias_l reset_w reset_l trim_switch_w trim_switch_l
        cmp_tail_w cmp_tail_l cmp_tail_units cmp_pair_w cmp_pair_l cmp_load_w cmp_load_l
        cmp_stage_units cmp_stage_w cmp_sink_w cmp_sink_l cmp_sink_units cmp_filter_w cmp_filter_l
        cmp_filter_units logic_w logic_l cb_n_w cb_p_w pulse_w delay_w delay_l delay_stages driver_w
        string_units mim_columns
    }
}

# The one place where Celsius becomes kelvin
proc thrsize::size::kelvin {celsius low high} {
    variable margin
    if {![thrsize::spec::is_number $celsius]} {
        error "temperature '$celsius' is not a number in C"
    }
    set coldest [expr {$low - $margin}]
    set hottest [expr {$high + $margin}]
    if {$celsius < $coldest || $celsius > $hottest} {
        error "temperature $celsius C is outside $coldest C to $hottest C\
            (the spec's $low C to $high C with a margin of $margin C)"
    }
    expr {$celsius + $::thrsize::kit::zero_celsius}
}

proc thrsize::size::run {args} {
    set options {-spec specs/wake33.tcl -out build/sizing/wake33.tcl}
    set bounds {}
    set reference 0
    while {[llength $args]} {
        set args [lassign $args option]
        switch -- $option {
            -spec - -out {
                if {![llength $args]} {
                    error "thrsize size: $option needs a file"
                }
                set args [lassign $args file]
                dict set options $option $file
            }
            -fmin - -fmax - -tmin - -tmax {
                # a negative temperature is a value, the next option is not
                if {![llength $args] || [regexp {^-[a-z]} [lindex $args 0]]} {
                    set unit [expr {[string index $option 1] eq "f" ? "Hz" : "C"}]
                    error "thrsize size: $option needs a value in $unit"
                }
                set args [lassign $args value]
                dict set bounds $option $value
            }
            -reference {
                set reference 1
            }
            default {
                error "thrsize size: unknown option '$option', expected -spec, -out, -fmin, -fmax,\
                    -tmin, -tmax or -reference"
            }
        }
    }
    if {$reference} {
        set number 0
        foreach line [dict get [reference] lines] {
            puts "([incr number]) $line"
        }
        return
    }

    set spec_file [dict get $options -spec]
    set spec [thrsize::spec::load $spec_file]
    set result [solve $spec [ranges $spec $bounds]]
    set number 0
    foreach line [dict get $result lines] {
        puts "([incr number]) $line"
    }
    save [dict get $result sizing] [dict get $options -out] $spec_file
    return [dict get $options -out]
}

# Temperature range and frequency window of a sizing. Each is the spec's own unless
# options narrow it, and a value past the spec's or a min not below its max is refused.
proc thrsize::size::ranges {spec {given {}}} {
    set result {}
    foreach {low_option high_option quantity path keys unit scale spec_unit} {
        -tmin -tmax temperature temperature {temp_min_c temp_max_c} C 1 C
        -fmin -fmax frequency {limits frequency} {freq_min_hz freq_max_hz} Hz 1e6 MHz
    } {
        set target [number [dict get $spec targets] $quantity]
        set ends {}
        foreach option [list $low_option $high_option] end {min max} {
            set limit [thrsize::spec::value $spec {*}$path $end]
            if {![dict exists $given $option]} {
                lappend ends [format %.6g [expr {$limit * $scale}]] "the spec's $quantity $end $limit $spec_unit"
                continue
            }

            # scan reads 040 as forty, where expr would take it for an octal 32
            set text [dict get $given $option]
            if {![thrsize::spec::is_number $text] || [scan $text %g number] != 1} {
                error "thrsize size: $option '$text' is not a number in $unit"
            }
            set spec_low [thrsize::spec::value $spec {*}$path min]
            set spec_high [thrsize::spec::value $spec {*}$path max]
            if {$number / $scale < $spec_low} {
                error "thrsize size: $option $text $unit is below the spec's $quantity min $spec_low $spec_unit"
            }
            if {$number / $scale > $spec_high} {
                error "thrsize size: $option $text $unit is above the spec's $quantity max $spec_high $spec_unit"
            }
            lappend ends [format %.6g $number] "$option $text $unit"
        }
        lassign $ends low low_name high high_name
        if {$low >= $high} {
            error "thrsize size: $low_name is not below $high_name"
        }
        if {$target * $scale < $low || $target * $scale > $high} {
            error "thrsize size: $low_name to $high_name leaves out the design target of $target $spec_unit"
        }
        dict set result [lindex $keys 0] $low
        dict set result [lindex $keys 1] $high
    }
    return $result
}

# Solve the equations for a loaded spec. Returns the sizing and the printed lines.
proc thrsize::size::solve {spec {range {}}} {
    variable geometry_keys
    set targets [dict get $spec targets]

    # temperatures
    # The table spans the sizing's range, while the interface refuses temperatures
    # against the spec's, so that the locked corners at its ends stay accepted.
    set range [dict merge [ranges $spec] $range]
    set spec_cold [thrsize::spec::value $spec temperature min]
    set spec_hot [thrsize::spec::value $spec temperature max]
    set cold [dict get $range temp_min_c]
    set hot [dict get $range temp_max_c]
    set at [number $targets temperature]
    set kelvin [kelvin $at $spec_cold $spec_hot]
    set kelvins [list [kelvin $cold $spec_cold $spec_hot] $kelvin [kelvin $hot $spec_cold $spec_hot]]
    set vdd [thrsize::spec::value $spec supply typ]

    set sizing [dict create spec [dict get $spec name] temp_min_c $cold temp_max_c $hot \
        spec_temp_min_c $spec_cold spec_temp_max_c $spec_hot \
        freq_min_hz [dict get $range freq_min_hz] freq_max_hz [dict get $range freq_max_hz] \
        supply_min [thrsize::spec::value $spec supply min] supply_typ $vdd \
        supply_max [thrsize::spec::value $spec supply max]]
    foreach key $geometry_keys {
        dict set sizing $key [number $targets $key]
    }
    dict set sizing cmp_wiring_ff [concat {*}[lmap {net value} [dict get $targets cmp_wiring] {
        list $net [lindex $value 0]
    }]]
    set lines {}

    # PTAT core
    set current [expr {[number $targets branch_current] * 1e-6}]
    set ratio [number $targets ctat_ratio]
    set dvbe [thrsize::eq::dvbe $kelvin]
    set solved [thrsize::eq::r1_for_current $current $kelvin $ratio]
    set vbe [thrsize::eq::vbe [dict get $solved pnp] $kelvin]
    set dvbe_card [thrsize::eq::dvbe_card [dict get $solved pnp] $kelvin]
    lappend lines [dict get $dvbe line] [dict get $vbe line] [dict get $dvbe_card line] [dict get $solved line]
    set r1 [dict get $solved value]

    # unit strips
    set r1_units [number $targets r1_units]
    set r1_length [thrsize::eq::unit_length R1 $r1 $r1_units $kelvin]
    lappend lines [dict get $r1_length line]
    set r1_l [dict get $r1_length value]
    if {$ratio > 0} {
        set r3_units [number $targets r3_units]
        set r3_length [thrsize::eq::unit_length R3 [expr {$ratio * $r1}] $r3_units $kelvin]
        lappend lines [dict get $r3_length line]
        set r3_l [dict get $r3_length value]
    } else {
        # no CTAT legs, so the sense string takes R1's strip
        set r3_units 0
        set r3_l $r1_l
    }
    dict set sizing r1_units $r1_units
    dict set sizing r1_l [format %.3f $r1_l]
    dict set sizing r3_units $r3_units
    dict set sizing r3_l [format %.3f $r3_l]

    # drawn values
    set r1_unit [thrsize::eq::unit_resistor $r1_l $kelvin]
    set r3_unit [thrsize::eq::unit_resistor $r3_l $kelvin]
    lappend lines [dict get $r1_unit line]
    if {$r3_units > 0} {
        lappend lines [dict get $r3_unit line]
    }
    set r1_ohm [expr {$r1_units * [dict get $r1_unit value]}]
    set r3_ohm [expr {$r3_units * [dict get $r3_unit value]}]
    set branch [thrsize::eq::branch_current $kelvin $r1_ohm $r3_ohm]
    lappend lines [dict get $branch line]
    set iptat [dict get $branch value]

    # mirror and OTA at the design point, tt
    set mirror [thrsize::eq::mirror $iptat [number $targets mirror_w] [number $targets mirror_l] tt $kelvin]
    set unit [dict get $mirror value]
    set tail [thrsize::eq::tail $vdd [number $targets tail_w] [number $targets tail_l] \
        [number $targets pair_w] [number $targets pair_l] [dict get $branch vbe] tt $kelvin]
    set tail_current [dict get $tail value]
    set pair [thrsize::eq::ota_pair $tail_current [number $targets pair_w] [number $targets pair_l] tt $kelvin]
    set stage [thrsize::eq::second_stage $unit $tail_current \
        [number $targets load_w] [number $targets load_l] [number $targets stage2_l] tt $kelvin]
    set cc [thrsize::eq::compensation [dict get $pair value] \
        [number $targets comp_w] [number $targets comp_l] [dict get $targets comp_units]]
    lappend lines [dict get $mirror line] [dict get $tail line] [dict get $pair line] \
        [dict get $stage line] [dict get $cc line]
    dict set sizing stage2_w [format %.3f [dict get $stage value]]

    # start-up
    set sense [thrsize::eq::sense_string [number $targets sense_voltage] $unit [dict get $r3_unit value]]
    set pullup [thrsize::eq::pullup $vdd [number $targets pullup_w] [number $targets pullup_l] tt $kelvin]
    set release [thrsize::eq::release [dict get $sense value] [dict get $pullup value] \
        [number $targets sense_w] [number $targets sense_l] tt $kelvin]
    lappend lines [dict get $sense line] [dict get $pullup line] [dict get $release line]
    dict set sizing rs_units [dict get $sense units]

    # power-down and budget
    set power [thrsize::eq::power_down]
    set budget [thrsize::eq::budget $iptat $unit $tail_current [dict get $pullup value]]
    lappend lines [dict get $power line] [dict get $budget line]

    # both resistor models over temperature
    set signoff [thrsize::eq::temperature_table $kelvins $sizing signoff]
    set card [thrsize::eq::temperature_table $kelvins $sizing card]
    lappend lines [dict get $signoff line] [dict get $card line]

    # branch current at each corner of the specification
    set at_corners [corner_table $sizing]
    lappend lines [dict get $at_corners line] [window_line $sizing $kelvins $signoff $card] \
        [dict get $at_corners mos_line]

    # reference and ramp
    set oscillator [oscillator $spec $sizing $kelvin $iptat [dict get $r1_unit value]]
    lappend lines {*}[dict get $oscillator lines]
    set sizing [dict merge $sizing [dict get $oscillator sizing]]

    # computed figures
    foreach {key value} [list \
            ctat_ratio $ratio \
            dvbe_mv [expr {1e3 * [dict get $branch dvbe]}] \
            vbe_mv [expr {1e3 * [dict get $branch vbe]}] \
            r1_ohm $r1_ohm \
            r3_ohm $r3_ohm \
            r1_unit_ohm [dict get $r1_unit value] \
            r3_unit_ohm [dict get $r3_unit value] \
            iptat_ua [expr {1e6 * $iptat}] \
            unit_ua [expr {1e6 * $unit}] \
            tail_ua [expr {1e6 * $tail_current}] \
            gm_pair_us [expr {1e6 * [dict get $pair value]}] \
            cc_ff [expr {1e15 * [dict get $cc value]}] \
            sense_v [dict get $sense value] \
            release_fraction [dict get $release value] \
            pullup_ua [expr {1e6 * [dict get $pullup value]}] \
            budget_ua [expr {1e6 * [dict get $budget value]}] \
            ratio_signoff [dict get $signoff ratio] \
            ratio_card [dict get $card ratio]] {
        dict set sizing $key [format %.6g $value]
    }
    dict set sizing i_signoff_ua [lmap value [dict get $signoff value] {format %.6g [expr {1e6 * $value}]}]
    dict set sizing i_card_ua [lmap value [dict get $card value] {format %.6g [expr {1e6 * $value}]}]
    dict set sizing corner_names [dict get $at_corners names]
    dict set sizing i_corner_signoff_ua [lmap value [dict get $at_corners signoff] {format %.6g [expr {1e6 * $value}]}]
    dict set sizing i_corner_card_ua [lmap value [dict get $at_corners card] {format %.6g [expr {1e6 * $value}]}]
    foreach {key figure scale} {tail_corner_ua tail 1e6 pullup_corner_ua pullup 1e6
            stage_vgs_corner_v stage_vgs 1 supply_corner_ua supply 1e6} {
        dict set sizing $key [lmap point [dict get $at_corners points] {
            format %.6g [expr {$scale * [dict get $point $figure]}]
        }]
    }

    dict create sizing $sizing lines $lines
}

# Reference, ramp and trim: the R_A table and its rule, VREF, C_T and f_OSC at the design
# point, both resistor models over temperature at every corner, the trim bank and the
# comparator's input range
proc thrsize::size::oscillator {spec sizing kelvin current unit} {
    variable corners
    variable oscillator_temps
    set targets [dict get $spec targets]
    set frequency [expr {[number $targets frequency] * 1e6}]
    set nominal [design_delay $sizing $kelvin $current [number $targets reference_voltage] $frequency]
    set design [dict create \
        target [number $targets reference_voltage] \
        reference [number $targets reference_ratio] \
        ratio [number $targets ramp_ratio] \
        frequency $frequency \
        delay [dict get $nominal value] \
        vref_bow [expr {[number $targets vref_bow] / 100.0}] \
        delay_bow [expr {[number $targets delay_bow] * 1e-9}] \
        at $kelvin]
    set reference [dict get $design reference]
    set ratio [dict get $design ratio]
    set delay [dict get $design delay]
    set lines {}

    # mirror copies
    set copies [thrsize::eq::copies $reference $ratio]
    lappend lines [dict get $copies line]
    set stored [dict create vref_units [dict get $copies vref_units] ramp_units [dict get $copies ramp_units] \
        reference_ratio $reference ramp_ratio $ratio design_temp_c [number $targets temperature]]

    # t_d at the design point, which C_T and f_OSC take
    lappend lines {*}[dict get $nominal lines]
    foreach {key value scale} [list td_ns $delay 1e9 td_comparator_ns [dict get $nominal comparator] 1e9 \
            td_logic_ns [dict get $nominal logic] 1e9 reset_width_ns [dict get $nominal width] 1e9 \
            td_slope_mv_ns [dict get $nominal slope] 1e-6 tail_cmp_ua [dict get $nominal tail] 1e6 \
            stage_cmp_ua [dict get $nominal stage] 1e6] {
        dict set stored $key [format %.6g [expr {$scale * $value}]]
    }

    # R_A by the rule, R_B for the target VREF
    set points [core_points $spec $sizing]
    set choice [ra_table $sizing $points $design]
    lappend lines {*}[dict get $choice lines]
    set ra_units [dict get $choice ra_units]
    set rb_units [dict get $choice rb_units]
    dict set stored ra_units $ra_units
    dict set stored rb_units $rb_units
    foreach key {ra_choices_r1 ra_error_c ra_sensitivity_pct_k ra_budget_c} {
        dict set stored $key [dict get $choice $key]
    }

    # design point, tt in the sign-off model
    set vref [thrsize::eq::vref [expr {$reference * $current}] [expr {$ra_units * $unit}] \
        [expr {$rb_units * $unit}] $kelvin]
    set vref_v [dict get $vref value]
    set capacitor [thrsize::eq::timing_capacitor $frequency $delay $vref_v $ratio $current]
    set ramp [thrsize::eq::ramp_time [dict get $capacitor value] $vref_v $ratio $current]
    set fosc [thrsize::eq::frequency [dict get $ramp value] $delay]
    lappend lines [dict get $vref line] [dict get $capacitor line] [dict get $ramp line] [dict get $fosc line]

    # every corner in both resistor models, trimmed at the design temperature
    set tables {}
    set vrefs {}
    foreach model {signoff card} {
        set title [dict get {signoff {sign-off model} card {card TC}} $model]
        foreach key {vref fosc err err_full} {
            dict set stored ${key}_${model}[dict get {vref _v fosc _mhz err _c err_full _c} $key] {}
        }
        dict for {name corner} $corners {
            set table [trimmed [dict get $points $model $name] $ra_units $rb_units $design]
            dict set tables $model $name $table
            lappend vrefs {*}[dict get $table vrefs]
            set errors [calibrated $table]
            set shown [lmap celsius $oscillator_temps {pick $table $celsius}]
            set vref_list [lmap index $shown {format %.4f [lindex [dict get $table vrefs] $index]}]
            set f_list [lmap index $shown {format %.4f [expr {1e-6 * [lindex [dict get $table frequencies] $index]}]}]
            dict lappend stored vref_${model}_v [lmap index $shown {format %.6f [lindex [dict get $table vrefs] $index]}]
            dict lappend stored fosc_${model}_mhz [lmap index $shown {
                format %.6f [expr {1e-6 * [lindex [dict get $table frequencies] $index]}]
            }]
            dict lappend stored err_${model}_c [format %.4f [dict get $errors calibrated_error value]]
            dict lappend stored err_full_${model}_c [format %.4f [dict get $errors calibrated_error_full value]]
            lappend lines "$name ([dict get $corner process], [dict get $corner res] passives), $title,\
                C_T [thrsize::eq::si [dict get $table capacitance] F] for [thrsize::eq::si $frequency Hz] at\
                [thrsize::eq::kelvin_text $kelvin]: VREF [join $vref_list {, }] V and f [join $f_list {, }] MHz\
                at [join $oscillator_temps {, }] C, calibrated error\
                [format %.3f [dict get $errors calibrated_error value]] C over [range_text calibrated_error] and\
                [format %.3f [dict get $errors calibrated_error_full value]] C over [range_text calibrated_error_full]"
        }
    }
    dict set stored oscillator_temps_c $oscillator_temps

    # trim bank
    set bank [trim $targets [dict get $tables signoff]]
    lappend lines {*}[dict get $bank lines]
    set stored [dict merge $stored [dict get $bank stored]]
    set unit_capacitance [dict get $bank unit]

    # comparator input
    set range [thrsize::eq::comparator_range $vrefs [expr {[number $targets vref_mismatch] / 100.0}]]
    lappend lines [dict get $range line]

    # comparator at the corners and over temperature, the reset's residual and the budget
    set checks [comparator_checks $targets [dict merge $sizing $stored] $design [dict get $tables signoff] \
        [dict get $range high] $current $nominal]
    lappend lines {*}[dict get $checks lines]
    set stored [dict merge $stored [dict get $checks stored]]

    foreach {key value} [list \
            vref_v $vref_v \
            ct_tt_ff [expr {1e15 * [dict get $capacitor value]}] \
            ct_unit_ff [expr {1e15 * $unit_capacitance}] \
            ramp_time_ns [expr {1e9 * [dict get $ramp value]}] \
            fosc_hz [dict get $fosc value] \
            vref_min_v [tcl::mathfunc::min {*}$vrefs] \
            vref_max_v [tcl::mathfunc::max {*}$vrefs] \
            comp_in_min_v [dict get $range low] \
            comp_in_max_v [dict get $range high]] {
        dict set stored $key [format %.6g $value]
    }
    dict create lines $lines sizing $stored
}

# Branch current and unit strip of the core at every corner, in both resistor models, at
# the temperatures of the VREF and f_OSC lines, of the cal bench and of the design point
proc thrsize::size::core_points {spec sizing} {
    variable corners
    variable oscillator_temps
    variable calibration
    set cold [dict get $sizing spec_temp_min_c]
    set hot [dict get $sizing spec_temp_max_c]
    dict for {row temps} $calibration {
        set from [thrsize::spec::value $spec limits $row from]
        set to [thrsize::spec::value $spec limits $row to]
        if {[lindex $temps 0] != $from || [lindex $temps end] != $to} {
            error "the cal bench runs $row from [lindex $temps 0] C to [lindex $temps end] C, the spec from $from C to $to C"
        }
    }
    set temps [lsort -real -unique [concat $oscillator_temps {*}[dict values $calibration] \
        [thrsize::spec::value $spec targets temperature]]]
    set points {}
    foreach model {signoff card} {
        dict for {name corner} $corners {
            set process [dict get $corner process]
            set res [dict get $corner res]
            set rows {}
            foreach celsius $temps {
                set kelvin [kelvin $celsius $cold $hot]
                set current [dict get [thrsize::eq::corner_current $kelvin $sizing $model $process $res] value]
                set unit [dict get [thrsize::eq::unit_resistor [dict get $sizing r1_l] $kelvin $model $res $process] value]
                lappend rows [list $celsius $kelvin $current $unit]
            }
            dict set points $model $name [dict create process $process res $res rows $rows]
        }
    }
    return $points
}

# Index of a temperature in a table
proc thrsize::size::pick {table celsius} {
    set index [lsearch -real -exact [dict get $table celsius] $celsius]
    if {$index < 0} {
        error "no point at $celsius C"
    }
    return $index
}

proc thrsize::size::range_text {row} {
    variable calibration
    set temps [dict get $calibration $row]
    return "[lindex $temps 0] to [lindex $temps end] C"
}

# VREF and f_OSC over temperature at one corner in one resistor model, with the C_T that
# gives the target frequency at the design temperature, at every point or at the given
# temperatures and the design point
proc thrsize::size::trimmed {entry ra_units rb_units design {temps {}}} {
    dict with design {}
    set process [dict get $entry process]
    set res [dict get $entry res]
    set table [dict create celsius {} kelvins {} vrefs {} currents {}]
    foreach row [dict get $entry rows] {
        lassign $row celsius kelvin current unit
        if {[llength $temps] && abs($kelvin - $at) > 1e-6 && [lsearch -real -exact $temps $celsius] < 0} {
            continue
        }
        set vref [dict get [thrsize::eq::vref [expr {$reference * $current}] [expr {$ra_units * $unit}] \
            [expr {$rb_units * $unit}] $kelvin $process $res] value]
        dict lappend table celsius $celsius
        dict lappend table kelvins $kelvin
        dict lappend table vrefs $vref
        dict lappend table currents $current
        if {abs($kelvin - $at) < 1e-6} {
            set capacitance [dict get [thrsize::eq::timing_capacitor $frequency $delay $vref $ratio $current] value]
        }
    }
    if {![info exists capacitance]} {
        error "no point at the design temperature [thrsize::eq::kelvin_text $at]"
    }
    dict set table capacitance $capacitance
    dict set table frequencies [lmap vref [dict get $table vrefs] current [dict get $table currents] {
        dict get [thrsize::eq::frequency [dict get [thrsize::eq::ramp_time $capacitance $vref $ratio $current] value] \
            $delay] value
    }]
    return $table
}

# Calibrated errors of a table at the cal bench's temperatures, by row of the spec
proc thrsize::size::calibrated {table {rows {}}} {
    variable calibration
    if {![llength $rows]} {
        set rows [dict keys $calibration]
    }
    set result {}
    foreach row $rows {
        set temps [dict get $calibration $row]
        set kelvins {}
        set frequencies {}
        foreach celsius $temps {
            set index [pick $table $celsius]
            lappend kelvins [lindex [dict get $table kelvins] $index]
            lappend frequencies [lindex [dict get $table frequencies] $index]
        }
        dict set result $row [thrsize::eq::calibrated_error $kelvins $frequencies \
            [lindex $kelvins 0] [lindex $kelvins end]]
    }
    return $result
}

# R_A table over the choices and the pick by the rule. R_B at each choice brings VREF at
# tt and the design temperature nearest the target. Error and sensitivity are over the
# calibration range in the sign-off model, the margin is the card TC's at every corner.
proc thrsize::size::ra_table {sizing points design} {
    variable ra_choices
    variable corners
    variable calibration
    variable oscillator_temps
    dict with design {}
    set r1_units [dict get $sizing r1_units]
    set tt [dict get $points signoff tt]
    set index [lsearch -real -exact [lmap row [dict get $tt rows] {lindex $row 1}] $at]
    lassign [lindex [dict get $tt rows] $index] - - current unit

    # The sign-off tables need the cal bench's points only, the card-TC ones the printed
    # temperatures, whose ends are the extremes of f
    set flat_temps [dict get $calibration calibrated_error]
    set tilted_temps $oscillator_temps

    set rows {}
    set lines {}
    foreach multiple $ra_choices {
        set ra_units [expr {$multiple * $r1_units}]
        set divider [thrsize::eq::divider $target [expr {$reference * $current}] [expr {$ra_units * $unit}] \
            $unit $at]
        set rb_units [dict get $divider value]

        set worst 0
        set sensitivity {}
        set budget {}
        set card {}
        dict for {name corner} $corners {
            set flat [trimmed [dict get $points signoff $name] $ra_units $rb_units $design $flat_temps]
            set fit [dict get [calibrated $flat calibrated_error] calibrated_error]
            set slope [expr {[dict get $fit slope] / $frequency}]
            set share [thrsize::eq::error_budget [dict get $fit value] $slope $vref_bow $delay_bow $frequency]
            set worst [expr {max($worst, [dict get $fit value])}]
            set sensitivity [expr {$sensitivity eq "" ? $slope : min($sensitivity, $slope)}]
            if {$budget eq "" || [dict get $share value] > [dict get $budget value]} {
                set budget $share
            }
            set tilted [trimmed [dict get $points card $name] $ra_units $rb_units $design $tilted_temps]
            lappend card {*}[dict get $tilted frequencies]
        }
        set margin [thrsize::eq::window_margin $card [dict get $sizing freq_min_hz] [dict get $sizing freq_max_hz]]
        lappend rows [dict create name "$multiple R1 ($ra_units units)" r1 $multiple ra_units $ra_units \
            rb_units $rb_units error $worst sensitivity $sensitivity budget [dict get $budget value] \
            margin [dict get $margin value] lines [list [dict get $divider line] [dict get $budget line] \
            [dict get $margin line]]]
        lappend lines "R_A = $multiple R1 ($ra_units units), R_B = $rb_units units:\
            VREF [format %.4f [dict get $divider vref]] V at tt; over [range_text calibrated_error],\
            sign-off model, worst corner: error [format %.3f $worst] C, sensitivity\
            [format %.4f [expr {100 * $sensitivity}]] %/K, budget [format %.3f [dict get $budget value]] C;\
            card-TC margin [format %+.2f [expr {100 * [dict get $margin value]}]] %"
    }
    set rule [thrsize::eq::ra_rule $rows]
    set best [dict get $rule value]
    lappend lines [dict get $rule line] {*}[dict get $best lines]
    dict create lines $lines ra_units [dict get $best ra_units] rb_units [dict get $best rb_units] \
        ra_choices_r1 $ra_choices \
        ra_error_c [lmap row $rows {format %.4f [dict get $row error]}] \
        ra_sensitivity_pct_k [lmap row $rows {format %.5f [expr {100 * [dict get $row sensitivity]}]}] \
        ra_budget_c [lmap row $rows {format %.4f [dict get $row budget]}]
}

# The trim bank from the C_T that trims each corner at the design temperature. The ramp
# mirror delivers g M I, and RAMP carries the wiring W and the bottom plates of the bits
# that are off (C_off with every bit off) beside the MiM units.
proc thrsize::size::trim {targets tables} {
    variable corners
    set names [dict keys $corners]
    set caps [lmap name $names {dict get $corners $name cap}]
    set mismatch [expr {[number $targets trim_mismatch] / 100.0}]
    set spare [expr {[number $targets trim_spare] / 100.0}]
    set residual [expr {[number $targets trim_residual] / 100.0}]
    set gain [number $targets ramp_gain]
    set wiring [expr {[number $targets ramp_wiring] * 1e-15}]
    set off [expr {[number $targets bank_off] * 1e-15}]
    set capacitances [lmap name $names {dict get $tables $name capacitance}]

    set span [thrsize::eq::trim_span $names $capacitances $gain $mismatch $spare]
    set lows [dict get $span lows]
    set highs [dict get $span highs]
    set bits [thrsize::eq::trim_bits $names $caps $lows $highs $wiring $off $residual]
    set count [dict get $bits value]
    set bank [dict get $bits bank]
    set fixed [dict get $bank fixed]
    set side [dict get $bank side]
    set units [dict get $bank value]
    set codes [thrsize::eq::trim_code $names [dict get $span targets] $units $count $fixed $wiring $off]
    set top [expr {(1 << $count) - 1}]
    set ends {}
    foreach unit $units {
        foreach code [list 0 $top] {
            dict lappend ends $code [dict get [thrsize::eq::ramp_capacitance $code $count $fixed $unit $wiring $off] value]
        }
    }

    dict create lines [list [dict get $span line] [dict get $bits line] [dict get $bank line] [dict get $codes line]] \
        unit [thrsize::eq::mim_capacitance $side $side typical] stored [dict create \
        trim_bits $count ct_fixed_units $fixed mim_w $side mim_l $side \
        ramp_gain $gain ramp_wiring_ff [format %.6g [expr {1e15 * $wiring}]] bank_off_ff [format %.6g [expr {1e15 * $off}]] \
        ct_corner_ff [femto $capacitances] \
        ct_effective_ff [femto [dict get $span targets]] \
        trim_low_ff [femto $lows] trim_high_ff [femto $highs] \
        ct_unit_corner_ff [femto $units] \
        ct_low_code_ff [femto [dict get $ends 0]] ct_top_code_ff [femto [dict get $ends $top]] \
        trim_residual_pct [format %.4f [expr {100 * [dict get $bank residual]}]] \
        trim_residual_corner_pct [lmap value [dict get $bank residuals] {format %.4f [expr {100 * $value}]}] \
        trim_code_corner [dict get $codes value]]
}

# Capacitances in fF, as stored
proc thrsize::size::femto {values} {
    lmap value $values {format %.6g [expr {1e15 * $value}]}
}

# Number of an entry, without its unit
proc thrsize::size::number {entries key} {
    lindex [dict get $entries $key] 0
}

proc thrsize::size::save {sizing file spec_file} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel "# Written by thrsize size from $spec_file"
    puts $channel "dict create \\"
    set keys [dict keys $sizing]
    foreach key $keys {
        set tail [expr {$key eq [lindex $keys end] ? "" : " \\"}]
        puts $channel "    [list $key [dict get $sizing $key]]$tail"
    }
    close $channel
}

proc thrsize::size::load {file} {
    variable cell_keys
    set sizing [thrsize::spec::read_dict sizing $file]
    foreach key $cell_keys {
        if {![dict exists $sizing $key]} {
            error "sizing $file: missing key $key"
        }
        if {![thrsize::spec::is_number [dict get $sizing $key]]} {
            error "sizing $file: $key is '[dict get $sizing $key]', expected a number"
        }
    }
    return $sizing
}

# Branch current at every corner of the specification, in both resistor models
proc thrsize::size::corner_table {sizing} {
    variable corners
    set names {}
    set signoff {}
    set card {}
    set points {}
    set parts {}
    set mos_parts {}
    dict for {name corner} $corners {
        dict with corner {}
        set kelvin [kelvin $temp [dict get $sizing spec_temp_min_c] [dict get $sizing spec_temp_max_c]]
        set flat [dict get [thrsize::eq::corner_current $kelvin $sizing signoff $process $res] value]
        set tilted [dict get [thrsize::eq::corner_current $kelvin $sizing card $process $res] value]
        set point [thrsize::eq::operating_point $kelvin $sizing $vdd $process $res]
        lappend names $name
        lappend signoff $flat
        lappend card $tilted
        lappend points $point
        lappend parts "$name ($process, $res passives, $temp C)\
            [thrsize::eq::si $flat A] and [thrsize::eq::si $tilted A]"
        lappend mos_parts "$name ([format %.1f $vdd] V) [thrsize::eq::si [dict get $point tail] A],\
            [thrsize::eq::si [dict get $point pullup] A], [thrsize::eq::si [dict get $point stage_vgs] V],\
            [thrsize::eq::si [dict get $point supply] A]"
    }
    dict create names $names signoff $signoff card $card points $points line \
        "I at the corners, sign-off model and card TC: [join $parts {, }]" mos_line \
        "Itail, Ipull-up, V(X) and I(VDD) at the corners: [join $mos_parts {; }]"
}

# Frequency window against the span of the branch current over the sizing's range
proc thrsize::size::window_line {sizing kelvins signoff card} {
    set low [dict get $sizing freq_min_hz]
    set high [dict get $sizing freq_max_hz]
    set window [expr {double($high) / $low}]
    set beyond {}
    foreach {name table} [list {the sign-off model} $signoff {the card TC} $card] {
        if {[dict get $table ratio] > $window} {
            lappend beyond $name
        }
    }
    set verdict [dict get [list 0 {both inside the window} 1 "[lindex $beyond 0] outside it" \
        2 {both outside it}] [llength $beyond]]
    set span "I([thrsize::eq::kelvin_text [lindex $kelvins end]]) / I([thrsize::eq::kelvin_text [lindex $kelvins 0]])"
    return "window fmax / fmin = [thrsize::eq::si $high Hz] / [thrsize::eq::si $low Hz] = [format %.3f $window]\
        against $span = [format %.3f [dict get $signoff ratio]] in the sign-off model and\
        [format %.3f [dict get $card ratio]] with the card TC, $verdict"
}

# Branch current in uA at one corner, in the sign-off model, for the benches' post scripts
proc thrsize::size::predict_current {process vdd temp_c res {file build/sizing/wake33.tcl}} {
    set sizing [load $file]
    set kelvin [predicted_corner $sizing $process $vdd $temp_c $res]
    expr {1e6 * [dict get [thrsize::eq::corner_current $kelvin $sizing signoff $process $res] value]}
}

# f_OSC in MHz at one corner and trim code, in the sign-off model, for the benches' post
# scripts. The ramp takes g M I, and C_eff at the code holds the wiring, the bottom plates
# of the bits that are off, the fixed part and the bits that are on, at the corner's MiM.
# t_d is the sizing's, at the design point, as the trim codes take it.
proc thrsize::size::predict_ramp {process vdd temp_c res cap code {file build/sizing/wake33.tcl}} {
    set sizing [load $file]
    foreach key {ramp_gain ramp_wiring_ff bank_off_ff} {
        if {![dict exists $sizing $key] || ![thrsize::spec::is_number [dict get $sizing $key]]} {
            error "sizing $file: no number $key for the ramp prediction"
        }
    }
    set kelvin [predicted_corner $sizing $process $vdd $temp_c $res]
    thrsize::eq::corner mim_corners $cap
    set bits [dict get $sizing trim_bits]
    set top [expr {(1 << $bits) - 1}]

    # scan reads 010 as ten, where expr would take it for an octal 8
    if {![regexp {^[0-9]+$} $code] || [scan $code %d number] != 1 || $number > $top} {
        error "trim code '$code' is outside 0 to $top"
    }

    set current [dict get [thrsize::eq::corner_current $kelvin $sizing signoff $process $res] value]
    set unit [dict get [thrsize::eq::unit_resistor [dict get $sizing r1_l] $kelvin signoff $res $process] value]
    set vref [dict get [thrsize::eq::vref [expr {[dict get $sizing vref_units] / 2.0 * $current}] \
        [expr {[dict get $sizing ra_units] * $unit}] [expr {[dict get $sizing rb_units] * $unit}] \
        $kelvin $process $res] value]
    set square [thrsize::eq::mim_capacitance [dict get $sizing mim_w] [dict get $sizing mim_l] $cap]
    set capacitance [dict get [thrsize::eq::ramp_capacitance $number $bits [dict get $sizing ct_fixed_units] $square \
        [expr {1e-15 * [dict get $sizing ramp_wiring_ff]}] [expr {1e-15 * [dict get $sizing bank_off_ff]}]] value]
    set ratio [expr {[dict get $sizing ramp_gain] * [dict get $sizing ramp_units] / 2.0}]
    set ramp [dict get [thrsize::eq::ramp_time $capacitance $vref $ratio $current] value]
    expr {1e-6 * [dict get [thrsize::eq::frequency $ramp [expr {1e-9 * [dict get $sizing td_ns]}]] value]}
}

# Kelvin of a prediction's corner, once its process, passives and supply are known
proc thrsize::size::predicted_corner {sizing process vdd temp_c res} {
    thrsize::eq::corner process_corners $process
    thrsize::eq::corner res_corners $res
    set low [dict get $sizing supply_min]
    set high [dict get $sizing supply_max]
    if {![thrsize::spec::is_number $vdd] || $vdd < $low || $vdd > $high} {
        error "supply '$vdd' is outside $low V to $high V"
    }
    kelvin $temp_c [dict get $sizing spec_temp_min_c] [dict get $sizing spec_temp_max_c]
}

# The Group 1 reference sizing through the same equations, beside its published figures
proc thrsize::size::reference {} {
    variable reference
    dict with reference {}
    set kelvin [kelvin $temp_c $temp_c $temp_c]
    set r1 [expr {$r1_units * $unit_ohm}]
    set r_ref [expr {$ref_units * $unit_ohm}]

    set dvbe [thrsize::eq::dvbe $kelvin]
    set branch [thrsize::eq::branch_current $kelvin $r1 0]
    set current [dict get $branch value]
    set vref [thrsize::eq::vref $current $r_ref {} $kelvin]
    set lines [list [dict get $dvbe line] \
        "R1 = $r1_units x [thrsize::eq::si $unit_ohm Ohm] = [thrsize::eq::si $r1 Ohm],\
        R_ref = $ref_units x [thrsize::eq::si $unit_ohm Ohm] = [thrsize::eq::si $r_ref Ohm]" \
        [dict get $branch line] [dict get $vref line]]

    # what the published current asks of the equations
    set published [expr {$iptat_ua * 1e-6}]
    set needed [expr {$published * $r1}]
    set ratio [expr {exp($needed / [thrsize::eq::thermal_voltage $kelvin])}]
    set published_vref [thrsize::eq::vref $published $r_ref {} $kelvin]
    lappend lines \
        "I predicted [thrsize::eq::si $current A] against [thrsize::eq::si $published A] published\
        ([format %+.1f [expr {100 * ($current - $published) / $published}]] %)" \
        "VREF predicted [thrsize::eq::si [dict get $vref value] V] against [thrsize::eq::si $vref_v V] published\
        ([format %+.1f [expr {100 * ([dict get $vref value] - $vref_v) / $vref_v}]] %)" \
        "the published current needs dVBE = [thrsize::eq::si $needed V] across R1, an emitter ratio of\
        [format %.1f $ratio] at unit mirror gain, and gives VREF = [thrsize::eq::si [dict get $published_vref value] V]"
    dict create lines $lines current $current vref [dict get $vref value] ratio $ratio \
        published_vref [dict get $published_vref value]
}

# Gates of the reset path as the comparator cell draws them, each a list of name, kind,
# width, length, stack depth and the net that it drives, in four groups: the comparator's
# inverters, the logic to RST rising, the delay chain from Q to D, and Q and RST falling
proc thrsize::size::reset_gates {sizing} {
    foreach key {logic_w logic_l cb_n_w cb_p_w pulse_w delay_w delay_l delay_stages driver_w} {
        set $key [dict get $sizing $key]
    }
    if {$delay_stages % 2} {
        error "a delay chain of $delay_stages stages leaves D opposite to Q, so the reset never ends"
    }
    set n $logic_w
    set l $logic_l
    set chain {}
    for {set i 1} {$i <= $delay_stages} {incr i} {
        set net [expr {$i == $delay_stages ? "D" : "D$i"}]
        if {$i % 2} {
            lappend chain [list "$net falls" nfet $delay_w $delay_l 1 $net]
        } else {
            lappend chain [list "$net rises" pfet [expr {2 * $delay_w}] $delay_l 1 $net]
        }
    }
    dict create \
        comparator [list [list "CB falls" nfet $cb_n_w $l 1 CB] [list "CMP rises" pfet [expr {4 * $n}] $l 1 CMP]] \
        logic [list [list "N1 falls" nfet $n $l 1 N1] [list "Q rises" pfet [expr {6 * $pulse_w}] $l 3 Q] \
            [list "RSTB falls" nfet $pulse_w $l 1 RSTB] [list "RST rises" pfet [expr {2 * $driver_w}] $l 1 RST]] \
        chain $chain \
        fall [list [list "Q falls" nfet $pulse_w $l 1 Q] [list "RSTB rises" pfet [expr {2 * $pulse_w}] $l 1 RSTB] \
            [list "RST falls" nfet $driver_w $l 1 RST]]
}

# Nets on the delay path: A and C, then each net that a gate of the reset path drives
proc thrsize::size::path_nets {sizing} {
    set nets {A C}
    foreach group {comparator logic chain fall} {
        foreach gate [dict get [reset_gates $sizing] $group] {
            set net [lindex $gate end]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Wiring in F on each net of the delay path, from the sizing's cmp_wiring_ff. A net
# left out stops the delay, because a bare net would make the drawn loop look fast.
proc thrsize::size::path_wiring {sizing nets} {
    if {![dict exists $sizing cmp_wiring_ff]} {
        error "t_d: no cmp_wiring_ff in the sizing"
    }
    set given [dict get $sizing cmp_wiring_ff]
    if {[catch {dict size $given}] || ![llength $given]} {
        error "t_d: cmp_wiring_ff is '$given', expected pairs of a net and a number in fF"
    }
    dict for {net value} $given {
        if {$net ni $nets} {
            error "t_d: wiring given on $net, which is not on the delay path ([join $nets {, }])"
        }
        if {![thrsize::spec::is_number $value] || $value < 0} {
            error "t_d: the wiring on $net is '$value', expected a number in fF, 0 or more"
        }
    }
    set result {}
    foreach net $nets {
        if {![dict exists $given $net]} {
            error "t_d: no wiring on $net, which is on the delay path (cmp_wiring in the spec)"
        }
        dict set result $net [expr {1e-15 * [dict get $given $net]}]
    }
    return $result
}

# Devices on the comparator's nets: the cell's own and the ramp's reset switch on RST
proc thrsize::size::comparator_devices {sizing} {
    set devices [dict get [thrsize::cells::comparator $sizing] devices]
    lappend devices [thrsize::cells::nmos MRS {d RAMP g RST s VSS b VSS} [dict get $sizing reset_w] \
        [dict get $sizing reset_l]]
}

# t_d at one point from the comparator cell at the sizing's geometry and the ramp's
# slope there: the value, its parts and the lines that print it
proc thrsize::size::delay_at {sizing process vdd kelvin current slope} {
    variable comparator_keys
    foreach key $comparator_keys {
        if {![dict exists $sizing $key] || ![thrsize::spec::is_number [dict get $sizing $key]]} {
            error "t_d: no number $key in the sizing"
        }
        set $key [dict get $sizing $key]
    }
    set tail [thrsize::eq::mirror_copies tail $current $mirror_w $mirror_l $cmp_tail_w $cmp_tail_l $cmp_tail_units]
    set stage [thrsize::eq::mirror_copies "second stage" $current $mirror_w $mirror_l $cmp_stage_w $cmp_tail_l \
        $cmp_stage_units]
    set devices [comparator_devices $sizing]
    set wiring [path_wiring $sizing [path_nets $sizing]]
    set cap_a [thrsize::eq::node_capacitance $devices A [dict get $wiring A]]
    set cap_c [thrsize::eq::node_capacitance $devices C [dict get $wiring C]]
    set trip [thrsize::eq::inverter_trip $cb_n_w $cb_p_w $logic_l $vdd $process $kelvin]
    set balance [dict get [thrsize::eq::overdrive nfet [expr {[dict get $tail value] / 2.0}] $cmp_load_w $cmp_load_l \
        $process $kelvin] vov]
    set comparator [thrsize::eq::comparator_delay $slope [dict get $tail value] [dict get $stage value] \
        $cmp_pair_w $cmp_pair_l $cmp_sink_w $cmp_sink_l $cmp_sink_units [dict get $cap_a value] \
        [dict get $cap_c value] $vdd $process $kelvin [dict get $trip value] $balance]

    set gates [reset_gates $sizing]
    set paths {}
    foreach group {comparator logic chain fall} {
        set stages {}
        foreach gate [dict get $gates $group] {
            lassign $gate name kind width length stack net
            set load [dict get [thrsize::eq::node_capacitance $devices $net] value]
            lappend stages [thrsize::eq::gate_delay $name $kind $width $length $stack $load $vdd $process $kelvin \
                [dict get $wiring $net]]
        }
        dict set paths $group $stages
    }
    set inverters [thrsize::eq::path_delay "comparator's inverters" [dict get $paths comparator]]
    set logic [thrsize::eq::path_delay "logic to RST rising" [dict get $paths logic]]
    set chain [thrsize::eq::path_delay "delay chain" [dict get $paths chain]]
    set fall [thrsize::eq::path_delay "Q and RST falling" [dict get $paths fall]]
    set rise [expr {[dict get [lindex [dict get $paths logic] 2] value] + [dict get [lindex [dict get $paths logic] 3] value]}]
    set width [thrsize::eq::reset_width [dict get $chain value] [dict get $fall value] $rise]
    set total [expr {[dict get $comparator value] + [dict get $inverters value]}]
    set sum [thrsize::eq::delay_sum $total [dict get $logic value] [dict get $width value] \
        "at $process, [format %.2f $vdd] V, [thrsize::eq::kelvin_text $kelvin]"]
    dict create value [dict get $sum value] comparator $total logic [dict get $logic value] \
        width [dict get $width value] tail [dict get $tail value] stage [dict get $stage value] \
        lines [lmap part [list $tail $stage $cap_a $cap_c $trip $comparator $inverters $logic $chain $fall $width $sum] {
            dict get $part line
        }]
}

# t_d at the design point. The slope is VREF / (1 / (2 f) - t_d) with VREF at its target,
# because R_B is not chosen yet, so t_d and the slope are solved over fixed passes.
proc thrsize::size::design_delay {sizing kelvin current target frequency} {
    set delay 0.0
    for {set pass 0} {$pass < 4} {incr pass} {
        set ramp [expr {1.0 / (2 * $frequency) - $delay}]
        if {$ramp <= 0} {
            error "f_OSC = [thrsize::eq::si $frequency Hz] leaves no ramp time beside t_d = [thrsize::eq::si $delay s]"
        }
        set slope [expr {$target / $ramp}]
        set result [delay_at $sizing tt [dict get $sizing supply_typ] $kelvin $current $slope]
        set delay [dict get $result value]
    }
    dict set result slope $slope
    dict set result lines [linsert [dict get $result lines] 0 \
        "S = M I / C_T = VREF / (1 / (2 f) - t_d) = [thrsize::eq::si $target V] / ([thrsize::eq::si [expr {1.0 / (2 * $frequency)}] s]\
        - [thrsize::eq::si $delay s]) = [format %.3f [expr {1e-6 * $slope}]] mV/ns at the design point, with VREF at\
        its target, and t_d and S solved together over $pass passes"]
    return $result
}

# C_T that trims a process and passives to the target at the design temperature in the
# sign-off model, with the sizing's t_d
proc thrsize::size::trimmed_capacitance {sizing process res} {
    set kelvin [kelvin [dict get $sizing design_temp_c] [dict get $sizing spec_temp_min_c] [dict get $sizing spec_temp_max_c]]
    set current [dict get [thrsize::eq::corner_current $kelvin $sizing signoff $process $res] value]
    set unit [dict get [thrsize::eq::unit_resistor [dict get $sizing r1_l] $kelvin signoff $res $process] value]
    set vref [dict get [thrsize::eq::vref [expr {[dict get $sizing reference_ratio] * $current}] \
        [expr {[dict get $sizing ra_units] * $unit}] [expr {[dict get $sizing rb_units] * $unit}] \
        $kelvin $process $res] value]
    dict get [thrsize::eq::timing_capacitor [dict get $sizing fosc_hz] [expr {1e-9 * [dict get $sizing td_ns]}] \
        $vref [dict get $sizing ramp_ratio] $current] value
}

# t_d in s at one point, for the benches' post scripts and the margins, in the sign-off
# model. The ramp runs M I into the C_T that trims this process and these passives at the
# design temperature. A current in A, the card TC's for one, takes the place of the
# sign-off model's at the point.
proc thrsize::size::predict_delay {process vdd temp_c res {current {}} {file build/sizing/wake33.tcl}} {
    set sizing [load $file]
    foreach key {td_ns design_temp_c fosc_hz ramp_ratio reference_ratio ra_units rb_units} {
        if {![dict exists $sizing $key] || ![thrsize::spec::is_number [dict get $sizing $key]]} {
            error "sizing $file: no number $key for the delay prediction"
        }
    }
    set kelvin [predicted_corner $sizing $process $vdd $temp_c $res]
    if {$current eq ""} {
        set current [dict get [thrsize::eq::corner_current $kelvin $sizing signoff $process $res] value]
    } elseif {![thrsize::spec::is_number $current] || $current <= 0 || $current > 1e-3} {
        error "current '$current' is not a number of A above 0 and up to 1 mA"
    }
    set capacitance [trimmed_capacitance $sizing $process $res]
    set slope [dict get [thrsize::eq::ramp_slope [dict get $sizing ramp_ratio] $current $capacitance] value]
    dict get [delay_at $sizing $process $vdd $kelvin $current $slope] value
}

# The comparator beside the ramp: the tail's headroom at slow_cold with VREF at the top of
# the input range, t_d at each corner and over the calibration range at tt, what the reset
# leaves on C_T at each corner with the top code, and the oscillator's current budget
proc thrsize::size::comparator_checks {targets sizing design tables vref_top current nominal} {
    variable corners
    variable calibration
    variable analog_nets
    dict with design {}
    set lines {}
    set stored {}

    # headroom, ss, 3.0 V and -40 C
    set cold [dict get $corners slow_cold]
    set table [dict get $tables slow_cold]
    set index [pick $table [dict get $cold temp]]
    set cold_current [lindex [dict get $table currents] $index]
    set tail [thrsize::eq::mirror_copies tail $cold_current [dict get $sizing mirror_w] [dict get $sizing mirror_l] \
        [dict get $sizing cmp_tail_w] [dict get $sizing cmp_tail_l] [dict get $sizing cmp_tail_units]]
    set headroom [thrsize::eq::comparator_headroom [dict get $cold vdd] $vref_top $cold_current \
        [dict get $sizing mirror_w] [dict get $sizing mirror_l] [dict get $tail value] \
        [dict get $sizing cmp_pair_w] [dict get $sizing cmp_pair_l] [expr {1e-3 * [number $targets comparator_headroom]}] \
        [dict get $cold process] [lindex [dict get $table kelvins] $index]]
    lappend lines "headroom with VREF at the top of the comparator's input range ([thrsize::eq::si $vref_top V], the sizing's,\
        from VREF's 3 sigma of [number $targets vref_mismatch] %) at slow_cold: [dict get $headroom line]"
    dict set stored headroom_mv [format %.6g [expr {1e3 * [dict get $headroom value]}]]

    # t_d at each corner, the ramp from the corner's C_T
    set names {}
    set delays {}
    set residuals {}
    set helds {}
    set widths {}
    set residual_lines {}
    set tops [dict get $sizing ct_top_code_ff]
    foreach {name corner} $corners top $tops {
        set table [dict get $tables $name]
        set index [pick $table [dict get $corner temp]]
        set kelvin [lindex [dict get $table kelvins] $index]
        set point [lindex [dict get $table currents] $index]
        set slope [thrsize::eq::ramp_slope $ratio $point [dict get $table capacitance]]
        set result [delay_at $sizing [dict get $corner process] [dict get $corner vdd] $kelvin $point \
            [dict get $slope value]]
        lappend names $name
        lappend delays [dict get $result value]
        lappend widths [dict get $result width]
        lappend lines "$name: [dict get $slope line]; [lindex [dict get $result lines] end]"

        # what the reset width leaves with the top code
        set resistance [thrsize::eq::switch_resistance [dict get $sizing reset_w] [dict get $sizing reset_l] \
            [dict get $corner vdd] [dict get $corner process] $kelvin]
        set residual [thrsize::eq::reset_residual $name $vref_top [dict get $result width] [dict get $resistance value] \
            [expr {1e-15 * $top}] [expr {$ratio * $point}]]
        lappend residual_lines [dict get $resistance line] [dict get $residual line]
        lappend residuals [dict get $residual value]
        lappend helds [dict get $residual held]
    }
    set worst [thrsize::eq::greatest "t_d at the corners" $names $delays s [expr {1e-9 * [number $targets comparator_delay]}]]
    lappend lines [dict get $worst line]
    dict set stored td_corner_ns [lmap value $delays {format %.6g [expr {1e9 * $value}]}]
    dict set stored reset_width_corner_ns [lmap value $widths {format %.6g [expr {1e9 * $value}]}]

    # t_d over the calibration range at tt, C_T trimmed there
    set table [dict get $tables tt]
    set temps [dict get $calibration calibrated_error]
    set kelvins {}
    set tt_delays {}
    foreach celsius $temps {
        set index [pick $table $celsius]
        set kelvin [lindex [dict get $table kelvins] $index]
        set point [lindex [dict get $table currents] $index]
        set slope [dict get [thrsize::eq::ramp_slope $ratio $point [dict get $table capacitance]] value]
        lappend kelvins $kelvin
        lappend tt_delays [dict get [delay_at $sizing tt [dict get $sizing supply_typ] $kelvin $point $slope] value]
    }
    set bow [thrsize::eq::delay_bow $kelvins $tt_delays $delay_bow]
    lappend lines [dict get $bow line]
    dict set stored td_tt_temps_c $temps
    dict set stored td_tt_ns [lmap value $tt_delays {format %.6g [expr {1e9 * $value}]}]
    dict set stored td_slope_ns_k [format %.6g [expr {1e9 * [dict get $bow slope]}]]
    dict set stored td_bow_ns [format %.6g [expr {1e9 * [dict get $bow value]}]]

    # residual after the reset
    set limit [expr {1e-3 * [number $targets reset_residual]}]
    set least [thrsize::eq::greatest "residual at the corners with the top code" $names $residuals V $limit]
    lappend lines {*}$residual_lines [dict get $least line]
    dict set stored reset_residual_corner_mv [lmap value $residuals {format %.6g [expr {1e3 * $value}]}]
    dict set stored reset_held_corner_mv [lmap value $helds {format %.6g [expr {1e3 * $value}]}]

    # budget at the design point
    set devices [comparator_devices $sizing]
    set nets {}
    foreach device $devices {
        foreach pin {d g s} {
            set net [dict get $device pins $pin]
            if {$net ni $analog_nets && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    set capacitance 0.0
    foreach net $nets {
        set capacitance [expr {$capacitance + [dict get [thrsize::eq::node_capacitance $devices $net] value]}]
    }
    set vdd [dict get $sizing supply_typ]
    set logic [thrsize::eq::logic_current $capacitance $vdd $frequency [llength $nets]]
    set budget [thrsize::eq::oscillator_budget [expr {$reference * $current}] [expr {$ratio * $current}] \
        [expr {$current / 2.0}] [dict get $nominal tail] [dict get $nominal stage] [dict get $logic value] \
        [expr {1e-6 * [number $targets oscillator_current]}]]
    lappend lines [dict get $logic line] [dict get $budget line]
    dict set stored logic_ua [format %.6g [expr {1e6 * [dict get $logic value]}]]
    dict set stored comparator_ua [format %.6g [expr {1e6 * [dict get $budget comparator]}]]
    dict set stored oscillator_ua [format %.6g [expr {1e6 * [dict get $budget value]}]]

    dict create lines $lines stored $stored
}
