# Design runs of the closed loop of ptat_core, vref, ramp and comparator: power-down,
# the two start-up states, t_d over temperature, t_d against the sizing and its parts. Writes
# their figures, with the commit they ran on, to the record (make comp-runs).

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root thrsize]
package require thrsize

set usage "usage: tclsh scripts/comp_runs.tcl ?-netlist extracted|schematic? ?-steps LIST? ?-record FILE?"
set all_steps {off start temp hand probe}
set defaults [dict create -netlist extracted -steps $all_steps -record {}]
if {[catch {thrsize::bench::script_options "comp runs" $usage $defaults $argv} options]} {
    puts stderr $options
    exit 2
}
dict with options {}
if {${-netlist} ni {extracted schematic}} {
    puts stderr "comp runs: -netlist '${-netlist}', expected extracted or schematic\n$usage"
    exit 2
}
foreach step ${-steps} {
    if {$step ni $all_steps} {
        puts stderr "comp runs: unknown step '$step'\n$usage"
        exit 2
    }
}
if {${-record} ne "" && [lsort ${-steps}] ne [lsort $all_steps]} {
    puts stderr "comp runs: a record needs every step"
    exit 2
}

set sizing_file build/sizing/wake33.tcl
set corners {tt slow_cold fast_hot}
set cpu {}
set lines {}
set missed {}

# One bench through signoff sim, timed, returning the folder of its runs
proc simulate {netlist config bench args} {
    global cpu
    set run [thrsize::bench::design_sim $netlist $config $bench {*}$args]
    set spent [expr {[dict exists $cpu $bench] ? [dict get $cpu $bench] : 0.0}]
    dict set cpu $bench [expr {$spent + [dict get $run cpu_s]}]
    dict get $run folder
}

# process, supply, temperature and resistors of a locked corner, as the sizer takes them
proc corner_point {corner} {
    set point [dict get $::thrsize::size::corners $corner]
    dict with point {}
    list $process $vdd $temp $res
}

proc miss {what} {
    lappend ::missed $what
}

# Figures of a loop run, from its edges and the sizing's current at the corner. From
# a start-up state OSC's first edge is either, so a fall before the first rise is dropped.
proc loop_figures {log corner} {
    set values [thrsize::bench::comp_read $log]
    set rises [dict get $values rise]
    set falls [dict get $values fall]
    if {[lindex $rises 0] ne "" && [lindex $falls 0] ne "" && [lindex $falls 0] < [lindex $rises 0]} {
        dict set values fall [lrange $falls 1 end]
    }
    set predicted [thrsize::size::predict_current {*}[corner_point $corner] $::sizing_file]
    thrsize::bench::comp_figures $values $predicted
}

if {${-netlist} eq "extracted"} {
    exec signoff extract signoff/wake33.toml ptat_core vref ramp comparator >@ stdout 2>@ stderr
}

# Power-down on the schematic, where the comparator's own nets can be probed. Every
# logic net must sit at its level, and the loop's figures must read a dead oscillator.
if {"off" in ${-steps}} {
    set levels {pd 1 cb 1 cmp 0 n1 1 q 0 d1 1 d2 0 d3 1 d 0 rstb 1 f1 0 f2 1 f3 1 f4 1 qq 0 qb 1}
    foreach corner $corners {
        set log [file join [simulate schematic signoff/wake33_runs.toml comp_off --corner $corner] $corner run.log]
        set vdd [lindex [corner_point $corner] 1]
        set wrong {}
        foreach {net level} $levels {
            set value [thrsize::bench::read_figure $log net_$net]
            if {abs($value - $level * $vdd) > 0.1} {
                lappend wrong "$net at [format %.3g $value] V"
            }
        }
        foreach name {osc_max_v rst_max_v} {
            if {[thrsize::bench::read_figure $log $name] > 0.1} {
                lappend wrong "[string range $name 0 2] up to [format %.3g [thrsize::bench::read_figure $log $name]] V"
            }
        }
        # each figure of the loop must fail its row on a number
        set figures [loop_figures $log $corner]
        if {[dict get $figures freq_mhz] != 0} {
            lappend wrong "freq_mhz [dict get $figures freq_mhz], not 0"
        }
        if {[dict get $figures duty_pct] >= 30} {
            lappend wrong "duty_pct [dict get $figures duty_pct] meets its row"
        }
        if {[dict get $figures td_ns] <= 10} {
            lappend wrong "td_ns [dict get $figures td_ns] meets its row"
        }
        if {[dict get $figures vref_kick_mv] <= 1.2} {
            lappend wrong "vref_kick_mv [dict get $figures vref_kick_mv] meets its row"
        }
        set line [format "off %s: icomp_pa=%.4g osc_max_v=%.3g rst_max_v=%.3g t=%.3g a=%.3g b=%.3g c=%.3g V, freq_mhz=%s duty_pct=%s td_ns=%s vref_kick_mv=%s" \
            $corner [thrsize::bench::read_figure $log icomp_pa] \
            [thrsize::bench::read_figure $log osc_max_v] [thrsize::bench::read_figure $log rst_max_v] \
            {*}[lmap net {t a b c} {thrsize::bench::read_figure $log net_$net}] \
            {*}[lmap name {freq_mhz duty_pct td_ns vref_kick_mv} {dict get $figures $name}]]
        if {[llength $wrong]} {
            append line ", MISSED: [join $wrong {, }]"
            miss "power-down at $corner"
        } else {
            append line ", every logic net at its level"
        }
        lappend lines $line
    }
}

# Start-up with VREF held at VSS for 2 us, and with C_T charged to VDD
if {"start" in ${-steps}} {
    foreach corner $corners {
        set log [file join [simulate ${-netlist} signoff/wake33_runs.toml comp_vref_low --corner $corner] $corner run.log]
        set refire [thrsize::bench::read_crossing $log rst_rise_3]
        set hold [thrsize::bench::read_figure $log ramp_hold_v]

        set figures [loop_figures $log $corner]
        set line [format "vref low %s: third reset at %s, ramp_hold_v=%.3g, after the release freq_mhz=%s duty_pct=%s td_ns=%s" \
            $corner [expr {$refire eq "" ? "none" : [format %.4g $refire]}] $hold \
            [dict get $figures freq_mhz] [dict get $figures duty_pct] [dict get $figures td_ns]]
        if {$refire eq "" || $refire > 2e-6 || [dict get $figures freq_mhz] <= 0
                || [dict get $figures duty_pct] < 30} {
            append line ", MISSED"
            miss "start with VREF low at $corner"
        }
        lappend lines $line

        set log [file join [simulate ${-netlist} signoff/wake33_runs.toml comp_full --corner $corner] $corner run.log]
        set start [thrsize::bench::read_figure $log ramp_start_v]
        set empty [thrsize::bench::read_crossing $log ramp_empty_s]
        set figures [loop_figures $log $corner]
        set line [format "full %s: ramp_start_v=%.3g, ramp below 50 mV at %s, freq_mhz=%s duty_pct=%s td_ns=%s" \
            $corner $start [expr {$empty eq "" ? "none" : [format %.4g $empty]}] \
            [dict get $figures freq_mhz] [dict get $figures duty_pct] [dict get $figures td_ns]]
        if {$start < 3.0 || $empty eq "" || [dict get $figures freq_mhz] <= 0
                || [dict get $figures duty_pct] < 30} {
            append line ", MISSED"
            miss "start with C_T full at $corner"
        }
        lappend lines $line
    }
}

# t_d at 0, 35 and 70 C at tt, its slope and its bow against the sizing's budget. The
# mean of the eight cycles is taken, since the 0.5 ns step moves single edges by some
# tenths of a nanosecond.
if {"temp" in ${-steps}} {
    set folder [simulate ${-netlist} signoff/wake33.toml comp --corner tt --at temp=0,35,70]
    set delays {}
    foreach temperature {0 35 70} {
        set post [file join $folder tt_temp_$temperature.0 post.log]
        dict set delays $temperature [thrsize::bench::read_figure $post td_mean_ns]
        lappend lines [format "temp %s C: td_ns=%s td_mean_ns=%s freq_mhz=%s duty_pct=%s vref_kick_mv=%s" $temperature \
            {*}[lmap name {td_ns td_mean_ns freq_mhz duty_pct vref_kick_mv} {thrsize::bench::read_figure $post $name}]]
    }
    set budget [thrsize::size::number [dict get [thrsize::spec::load specs/wake33.tcl] targets] delay_bow]
    set bow [expr {[dict get $delays 35] - ([dict get $delays 0] + [dict get $delays 70]) / 2.0}]
    set slope [expr {([dict get $delays 70] - [dict get $delays 0]) / 70.0}]
    set line [format "temp: t_d slope %.4g ns/K, bow at 35 C %.3g ns against %.3g ns" $slope $bow $budget]
    if {abs($bow) > $budget} {
        append line ", MISSED"
        miss "the t_d bow"
    } else {
        append line ", met"
    }
    lappend lines $line
}

# t_d and f of the comp bench at each corner against the sizing, and f against the
# crossings of the same run
if {"hand" in ${-steps}} {
    foreach corner $corners {
        set folder [file join [simulate ${-netlist} signoff/wake33.toml comp --corner $corner] $corner]
        set simulated [thrsize::bench::read_figure [file join $folder post.log] td_ns]
        set frequency [thrsize::bench::read_figure [file join $folder post.log] freq_mhz]
        set predicted [expr {1e9 * [thrsize::size::predict_delay {*}[corner_point $corner] {} $sizing_file]}]
        set values [thrsize::bench::comp_read [file join $folder run.log]]
        set crossings [lrange [dict get $values tcross] 1 9]
        if {"" in $crossings} {
            set from_crossings 0
        } else {
            set from_crossings [expr {1e-6 * 8 / (2 * ([lindex $crossings end] - [lindex $crossings 0]))}]
        }
        set delay_error [thrsize::bench::percent_error $predicted $simulated]
        set frequency_error [thrsize::bench::percent_error $from_crossings $frequency]
        set line [format "hand %s: td_ns=%.4g against %.4g from the sizing (%.3g %%), freq_mhz=%.5g against %.5g from 8 ramp cycles (%.3g %%)" \
            $corner $simulated $predicted $delay_error $frequency $from_crossings $frequency_error]
        if {$delay_error > 25 || $frequency_error > 1} {
            append line ", MISSED"
            miss "the hand figures at $corner"
        }
        lappend lines $line
    }
}

# The parts of t_d on the comparator's own nets at the top code, and RAMP as the reset
# ends. What the reset leaves is read with RST still at 90 % of VDD and the switch fully
# on. The switch's charge injection then pulls RAMP below VSS as it opens, which is
# printed and not judged.
if {"probe" in ${-steps}} {
    set residual_limit 3.0
    foreach corner $corners {
        set log [file join [simulate ${-netlist} signoff/wake33_runs.toml comp_probe --corner $corner] $corner run.log]
        set times {}
        foreach name {tcross_3 cb_fall_3 cmp_rise_3 rst_rise_3 trst_3} {
            dict set times $name [thrsize::bench::read_crossing $log $name]
        }
        set levels [lmap name {ramp_on_v ramp_rst_v ramp_after_v} {thrsize::bench::read_crossing $log $name}]
        if {"" in [dict values $times] || "" in $levels} {
            lappend lines "probe $corner: an edge is missing, MISSED"
            miss "the probe at $corner"
            continue
        }
        set crossing [dict get $times tcross_3]
        set parts [lmap name {cb_fall_3 cmp_rise_3 rst_rise_3 trst_3} {
            format %.3g [expr {1e9 * ([dict get $times $name] - $crossing)}]
        }]
        lassign $levels on at_end after
        set line [format "probe %s, top code: after the crossing CB falls at %s ns, CMP rises at %s ns, RST rises at %s ns and falls at %s ns; RAMP %.3g mV with the switch on, %.3g mV as RST falls and %.3g mV 2 ns later" \
            $corner {*}$parts [expr {1e3 * $on}] [expr {1e3 * $at_end}] [expr {1e3 * $after}]]
        if {abs(1e3 * $on) > $residual_limit} {
            append line ", MISSED"
            miss "the reset residual at $corner"
        }
        lappend lines $line
    }
}

lappend lines "cpu: [join [lmap {bench seconds} $cpu {format {%s %.0f s} $bench $seconds}] {, }]"

if {${-record} ne ""} {
    set header "# Written by make comp-runs (scripts/comp_runs.tcl) on the ${-netlist} cells at [thrsize::bench::run_commit], power-down on the schematic"
    set handle [open ${-record} w]
    puts $handle [join [list $header {*}$lines] \n]
    close $handle
    puts "wrote ${-record}"
}
puts [join $lines \n]
if {[llength $missed]} {
    puts stderr "comp runs: missed [join $missed {, }]"
    exit 1
}
