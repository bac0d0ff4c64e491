# thrsize bench: the benches in ngspice over corners, supplies and temperatures, and the
# post scripts that signoff runs after them

namespace eval thrsize::bench {
    # a post script's error when the simulation reads no current at all
    variable worst_error 1000.0
}

proc thrsize::bench::run {args} {
    set usage "usage: thrsize bench run ?-bench NAME? ?-corner LIST? ?-vdd LIST? ?-temp LIST?\
        ?-samples N? ?-netlist DIR? ?-sizing FILE? ?-out DIR? ?-jobs N?"
    set args [lassign $args action]
    if {$action ne "run"} {
        error $usage
    }
    if {[llength $args] % 2} {
        error $usage
    }
    set options [dict create -bench core -corner {tt slow_cold fast_hot} -vdd {} -temp {} \
        -samples 0 -netlist build/netlist -sizing build/sizing/wake33.tcl -out build/bench -jobs 0]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "thrsize bench run: unknown option '$key'\n$usage"
        }
        dict set options $key $value
    }
    dict with options {}

    set deck [file join benches ${-bench}.sp]
    if {![file isfile $deck]} {
        error "thrsize bench run: no deck $deck"
    }
    if {![regexp {^[0-9]+$} ${-samples}]} {
        error "thrsize bench run: -samples '${-samples}' is not a whole number"
    }
    if {![regexp {^[0-9]+$} ${-jobs}]} {
        error "thrsize bench run: -jobs '${-jobs}' is not a whole number"
    }
    set jobs [expr {${-jobs} > 0 ? ${-jobs} : [cores]}]
    set sizing [thrsize::size::load ${-sizing}]
    set body [read_deck $deck]

    # one run a corner, or a corner and sample
    set runs {}
    foreach name ${-corner} {
        set corner [corner $name $sizing]
        set points [points $corner ${-vdd} ${-temp} $sizing]
        if {${-samples} == 0} {
            lappend runs [dict create name $name corner $corner seed 1 mismatch 0 points $points]
        } else {
            for {set sample 1} {$sample <= ${-samples}} {incr sample} {
                lappend runs [dict create name $name/$sample corner $corner seed $sample mismatch 1 points $points]
            }
        }
    }
    if {![llength $runs]} {
        error "thrsize bench run: no corner given"
    }

    set cells [cells $body ${-netlist}]
    set folder [file normalize [file join ${-out} ${-bench}]]
    file delete -force $folder
    set results [simulate ${-bench} $body $cells $runs $folder $jobs]

    # table of figures, a line a point
    set lines {}
    foreach run $runs {
        set name [dict get $run name]
        foreach point [dict get $run points] figures [dict get $results $name] {
            lassign $point vdd temp
            set text [lmap {key value} $figures {string cat $key = $value}]
            lappend lines "${-bench} $name vdd=$vdd temp=$temp [join $text { }]"
        }
    }
    set table [file join $folder figures.txt]
    set handle [open $table w]
    puts $handle [join $lines \n]
    close $handle
    puts [join $lines \n]
    return $results
}

proc thrsize::bench::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# A locked corner, or a kit process with typical passives at the sizing's supply and 27 C
proc thrsize::bench::corner {name sizing} {
    set corners $::thrsize::size::corners
    if {[dict exists $corners $name]} {
        return [dict get $corners $name]
    }
    if {[dict exists $::thrsize::kit::process_corners $name]} {
        return [dict create process $name vdd [dict get $sizing supply_typ] temp 27 \
            res typical cap typical]
    }
    set known [dict keys $corners]
    foreach process [dict keys $::thrsize::kit::process_corners] {
        if {$process ni $known} {
            lappend known $process
        }
    }
    error "thrsize bench run: unknown corner '$name', expected one of [join $known {, }]"
}

# Supply and temperature points, the corner's own where no list is given
proc thrsize::bench::points {corner supplies temperatures sizing} {
    if {![llength $supplies]} {
        set supplies [list [dict get $corner vdd]]
    }
    if {![llength $temperatures]} {
        set temperatures [list [dict get $corner temp]]
    }
    set low [dict get $sizing supply_min]
    set high [dict get $sizing supply_max]
    foreach vdd $supplies {
        if {![thrsize::spec::is_number $vdd]} {
            error "thrsize bench run: supply '$vdd' is not a number in V"
        }
        if {$vdd < $low || $vdd > $high} {
            error "thrsize bench run: supply '$vdd' is outside $low V to $high V"
        }
    }
    foreach temp $temperatures {
        thrsize::size::kelvin $temp [dict get $sizing spec_temp_min_c] [dict get $sizing spec_temp_max_c]
    }
    set result {}
    foreach vdd $supplies {
        foreach temp $temperatures {
            lappend result [list $vdd $temp]
        }
    }
    return $result
}

# The deck without its end, refused when it brings its own models. A deck may bring a
# control block for the figures that need arithmetic after the run, without quit.
proc thrsize::bench::read_deck {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    if {![llength $lines] || [string match {[.]*} [string trim [lindex $lines 0]]]} {
        error "deck $file: the first line must be a title"
    }
    set body {}
    set control 0
    foreach line $lines {
        set word [string tolower [string trim [lindex [regexp -inline {^\s*\S*} $line] 0]]]
        switch -- $word {
            .lib - .include - .inc {
                error "deck $file: bench run brings its own models, so '$word' is refused"
            }
            .control {
                incr control
            }
            .endc {
                incr control -1
            }
            quit - exit {
                error "deck $file: bench run ends the control block itself, so '$word' is refused"
            }
            .end {
                break
            }
        }
        if {$control < 0 || $control > 1} {
            error "deck $file: unbalanced .control and .endc"
        }
        lappend body $line
    }
    if {$control != 0} {
        error "deck $file: .control without .endc"
    }
    join $body \n
}

# Netlists of the cells that the deck instantiates
proc thrsize::bench::cells {body directory} {
    set files {}
    foreach line [split $body \n] {
        if {![regexp -nocase {^\s*x\S*\s+(.*)$} $line -> rest]} {
            continue
        }
        set words [lmap word $rest {expr {[string match *=* $word] ? [continue] : $word}}]
        set file [file join $directory [lindex $words end].spice]
        if {[file isfile $file] && [file normalize $file] ni $files} {
            lappend files [file normalize $file]
        }
    }
    if {![llength $files]} {
        error "thrsize bench run: the deck instantiates no cell with a netlist in $directory"
    }
    return $files
}

# Model file of one corner, as the kit's library sections load them
proc thrsize::bench::models {corner mismatch} {
    set root [file join $::env(PDK_ROOT) $::thrsize::kit::pdk libs.tech combined]
    if {![file isdirectory $root]} {
        error "thrsize bench run: no kit models under $root"
    }
    set process [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set parameters [dict create typical nom high high low low]

    set lines [list "* models for $process, res $res, cap $cap"]
    lappend lines ".param MC_MM_SWITCH=$mismatch" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"
    set files [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_[dict get $parameters $res].spice \
        continuous/parameters_cap_[dict get $parameters $cap].spice \
        continuous/models_global.spice continuous/models_fet.spice continuous/models_bjt.spice \
        continuous/models_diodes.spice continuous/models_resistors.spice \
        continuous/models_capacitors.spice \
        corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/res_${res}__cap_$cap.spice rescap/res_${res}__cap_${cap}__lin.spice]
    foreach file $files {
        set path [file join $root $file]
        if {![file isfile $path]} {
            error "thrsize bench run: the kit has no $file"
        }
        lappend lines ".include $path"
    }
    join $lines \n
}

# One deck for a run: models, cells, the bench, then every point in one control block,
# each point running the deck's own control lines where it has them
proc thrsize::bench::deck {bench body cells run} {
    set corner [dict get $run corner]
    set lines [list "* thrsize bench run: $bench [dict get $run name]" \
        [models $corner [dict get $run mismatch]] ".option seed=[dict get $run seed]"]
    foreach file $cells {
        lappend lines ".include $file"
    }
    set netlist {}
    set steps {}
    set inside 0
    foreach line [lrange [split $body \n] 1 end] {
        switch -- [string tolower [string trim $line]] {
            .control {
                set inside 1
                continue
            }
            .endc {
                set inside 0
                continue
            }
        }
        if {$inside} {
            lappend steps $line
        } else {
            lappend netlist $line
        }
    }
    if {![llength $steps]} {
        set steps run
    }
    lappend lines [join $netlist \n]

    # temperature goes after reset, which puts the options back
    lappend lines .control "set num_threads=1"
    set index 0
    foreach point [dict get $run points] {
        lassign $point vdd temp
        lappend lines "echo thrsize point [incr index]" "alterparam vdd=$vdd" reset \
            "option temp=$temp" {*}$steps
    }
    lappend lines "echo thrsize done" quit .endc .end
    join $lines \n
}

# Figure names of the deck's measures and printed vectors, in order
proc thrsize::bench::measures {body} {
    lmap {line name} [regexp -all -inline -nocase -line {^\s*(?:\.?meas\S*\s+\S+|print)\s+(\S+)} $body] {
        set name
    }
}

# Figures of each point from an ngspice log, every measure of the deck at every point
proc thrsize::bench::parse_log {text names count} {
    set results {}
    set current 0
    set figures {}
    set done 0
    foreach line [split $text \n] {
        if {[regexp {^thrsize point ([0-9]+)$} [string trim $line] -> index]} {
            if {$current} {
                lappend results $figures
            }
            if {$index != $current + 1} {
                error "point $index follows point $current"
            }
            set current $index
            set figures {}
            continue
        }
        if {[string trim $line] eq "thrsize done"} {
            set done 1
            break
        }
        if {$current && [regexp {^(\S+)\s+=\s+(\S+)} $line -> name value] && $name in $names} {
            if {![string is double -strict $value]} {
                error "point $current: $name reads '$value'"
            }
            dict set figures $name $value
        }
    }
    if {$current} {
        lappend results $figures
    }
    if {!$done || $current != $count} {
        error "the log ends after $current of $count points"
    }
    set index 0
    foreach figures $results {
        incr index
        foreach name $names {
            if {![dict exists $figures $name]} {
                error "point $index: no $name"
            }
        }
    }
    return $results
}

# Runs in parallel, one ngspice thread each, progress as each run ends
proc thrsize::bench::simulate {bench body cells runs folder jobs} {
    variable state
    set names [measures $body]
    if {![llength $names]} {
        error "thrsize bench run: the deck of $bench has no .meas"
    }
    set state [dict create pending $runs running 0 finished 0 total [llength $runs] \
        results {} failures {} started [clock milliseconds]]
    foreach run $runs {
        set directory [file join $folder [dict get $run name]]
        file mkdir $directory
        set handle [open [file join $directory run.sp] w]
        puts $handle [deck $bench $body $cells $run]
        close $handle
    }

    while {[dict get $state finished] < [dict get $state total]} {
        while {[dict get $state running] < $jobs && [llength [dict get $state pending]]} {
            set pending [dict get $state pending]
            dict set state pending [lrange $pending 1 end]
            start $bench [lindex $pending 0] $folder $names
        }
        if {[dict get $state running]} {
            vwait ::thrsize::bench::state
        }
    }
    if {[dict size [dict get $state failures]]} {
        set lines {}
        dict for {name message} [dict get $state failures] {
            lappend lines "$bench $name: $message"
        }
        error "thrsize bench run: [dict size [dict get $state failures]] of\
            [dict get $state total] runs failed\n[join $lines \n]"
    }
    dict get $state results
}

proc thrsize::bench::start {bench run folder names} {
    variable state
    set directory [file join $folder [dict get $run name]]
    set command [list env OMP_NUM_THREADS=1 ngspice -b run.sp]
    set previous [pwd]
    cd $directory
    set failed [catch {open "|$command < /dev/null 2>@1" r} channel]
    cd $previous
    if {$failed} {
        finish $bench $run $directory $names {} "ngspice did not start: $channel"
        return
    }
    dict incr state running
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::thrsize::bench::collect $bench $run $directory $names $channel]
}

proc thrsize::bench::collect {bench run directory names channel} {
    variable output
    set key [dict get $run name]
    append output($key) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    set text $output($key)
    unset output($key)
    set handle [open [file join $directory run.log] w]
    puts -nonewline $handle $text
    close $handle
    dict incr ::thrsize::bench::state running -1

    set problem ""
    if {$failed} {
        set problem "ngspice failed ([lindex [split $message \n] 0])"
    } elseif {[regexp -line -nocase {^.*\yerror\y.*$} $text line]} {
        set problem "ngspice reported: [string trim $line]"
    }
    finish $bench $run $directory $names $text $problem
}

proc thrsize::bench::finish {bench run directory names text problem} {
    variable state
    set key [dict get $run name]
    set count [llength [dict get $run points]]
    if {$problem eq "" && [catch {parse_log $text $names $count} figures]} {
        set problem $figures
    }
    if {$problem eq ""} {
        dict set state results $key $figures
        set word done
    } else {
        dict set state failures $key "$problem (log in [file join $directory run.log])"
        set word FAILED
    }
    dict incr state finished
    set seconds [expr {([clock milliseconds] - [dict get $state started]) / 1000.0}]
    puts "$bench $key: $word, $count [expr {$count == 1 ? "point" : "points"}] ([dict get $state finished] of [dict get $state total],\
        [format %.1f $seconds] s)"
    flush stdout
}

# Post scripts

# One figure printed as "name = number" in a run's log, exactly once
proc thrsize::bench::read_figure {file name} {
    if {![file isfile $file]} {
        error "no run output $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set found [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S*)" $text]
    if {![llength $found]} {
        error "$file prints no $name"
    }
    if {[llength $found] > 2} {
        error "$file prints $name [expr {[llength $found] / 2}] times"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || !($value > -1e300 && $value < 1e300)} {
        error "$file: $name reads '$value', not a number"
    }
    return $value
}

# 100 |predicted - simulated| / simulated, and the worst error where nothing flows
proc thrsize::bench::percent_error {predicted simulated} {
    variable worst_error
    if {![string is double -strict $predicted] || ![string is double -strict $simulated]} {
        error "percent error of '$predicted' and '$simulated'"
    }
    if {$simulated <= 0} {
        return $worst_error
    }
    expr {min($worst_error, 100.0 * abs($predicted - $simulated) / $simulated)}
}

# The run's corner from signoff's environment
proc thrsize::bench::signoff_corner {environment} {
    foreach name {SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_RES SIGNOFF_DIR} {
        if {![dict exists $environment $name] || [dict get $environment $name] eq ""} {
            error "$name is not set"
        }
    }
    set res [dict get $environment SIGNOFF_RES]
    set names {typ typical typical typical high high low low}
    if {![dict exists $names $res]} {
        error "SIGNOFF_RES is '$res', expected typ, high or low"
    }
    dict create process [dict get $environment SIGNOFF_PROCESS] \
        vdd [dict get $environment SIGNOFF_VDD] temp [dict get $environment SIGNOFF_TEMP] \
        res [dict get $names $res] folder [dict get $environment SIGNOFF_DIR]
}

# Post script of the core bench: the sizer's branch current at the run's corner
proc thrsize::bench::core_post {environment sizing} {
    set corner [signoff_corner $environment]
    set simulated [read_figure [file join [dict get $corner folder] run.log] iptat_ua]
    set predicted [thrsize::size::predict_current [dict get $corner process] [dict get $corner vdd] \
        [dict get $corner temp] [dict get $corner res] $sizing]
    list iptat_pred_ua [format %.5g $predicted] \
        iptat_err_pct [format %.4g [percent_error $predicted $simulated]]
}

# Post script of the ramp bench

namespace eval thrsize::bench {
    # R18: a core further than this from the sizing sits at a false operating point
    variable core_window_pct 30.0

    # printed in place of every figure that a false operating point or a dead ramp voids
    variable ramp_failing {vref_v 0 f_low_code_mhz 0 f_top_code_mhz 1000 vref_kick_mv 1000}

    # t_d in f = 1 / (2 (ramp time + t_d)) until a comparator is drawn
    variable ramp_delay_s 10e-9
}

# A measure that may find no crossing, empty where the log says it failed
proc thrsize::bench::read_crossing {file name} {
    if {![catch {read_figure $file $name} value]} {
        return $value
    }
    if {[file isfile $file]} {
        set handle [open $file]
        set text [read $handle]
        close $handle
        set pattern "^\\s*meas\\S*\\s+\\S+\\s+[string map {. \\.} $name]\\s.*\\sfailed!\\s*$"
        if {[regexp -line -nocase $pattern $text]} {
            return ""
        }
    }
    error $value
}

# Figures of the ramp bench from its measures at both codes and the sizer's current
proc thrsize::bench::ramp_figures {values predicted} {
    variable core_window_pct
    variable ramp_failing
    variable ramp_delay_s
    variable worst_error

    foreach code {low top} {
        foreach key {iptat_ua vref_v trelease_s tcross_s vcross_v} {
            if {![dict exists $values $code $key]} {
                error "no $key at the $code code"
            }
            set value [dict get $values $code $key]
            if {$value eq "" && $key in {tcross_s vcross_v}} {
                continue
            }
            if {![string is double -strict $value]} {
                error "$key at the $code code reads '$value', not a number"
            }
        }
    }
    if {![string is double -strict $predicted]} {
        error "predicted current '$predicted' is not a number"
    }

    # the worse of the two operating points against the sizing
    set off 0.0
    foreach code {low top} {
        set current [dict get $values $code iptat_ua]
        if {$predicted <= 0} {
            set off $worst_error
        } else {
            set off [expr {max($off, min($worst_error, 100.0 * abs($current - $predicted) / $predicted))}]
        }
    }
    set figures [dict create iptat_pred_ua [format %.5g $predicted] iptat_off_pct [format %.4g $off]]
    if {$off > $core_window_pct} {
        return [dict merge $figures $ramp_failing]
    }

    dict set figures vref_v [format %.5g [dict get $values low vref_v]]
    set kick 0.0
    foreach code {low top} {
        dict with values $code {}
        if {$tcross_s eq "" || $vcross_v eq "" || $tcross_s <= $trelease_s} {
            dict set figures f_${code}_code_mhz [dict get $ramp_failing f_${code}_code_mhz]
            set kick [dict get $ramp_failing vref_kick_mv]
            continue
        }
        set ramp [expr {$tcross_s - $trelease_s}]
        dict set figures tramp_${code}_ns [format %.5g [expr {1e9 * $ramp}]]
        dict set figures f_${code}_code_mhz [format %.5g [expr {1e-6 / (2.0 * ($ramp + $ramp_delay_s))}]]
        set kick [expr {max($kick, 1e3 * abs($vcross_v - $vref_v))}]
    }
    dict set figures vref_kick_mv [format %.4g $kick]
    return $figures
}

# Post script of the ramp bench: the run's measures at both codes against the sizing's current
proc thrsize::bench::ramp_post {environment sizing} {
    set corner [signoff_corner $environment]
    set log [file join [dict get $corner folder] run.log]
    set values {}
    foreach code {low top} {
        foreach key {iptat_ua vref_v trelease_s} {
            dict set values $code $key [read_figure $log [string map [list _ _${code}_] $key]]
        }
        foreach key {tcross_s vcross_v} {
            dict set values $code $key [read_crossing $log [string map [list _ _${code}_] $key]]
        }
    }
    set predicted [thrsize::size::predict_current [dict get $corner process] [dict get $corner vdd] \
        [dict get $corner temp] [dict get $corner res] $sizing]
    ramp_figures $values $predicted
}

# Post script of the comp bench

namespace eval thrsize::bench {
    # printed in place of every figure that a false operating point or a dead loop voids
    variable comp_failing {td_ns 1000 td_mean_ns 1000 duty_pct 0 freq_mhz 0 vref_kick_mv 1000}

    # OSC periods in the mean, and the ramp cycles whose crossing and reset are judged
    variable comp_periods 8
    variable comp_cycles {2 3 4 5 6 7 8 9}
}

# Figures of the comp bench. Each list holds the times or values of the bench's edges in
# order, empty where a measure found no edge.
proc thrsize::bench::comp_figures {values predicted} {
    variable core_window_pct
    variable comp_failing
    variable comp_periods
    variable comp_cycles
    variable worst_error

    foreach key {iptat_ua vref_v} {
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
            error "$key is missing or not a number"
        }
    }
    foreach key {tcross vcross trst rise fall} {
        if {![dict exists $values $key]} {
            error "no $key edges"
        }
        foreach value [dict get $values $key] {
            if {$value ne "" && ![string is double -strict $value]} {
                error "$key edge reads '$value', not a number"
            }
        }
    }
    if {![string is double -strict $predicted]} {
        error "predicted current '$predicted' is not a number"
    }

    set current [dict get $values iptat_ua]
    if {$predicted <= 0} {
        set off $worst_error
    } else {
        set off [expr {min($worst_error, 100.0 * abs($current - $predicted) / $predicted)}]
    }
    set figures [dict create iptat_pred_ua [format %.5g $predicted] iptat_off_pct [format %.4g $off]]
    if {$off > $core_window_pct} {
        return [dict merge $figures $comp_failing]
    }
    set figures [dict merge $figures $comp_failing]

    # t_d and the kick of each judged cycle, the reset paired with its crossing
    dict with values {}
    set delays {}
    set kicks {}
    foreach cycle $comp_cycles {
        set crossing [lindex $tcross [expr {$cycle - 1}]]
        set level [lindex $vcross [expr {$cycle - 1}]]
        set next [lindex $tcross $cycle]
        if {$crossing eq "" || $level eq ""} {
            set delays {}
            break
        }
        set reset ""
        foreach time $trst {
            if {$time ne "" && $time > $crossing} {
                set reset $time
                break
            }
        }
        if {$reset eq "" || ($next ne "" && $reset > $next)} {
            set delays {}
            break
        }
        lappend delays [expr {$reset - $crossing}]
        lappend kicks [expr {abs($level - $vref_v)}]
    }
    if {[llength $delays]} {
        dict set figures td_ns [format %.4g [expr {1e9 * [tcl::mathfunc::max {*}$delays]}]]
        dict set figures td_mean_ns [format %.4g [expr {1e9 * [::tcl::mathop::+ {*}$delays] / [llength $delays]}]]
        dict set figures vref_kick_mv [format %.4g [expr {1e3 * [tcl::mathfunc::max {*}$kicks]}]]
    }

    # Periods of OSC from its first rise, which the first reset makes. A high time that
    # does not end before the next rise is garbled, not a dead loop.
    set rises [lrange $rise 0 $comp_periods]
    set falls [lrange $fall 0 [expr {$comp_periods - 1}]]
    if {[llength $rises] <= $comp_periods || [llength $falls] < $comp_periods
            || "" in $rises || "" in $falls} {
        return $figures
    }
    set high 0.0
    for {set k 0} {$k < $comp_periods} {incr k} {
        set up [lindex $rises $k]
        set down [lindex $falls $k]
        if {$down <= $up || $down >= [lindex $rises [expr {$k + 1}]]} {
            error "OSC falls at [format %.5g $down] s, outside its high time from [format %.5g $up] s"
        }
        set high [expr {$high + $down - $up}]
    }
    set span [expr {[lindex $rises end] - [lindex $rises 0]}]
    dict set figures freq_mhz [format %.5g [expr {1e-6 * $comp_periods / $span}]]
    dict set figures duty_pct [format %.4g [expr {100.0 * $high / $span}]]
    return $figures
}

# Measures of a comp run, each edge list empty where its measure found no edge
proc thrsize::bench::comp_read {log} {
    variable comp_periods
    set values [dict create]
    foreach key {iptat_ua vref_v} {
        dict set values $key [read_figure $log $key]
    }
    set count [expr {$comp_periods + 2}]
    foreach key {tcross vcross trst rise fall} measure {tcross vcross trst osc_rise osc_fall} {
        set edges {}
        for {set edge 1} {$edge <= $count} {incr edge} {
            lappend edges [read_crossing $log ${measure}_$edge]
        }
        dict set values $key $edges
    }
    return $values
}

# Post script of the comp bench: the run's edges against the sizing's current
proc thrsize::bench::comp_post {environment sizing} {
    set corner [signoff_corner $environment]
    set values [comp_read [file join [dict get $corner folder] run.log]]
    set predicted [thrsize::size::predict_current [dict get $corner process] [dict get $corner vdd] \
        [dict get $corner temp] [dict get $corner res] $sizing]
    comp_figures $values $predicted
}

# Post script of the startup crossing bench

namespace eval thrsize::bench {
    # one period of the microcontroller's 32768 Hz clock, and the band of a settled period
    variable gate_window_s [expr {1.0 / 32768}]
    variable settled_band 0.01
}

# Waveforms that the deck's wrdata wrote: time and value of each vector, one row a sample
proc thrsize::bench::startup_read {file vectors} {
    if {![file isfile $file]} {
        error "no waveform file $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle

    set columns [expr {2 * [llength $vectors]}]
    set times {}
    set values [lrepeat [llength $vectors] {}]
    set row 0
    foreach line [split [string trim $text] \n] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            error "$file row $row holds [llength $words] numbers, expected $columns"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "$file row $row reads '$word', not a number"
            }
        }
        set time [lindex $words 0]
        if {[llength $times] && $time <= [lindex $times end]} {
            error "$file row $row: time [format %.6g $time] s does not advance"
        }
        lappend times $time
        for {set k 0} {$k < [llength $vectors]} {incr k} {
            lset values $k end+1 [lindex $words [expr {2 * $k + 1}]]
        }
    }
    if {[llength $times] < 2} {
        error "$file holds fewer than two samples"
    }
    set waveforms [dict create time $times]
    foreach vector $vectors value $values {
        dict set waveforms $vector $value
    }
    return $waveforms
}

# Times at which a waveform rises through a level, interpolated between samples
proc thrsize::bench::rising_edges {times values level} {
    set edges {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous < $level && $value >= $level} {
            lappend edges [expr {$previous_time + ($level - $previous) / ($value - $previous) \
                * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $edges
}

# Start-up from OSC's rises: the settled period is the mean of those that begin in the
# last gate window, and start-up ends with the last period outside the band around it.
# A run with no period in the window, or whose last period is outside, never settles and
# reads the whole transient.
proc thrsize::bench::startup_figures {rises kicks pwrup end} {
    variable gate_window_s
    variable settled_band
    foreach name {pwrup end} {
        if {![string is double -strict [set $name]]} {
            error "$name time '[set $name]' is not a number"
        }
    }
    if {$end - $pwrup <= $gate_window_s} {
        error "the run ends [format %.4g [expr {1e6 * ($end - $pwrup)}]] us after PWRUP,\
            within one gate window"
    }

    set rises [lmap time $rises {expr {$time > $pwrup ? $time : [continue]}}]
    set figures [dict create kicks [llength [lmap time $kicks {expr {$time > $pwrup ? $time : [continue]}}]]]
    set whole [format %.4g [expr {1e6 * ($end - $pwrup)}]]
    set window [expr {$end - $gate_window_s}]
    set periods {}
    set settled {}
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] {
        lappend periods [expr {$stop - $start}]
        if {$start >= $window} {
            lappend settled [expr {$stop - $start}]
        }
    }
    if {![llength $settled]} {
        return [dict merge $figures [dict create tstart_us $whole f_settled_mhz 0]]
    }

    set mean [expr {[::tcl::mathop::+ {*}$settled] / [llength $settled]}]
    dict set figures f_settled_mhz [format %.5g [expr {1e-6 / $mean}]]
    set last -1
    for {set k 0} {$k < [llength $periods]} {incr k} {
        if {abs([lindex $periods $k] / $mean - 1) > $settled_band} {
            set last $k
        }
    }
    if {$last == [llength $periods] - 1} {
        dict set figures tstart_us $whole
    } else {
        dict set figures tstart_us [format %.4g [expr {1e6 * ([lindex $rises [expr {$last + 1}]] - $pwrup)}]]
    }
    return $figures
}

# Post script of the startup crossing bench: OSC's periods and the start-up kicks
proc thrsize::bench::startup_post {environment} {
    if {![dict exists $environment SIGNOFF_DIR] || ![dict exists $environment SIGNOFF_VDD]} {
        error "SIGNOFF_DIR or SIGNOFF_VDD is not set"
    }
    set folder [dict get $environment SIGNOFF_DIR]
    set vdd [dict get $environment SIGNOFF_VDD]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD is '$vdd'"
    }
    set pwrup [read_figure [file join $folder run.log] tpwrup_s]
    set waveforms [startup_read [file join $folder startup_crossing.txt] {osc su}]
    set times [dict get $waveforms time]
    set level [expr {$vdd / 2.0}]
    startup_figures [rising_edges $times [dict get $waveforms osc] $level] \
        [rising_edges $times [dict get $waveforms su] $level] $pwrup [lindex $times end]
}

# What a start-up run misses: the time past the limit, or a kick that fired again
proc thrsize::bench::startup_missed {figures limit} {
    foreach name {tstart_us kicks} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "$name is missing or not a number"
        }
    }
    if {![string is double -strict $limit]} {
        error "start-up limit '$limit' is not a number"
    }
    set problems {}
    if {[dict get $figures tstart_us] > $limit} {
        lappend problems "start-up [dict get $figures tstart_us] us against $limit us"
    }
    if {[dict get $figures kicks] != 1} {
        lappend problems "[dict get $figures kicks] kicks"
    }
    return $problems
}

# Design runs of vref and ramp

namespace eval thrsize::bench {
    # the hand calculation against the ramp bench, and the mirror against M I
    variable hand_limit_pct 2.0
    variable mirror_limit_pct 5.0

    # calibration points of the mismatch run, as the deck names them
    variable calibration {0 0c 17.5 17p5c 35 35c 52.5 52p5c 70 70c}

    variable middle_code 64
    variable target_hz 2.2e6
}

# Options of a design-run script, -key value pairs over its defaults. An odd count or an
# unknown key is an error whose message the script prints before it exits.
proc thrsize::bench::script_options {name usage defaults arguments} {
    if {[llength $arguments] % 2} {
        error $usage
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "$name: unknown option '$key'\n$usage"
        }
        dict set options $key $value
    }
    return $options
}

# W, AD, PD, AS and PS of a MOS instance line (name, four nets, model, parameters)
proc thrsize::bench::mos_parameters {netlist words} {
    set name [lindex $words 0]
    set parameters [dict create w {} ad 0 pd 0 as 0 ps 0]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
            error "$netlist: $name has '$word'"
        }
        dict set parameters [string tolower $key] [spice_number $value]
    }
    if {[dict get $parameters w] eq ""} {
        error "$netlist: $name has no W"
    }
    return $parameters
}

# A SPICE number with its scale suffix
proc thrsize::bench::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} \
            $text -> number suffix]} {
        error "'$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    expr {$number * [dict get $scales [string tolower $suffix]]}
}

# MiM units and wiring on RAMP in the ramp cell's netlist, schematic or extracted. The
# trim switches join the banks to RAMP.
proc thrsize::bench::ramp_capacitance {netlist passives} {
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    if {![dict exists $::thrsize::kit::mim_corners $passives]} {
        error "no MiM corner '$passives'"
    }
    # the ramp subcircuit only
    set lines [thrsize::emit::spice_lines $netlist]
    set inside 0
    set found 0
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq "ramp"}]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside && [llength $words] >= 4} {
            lappend devices $words
        }
    }

    # Bank nodes: the far side of each switch with one end on RAMP and none on VSS
    set banks {}
    foreach words $devices {
        lassign $words name drain gate source
        if {[string match -nocase x* $name] && [llength $words] >= 6
                && [string match -nocase *nfet* [lindex $words 5]] && "RAMP" in [list $drain $source]} {
            set far [expr {$drain eq "RAMP" ? $source : $drain}]
            if {$far ni {RAMP VSS}} {
                lappend banks $far
            }
        }
    }

    set result [dict create fixed_ff 0.0 bank_ff 0.0 fixed_units 0 bank_units 0 wiring_ff 0.0 bank_wiring_ff 0.0 \
        devices_ff 0.0]
    dict with ::thrsize::kit::mim_corners $passives {}
    foreach words $devices {
        lassign $words name a b

        # The junction and gate overlap of each MOS terminal on RAMP, at zero bias. A
        # schematic gives no diffusion areas or perimeters, so only the gate-side edge
        # and the overlap count there.
        if {[string match -nocase x* $name] && [llength $words] >= 6 && [regexp -nocase {(n|p)fet} [lindex $words 5] -> type]} {
            set parameters [mos_parameters $netlist $words]
            dict with ::thrsize::kit::mos_junction [string tolower $type]fet {}
            set width [dict get $parameters w]
            foreach {net area perimeter} [list [lindex $words 1] ad pd [lindex $words 3] as ps] {
                if {$net ne "RAMP"} {
                    continue
                }
                set side [expr {max([dict get $parameters $perimeter] - $width, 0.0)}]
                dict set result devices_ff [expr {[dict get $result devices_ff] + $cj * [dict get $parameters $area] \
                    + $cjsw * $side + $cjswg * $width + $cgo * $width}]
            }
            continue
        }

        # Wiring with one end on RAMP, and on the bank nodes apart from RAMP and each
        # other, which the top code joins to RAMP
        if {[string match -nocase c* $name]} {
            set farads [expr {1e15 * [spice_number [lindex $words 3]]}]
            if {($a eq "RAMP") != ($b eq "RAMP")} {
                dict set result wiring_ff [expr {[dict get $result wiring_ff] + $farads}]
            } elseif {($a in $banks) != ($b in $banks) && "RAMP" ni [list $a $b]} {
                dict set result bank_wiring_ff [expr {[dict get $result bank_wiring_ff] + $farads}]
            }
            continue
        }

        # MiM units: RAMP to VSS is the fixed part, a bank node to VSS the bank
        if {![string match -nocase x* $name] || [string tolower [lindex $words 3]] ne "sky130_fd_pr__cap_mim_m3_1"} {
            continue
        }
        if {"VSS" ni [list $a $b]} {
            continue
        }
        set plate [expr {$a eq "VSS" ? $b : $a}]
        if {$plate eq "RAMP"} {
            set part fixed
        } elseif {$plate in $banks} {
            set part bank
        } else {
            continue
        }
        set parameters [dict create w {} l {} m 1 mult 1]
        foreach word [lrange $words 4 end] {
            if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
                error "$netlist: $name has '$word'"
            }
            dict set parameters [string tolower $key] [spice_number $value]
        }
        foreach key {w l} {
            if {[dict get $parameters $key] eq ""} {
                error "$netlist: $name has no [string toupper $key]"
            }
        }
        set count [expr {int(round([dict get $parameters m] * [dict get $parameters mult]))}]
        set unit [expr {$ca * ([dict get $parameters w] + $dw) * ([dict get $parameters l] + $dw)}]
        dict set result ${part}_ff [expr {[dict get $result ${part}_ff] + $count * $unit}]
        dict set result ${part}_units [expr {[dict get $result ${part}_units] + $count}]
    }
    if {$found != 1} {
        error "$netlist: [expr {$found ? "$found subcircuits" : "no subcircuit"}] named ramp"
    }
    if {![dict get $result fixed_units] || ![dict get $result bank_units]} {
        error "$netlist: no MiM units on RAMP in the fixed part or the bank"
    }
    return $result
}

# Capacitance in fF that the drawing adds on named nets of one subcircuit of an
# extracted netlist: its wiring and the diffusion of the MOS terminals on it. Nets match
# in any case, because Magic writes inner nets in lower case.
proc thrsize::bench::drawn_capacitance {netlist cell nets} {
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    set inside 0
    set found 0
    set lines {}
    foreach line [thrsize::emit::spice_lines $netlist] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string equal -nocase [lindex $words 1] $cell]}]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![llength $words] || [string match {\**} $first]} {
            continue
        }
        if {[string match c* $first] && [llength $words] < 4} {
            error "$netlist: [lindex $words 0] has no value"
        }
        if {[llength $words] >= 4} {
            lappend lines $words
        }
    }
    if {$found != 1} {
        error "$netlist: [expr {$found ? "$found subcircuits" : "no subcircuit"}] named $cell"
    }

    # the netlist's spelling of each net asked for, and no two spellings of one
    set spelled {}
    foreach words $lines {
        foreach net [lrange $words 1 [expr {[string match -nocase x* [lindex $words 0]] ? 4 : 2}]] {
            set key [string toupper $net]
            if {[dict exists $spelled $key] && [dict get $spelled $key] ne $net} {
                error "$netlist: $cell has both [dict get $spelled $key] and $net"
            }
            dict set spelled $key $net
        }
    }
    set result {}
    foreach net $nets {
        if {![dict exists $spelled [string toupper $net]]} {
            error "$netlist: no net $net in $cell"
        }
        dict set result $net [dict create wiring 0.0 diffusion 0.0 capacitors 0]
    }
    set names [dict create]
    foreach net $nets {
        dict set names [dict get $spelled [string toupper $net]] $net
    }

    # Every capacitor with one end on a net counts whole on it, to ground or to another
    # net. Of the diffusion only the area and the outer sidewall count, since the gate,
    # its overlaps and the gate-side edge are the sizer's own.
    foreach words $lines {
        set name [lindex $words 0]
        if {[string match -nocase c* $name]} {
            set farads [spice_number [lindex $words 3]]
            foreach end [lsort -unique [lrange $words 1 2]] {
                if {[dict exists $names $end]} {
                    set net [dict get $names $end]
                    dict set result $net wiring [expr {[dict get $result $net wiring] + 1e15 * $farads}]
                    dict set result $net capacitors [expr {[dict get $result $net capacitors] + 1}]
                }
            }
            continue
        }
        if {![string match -nocase x* $name] || [llength $words] < 6
                || ![regexp -nocase {(n|p)fet} [lindex $words 5] -> type]} {
            continue
        }
        set parameters [mos_parameters $netlist $words]
        dict with ::thrsize::kit::mos_junction [string tolower $type]fet {}
        set width [dict get $parameters w]
        foreach {end area perimeter} [list [lindex $words 1] ad pd [lindex $words 3] as ps] {
            if {![dict exists $names $end]} {
                continue
            }
            set net [dict get $names $end]
            set side [expr {max([dict get $parameters $perimeter] - $width, 0.0)}]
            dict set result $net diffusion [expr {[dict get $result $net diffusion] \
                + $cj * [dict get $parameters $area] + $cjsw * $side}]
        }
    }
    foreach net $nets {
        if {![dict get $result $net capacitors]} {
            error "$netlist: no capacitor on $net in $cell, so its wiring was not extracted"
        }
    }
    return $result
}

# The ramp bench at tt by hand: C_T at the code with the wiring on RAMP, charged to VREF
# by the mirror's own current, and that current against M I
proc thrsize::bench::ramp_hand {log netlist passives sizing} {
    variable hand_limit_pct
    variable mirror_limit_pct
    foreach key {ramp_units unit_ua iptat_ua} {
        if {![dict exists $sizing $key] || ![thrsize::spec::is_number [dict get $sizing $key]]} {
            error "the sizing has no number $key"
        }
    }
    set ratio [expr {[dict get $sizing ramp_units] * [dict get $sizing unit_ua] / [dict get $sizing iptat_ua]}]
    set capacitance [ramp_capacitance $netlist $passives]
    set mirror_ua [read_figure $log iramp_ua]
    set current_ua [read_figure $log iptat_top_ua]
    if {$mirror_ua <= 0 || $current_ua <= 0} {
        error "$log: no current in the mirror ($mirror_ua uA) or the core ($current_ua uA)"
    }

    set result [dict create m $ratio iramp_ua $mirror_ua iptat_ua $current_ua \
        mirror_ratio [expr {$mirror_ua / ($ratio * $current_ua)}] {*}$capacitance]
    foreach code {low top} {
        set bench_s [expr {[read_figure $log tcross_${code}_s] - [read_figure $log trelease_${code}_s]}]
        set vref [read_figure $log vref_${code}_v]
        set farads [expr {1e-15 * ([dict get $capacitance fixed_ff] + [dict get $capacitance wiring_ff] \
            + [dict get $capacitance devices_ff])}]
        if {$code eq "top"} {
            set farads [expr {$farads + 1e-15 * ([dict get $capacitance bank_ff] + [dict get $capacitance bank_wiring_ff])}]
        }
        set hand_s [expr {$farads * $vref / (1e-6 * $mirror_ua)}]
        set plan_s [expr {$farads * $vref / (1e-6 * $ratio * $current_ua)}]
        dict set result $code [dict create ct_ff [expr {1e15 * $farads}] vref_v $vref bench_ns [expr {1e9 * $bench_s}] \
            hand_ns [expr {1e9 * $hand_s}] plan_ns [expr {1e9 * $plan_s}] \
            hand_pct [expr {100.0 * ($bench_s - $hand_s) / $hand_s}] \
            plan_pct [expr {100.0 * ($bench_s - $plan_s) / $plan_s}]]
    }

    # The top code is held. The junctions are taken at zero bias, which weighs least
    # there.
    set hand [dict get $result top hand_pct]
    set mirror [expr {100.0 * abs([dict get $result mirror_ratio] - 1)}]
    dict set result met [expr {abs($hand) <= $hand_limit_pct && $mirror <= $mirror_limit_pct}]
    dict set result lines [list \
        [format "C_T %.1f fF fixed (%d units) + %.1f fF bank (%d units) + %.1f fF wiring on RAMP\
            + %.1f fF on the bank nodes + %.1f fF of device junctions and overlap on RAMP, MiM %s" \
            [dict get $capacitance fixed_ff] [dict get $capacitance fixed_units] \
            [dict get $capacitance bank_ff] [dict get $capacitance bank_units] \
            [dict get $capacitance wiring_ff] [dict get $capacitance bank_wiring_ff] \
            [dict get $capacitance devices_ff] $passives] \
        [format "mirror %.4f uA against M I = %.3f x %.4f uA: ratio %.4f, %s (within %.0f %%)" \
            $mirror_ua $ratio $current_ua [dict get $result mirror_ratio] \
            [expr {$mirror <= $mirror_limit_pct ? "met" : "missed"}] $mirror_limit_pct] \
        {*}[lmap code {top low} {
            dict with result $code {}
            format "%s code: C_T VREF / I = %.1f fF x %.4f V / %.4f uA = %.2f ns, bench %.2f ns (%+.2f %%)%s,\
                with M I %.2f ns (%+.2f %%)" $code $ct_ff $vref_v $mirror_ua $hand_ns $bench_ns $hand_pct \
                [expr {$code eq "top" ? (abs($hand_pct) <= $hand_limit_pct ? ", met" : ", missed") : ", not held"}] \
                $plan_ns $plan_pct
        }]]
    return $result
}

# f = 1 / (2 (ramp time + t_d)) in MHz
proc thrsize::bench::frequency_mhz {ramp_s} {
    variable ramp_delay_s
    if {![string is double -strict $ramp_s] || $ramp_s <= 0} {
        error "ramp time '$ramp_s' is no positive number"
    }
    expr {1e-6 / (2.0 * ($ramp_s + $ramp_delay_s))}
}

# The code for the target from ramp times at code 0 and the middle code
proc thrsize::bench::trim_code {zero_s middle_s} {
    variable ramp_delay_s
    variable middle_code
    variable target_hz
    if {$middle_s <= $zero_s} {
        error "the middle code's ramp ($middle_s s) is no longer than code 0's ($zero_s s)"
    }
    expr {$middle_code * (1.0 / (2.0 * $target_hz) - $ramp_delay_s - $zero_s) / ($middle_s - $zero_s)}
}

# Largest distance from the line through the end points, divided by its slope, in C
proc thrsize::bench::calibrated_error {temperatures frequencies} {
    if {[llength $temperatures] < 3 || [llength $temperatures] != [llength $frequencies]} {
        error "calibrated error of [llength $temperatures] temperatures and [llength $frequencies] frequencies"
    }
    foreach value [concat $temperatures $frequencies] {
        if {![string is double -strict $value]} {
            error "calibrated error of '$value'"
        }
    }
    set first [lindex $temperatures 0]
    set last [lindex $temperatures end]
    if {$last <= $first} {
        error "calibrated error from $first C to $last C"
    }
    set slope [expr {([lindex $frequencies end] - [lindex $frequencies 0]) / double($last - $first)}]
    if {$slope == 0} {
        error "calibrated error of a flat frequency"
    }
    set worst 0.0
    foreach temperature $temperatures frequency $frequencies {
        set line [expr {[lindex $frequencies 0] + $slope * ($temperature - $first)}]
        set worst [expr {max($worst, abs(($frequency - $line) / $slope))}]
    }
    return $worst
}

# Mean, sigma (n - 1), least and greatest
proc thrsize::bench::statistics {values} {
    if {[llength $values] < 2} {
        error "statistics of [llength $values] values"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "statistics of '$value'"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    dict create mean $mean sigma [expr {sqrt($squares / ([llength $values] - 1))}] \
        least [tcl::mathfunc::min {*}$values] greatest [tcl::mathfunc::max {*}$values]
}

# One run of the mismatch deck: the core at every operating point against the sizing's
# current at its temperature (a dict), the deck's code checked, and f and the calibrated
# error of the trimmed code
proc thrsize::bench::mc_sample {log predicted} {
    variable core_window_pct
    variable calibration
    set currents {27 iptat_ua 27 iptat_zero_ua 27 iptat_trim_ua}
    foreach {temperature name} $calibration {
        lappend currents $temperature iptat_${name}_ua
    }
    foreach {temperature key} $currents {
        if {![dict exists $predicted $temperature]} {
            error "no predicted current at $temperature C"
        }
        set expected [dict get $predicted $temperature]
        set current [read_figure $log $key]
        set off [expr {100.0 * abs($current - $expected) / $expected}]
        if {$off > $core_window_pct} {
            error "$log: $key is $current uA, [format %.1f $off] % from the sizing's $expected uA"
        }
    }
    set current [read_figure $log iptat_ua]
    set release [read_figure $log trelease_s]
    set zero [expr {[read_figure $log tcross_zero_s] - $release}]
    set middle [expr {[read_figure $log tcross_mid_s] - $release}]

    # the deck solves the code in ngspice, and here again
    set solved [trim_code $zero $middle]
    set printed [read_figure $log code_solved]
    if {abs($solved - $printed) > 1e-3} {
        error "$log: the deck solved code $printed, against $solved from its ramp times"
    }
    set code [expr {min(127, max(0, round($solved)))}]
    if {[read_figure $log code] != $code} {
        error "$log: the deck trimmed to code [read_figure $log code], not $code"
    }

    set temperatures {}
    set frequencies {}
    foreach {temperature name} $calibration {
        lappend temperatures $temperature
        lappend frequencies [frequency_mhz [expr {[read_figure $log tcross_${name}_s] - $release}]]
    }
    dict create iptat_ua $current vref_v [read_figure $log vref_v] f_mid_mhz [frequency_mhz $middle] \
        f_zero_mhz [frequency_mhz $zero] code_solved $solved code $code \
        f_trim_mhz [frequency_mhz [expr {[read_figure $log tcross_trim_s] - $release}]] \
        f_cal_mhz $frequencies err_0_70_c [calibrated_error $temperatures $frequencies]
}

# Lines of the record for the mismatch samples
proc thrsize::bench::mc_summary {samples} {
    variable middle_code
    set lines {}
    foreach key {f_mid_mhz code_solved vref_v f_trim_mhz err_0_70_c iptat_ua} {
        set values [lmap sample $samples {dict get $sample $key}]
        set summary [statistics $values]
        dict with summary {}
        lappend lines [format "%-12s mean %.5g, sigma %.4g (%.2f %%), least %.5g, greatest %.5g" \
            $key $mean $sigma [expr {100.0 * $sigma / abs($mean)}] $least $greatest]
    }
    return $lines
}

# The trim bank's steps

# Ramp time of every code, in ns, from a log of benches/ramp_codes.sp
proc thrsize::bench::ramp_codes_read {log codes} {
    set times {}
    for {set code 0} {$code < $codes} {incr code} {
        set value [read_figure $log ramp_ns_$code]
        if {$value <= 0} {
            error "$log: ramp_ns_$code is $value, no ramp"
        }
        lappend times $value
    }
    return $times
}

# Steps between codes and gaps between the reachable periods. A gap is the distance
# between neighbouring ramp times, sorted, as a share of the half period (ramp time
# plus t_d), so half the greatest gap is the residual that some target is left with.
proc thrsize::bench::ramp_codes_steps {times delay_ns} {
    if {[llength $times] < 2} {
        error "[llength $times] codes, at least 2 are needed"
    }
    set steps {}
    for {set code 1} {$code < [llength $times]} {incr code} {
        lappend steps [expr {[lindex $times $code] - [lindex $times $code-1]}]
    }
    set mean [expr {double([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    set least [tcl::mathfunc::min {*}$steps]
    set greatest [tcl::mathfunc::max {*}$steps]

    set sorted [lsort -real $times]
    set gap 0.0
    set at {}
    for {set index 1} {$index < [llength $sorted]} {incr index} {
        set below [lindex $sorted $index-1]
        set share [expr {100.0 * ([lindex $sorted $index] - $below) / ($below + $delay_ns)}]
        if {$share > $gap} {
            set gap $share
            set at $below
        }
    }
    dict create mean_ns $mean least_ns $least least_code [lsearch -exact $steps $least] \
        greatest_ns $greatest greatest_code [lsearch -exact $steps $greatest] \
        gap_pct $gap gap_at_ns $at residual_pct [expr {$gap / 2}]
}

# One bench of a design run through signoff sim, timed with GNU time. Returns the
# folder of its runs and the CPU time. A run on extracted netlists that fell back
# to a schematic fails, and the schematic is taken only when asked for.
proc thrsize::bench::design_sim {netlist config bench args} {
    if {$netlist ni {extracted schematic}} {
        error "netlist '$netlist', expected extracted or schematic"
    }
    set command [list signoff sim $config $bench {*}$args]
    if {$netlist eq "schematic"} {
        lappend command --schematic
    }
    set times [file join build design-runs $bench.time]
    file mkdir [file dirname $times]
    puts "design run: [join $command { }]"

    # GNU time, not the shell's, for the CPU time of signoff sim and its children
    set timer [auto_execok time]
    if {$timer eq ""} {
        error "no time command on PATH for the CPU time of [join $command { }]"
    }

    # signoff sim exits 1 on a missed row as well, which is no failure of a design run
    if {[catch {exec {*}$timer -f "%U %S" -o $times {*}$command 2>@1} output]
            && ![regexp -line {^row \S+, missed} $output]} {
        error "[join $command { }] failed:\n$output"
    }
    puts $output
    set handle [open $times]
    set text [string trim [read $handle]]
    close $handle
    lassign [split [lindex [split $text \n] end] " "] user system
    if {![string is double -strict $user] || ![string is double -strict $system]} {
        error "no CPU time of [join $command { }] in $times"
    }
    if {$netlist eq "extracted" && [regexp {Schematic of ([^;]+);} $output -> cells]} {
        error "[join $command { }] simulated the schematic of $cells"
    }
    if {![regexp -line {runs in (\S+)$} $output -> folder]} {
        error "[join $command { }] names no folder of its runs"
    }
    dict create folder [file join $folder $bench] cpu_s [expr {$user + $system}]
}

# The commit that a design-run record names, and whether the tree differed from it
proc thrsize::bench::run_commit {} {
    set commit [string trim [exec git rev-parse --short HEAD]]
    if {[string trim [exec git status --porcelain --untracked-files=no]] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}
