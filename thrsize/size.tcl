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
        comp_w comp_l sense_w sense_l pullup_w pullup_l kick_w kick_l switch_w switch_l
        hold_l r1_units r1_l r3_units r3_l rs_units
        cascode_w cascode_l bias_w bias_l reset_w reset_l trim_switch_w trim_switch_l
        string_units mim_columns vref_units ramp_units ra_units rb_units trim_bits
        ct_fixed_units mim_w mim_l
    }

    # Geometry that the spec chooses and the sizing passes on
    variable geometry_keys {
        mirror_w mirror_l tail_w tail_l pair_w pair_l load_w load_l stage2_l comp_w comp_l
        sense_w sense_l pullup_w pullup_l kick_w kick_l switch_w switch_l hold_l
        cascode_w cascode_l bias_w bias_l reset_w reset_l trim_switch_w trim_switch_l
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
        [number $targets comp_w] [number $targets comp_l]]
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

    # reference and ramp, first cut from the oscillator study
    dict set sizing vref_units [expr {2 * [number $targets reference_ratio]}]
    dict set sizing ramp_units [expr {2 * [number $targets ramp_ratio]}]
    dict set sizing ra_units [expr {24 * $r1_units}]
    dict set sizing rb_units [expr {18 * $r1_units}]
    dict set sizing trim_bits 7
    dict set sizing ct_fixed_units 110
    dict set sizing mim_w 1.97
    dict set sizing mim_l 1.97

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
    thrsize::eq::corner process_corners $process
    thrsize::eq::corner res_corners $res
    set low [dict get $sizing supply_min]
    set high [dict get $sizing supply_max]
    if {![thrsize::spec::is_number $vdd] || $vdd < $low || $vdd > $high} {
        error "supply '$vdd' is outside $low V to $high V"
    }
    set kelvin [kelvin $temp_c [dict get $sizing spec_temp_min_c] [dict get $sizing spec_temp_max_c]]
    expr {1e6 * [dict get [thrsize::eq::corner_current $kelvin $sizing signoff $process $res] value]}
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
