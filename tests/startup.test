# Startup crossing bench post script

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root thrsize]
package require thrsize
source [file join [file dirname [info script]] helpers.tcl]

set work [file join $root build tests startup]
file delete -force $work
file mkdir $work

set pwrup 0.5e-6
set end 41e-6
set window_start [expr {$end - 1.0 / 32768}]

# OSC rises at 1.0 and 1.6 us, then every 450 ns to the end, so one long first period.
# Each change is {index length}: the period that starts at rise index gets that length,
# and every later rise moves with it.
proc rises {args} {
    set lengths [dict create 0 0.6e-6]
    foreach {index length} $args {
        dict set lengths $index $length
    }
    set times {}
    set time 1.0e-6
    for {set k 0} {$time <= $::end} {incr k} {
        lappend times $time
        set time [expr {$time + ([dict exists $lengths $k] ? [dict get $lengths $k] : 0.45e-6)}]
    }
    return $times
}

proc figures {rises {kicks {0.6e-6}} {end {}}} {
    if {$end eq ""} {
        set end $::end
    }
    thrsize::bench::startup_figures $rises $kicks $::pwrup $end
}

proc figure {figures name} {
    dict get $figures $name
}

test startup-1.1 {start-up, settled frequency and kicks by hand} -body {
    # The first period (1.0 to 1.6 us) is 33 % long, so start-up ends at 1.6 us, 1.1 us
    # after PWRUP, and the settled period of 450 ns is 2.2222 MHz
    set figures [figures [rises]]
    list [within [figure $figures tstart_us] 1.1 1e-9] [figure $figures f_settled_mhz] [figure $figures kicks]
} -result {1 2.2222 1}

test startup-1.2 {a period 1.01 % long ends start-up with it, one 0.99 % long does not} -body {
    # rise 10 is at 1.6 + 9 x 0.45 = 5.65 us, so the long period ends 0.4545 us later
    set past [figures [rises 10 [expr {0.45e-6 * 1.0101}]]]
    set inside [figures [rises 10 [expr {0.45e-6 * 1.0099}]]]
    list [within [figure $past tstart_us] [expr {5.65 + 0.45 * 1.0101 - 0.5}] 1e-3] \
        [within [figure $inside tstart_us] 1.1 1e-9]
} -result {1 1}

test startup-1.3 {the last period outside the band ends start-up, in either order of size} -body {
    # a short period at rise 5 and a long one at rise 20, then the other way round
    set first [figures [rises 5 0.40e-6 20 0.50e-6]]
    set second [figures [rises 5 0.50e-6 20 0.40e-6]]
    set long [expr {1.6 + 4 * 0.45 + 0.40 + 14 * 0.45 + 0.50 - 0.5}]
    set short [expr {1.6 + 4 * 0.45 + 0.50 + 14 * 0.45 + 0.40 - 0.5}]
    list [within [figure $first tstart_us] $long 1e-3] [within [figure $second tstart_us] $short 1e-3]
} -result {1 1}

test startup-1.4 {a loop whose last period is outside the band never settles and reads the whole run} -body {
    set rises [rises]
    lset rises end [expr {[lindex $rises end] + 20e-9}]
    list [figure [figures $rises] tstart_us] [figure [figures [lrange $rises 0 end-1]] tstart_us]
} -result {40.5 1.1}

test startup-1.5 {alternating periods in the gate window never settle} -body {
    set times {}
    for {set time 1.0e-6; set k 0} {$time <= $end} {incr k} {
        lappend times $time
        set time [expr {$time + ($k % 2 ? 0.40e-6 : 0.50e-6)}]
    }
    figure [figures $times] tstart_us
} -result 40.5

test startup-1.6 {no OSC edge, or no period that begins in the gate window, reads the whole run at 0 MHz} -body {
    set late [list [expr {$window_start - 1e-9}] [expr {$end - 1e-9}]]
    list [figures {}] [figure [figures $late] tstart_us] [figure [figures $late] f_settled_mhz]
} -result {{kicks 1 tstart_us 40.5 f_settled_mhz 0} 40.5 0}

test startup-1.7 {a period that begins just inside the gate window enters the settled mean, just before does not} -body {
    # regular periods of 450 ns around one of 500 ns that starts 1 ns either side of the
    # window's opening: inside, the mean of n periods in the window moves off 450 ns
    set means {}
    foreach offset {1e-9 -1e-9} {
        set odd [expr {$window_start + $offset}]
        set times {}
        for {set time [expr {$odd - 20 * 0.45e-6}]} {$time < $odd - 1e-12} {set time [expr {$time + 0.45e-6}]} {
            lappend times $time
        }
        for {set time $odd} {$time <= $end} {} {
            lappend times $time
            set time [expr {$time + ($time == $odd ? 0.5e-6 : 0.45e-6)}]
        }
        lappend means [figure [figures $times] f_settled_mhz]
    }
    list [expr {[lindex $means 0] < 2.2222}] [lindex $means 1]
} -result {1 2.2222}

test startup-1.8 {kicks count the SU rises after PWRUP only} -body {
    list [figure [figures [rises] {0.3e-6 0.6e-6 3.0e-6}] kicks] [figure [figures [rises] {}] kicks]
} -result {2 0}

test startup-1.9 {a run no longer than one gate window after PWRUP, or a garbled time, fails} -body {
    list [error_of {figures [rises] {} 30e-6}] [error_of {thrsize::bench::startup_figures {} {} x 41e-6}]
} -match glob -result {{the run ends 29.5 us after PWRUP, within one gate window} {pwrup time 'x' is not a number}}

test startup-1.10 {rising edges are interpolated between samples, and falls are not counted} -body {
    set edges [thrsize::bench::rising_edges {0 1 2 3 4 5} {0 2 3.3 0 1 3.3} 1.65]
    list [llength $edges] [within [lindex $edges 0] 0.825 1e-12] [within [lindex $edges 1] 4.28261 1e-5]
} -result {2 1 1}

# The post script on a waveform file and a run log written here. OSC and SU are drawn
# with 2 ns edges centred on their times, so an interpolated edge reads exactly.
proc waveform_folder {name rises {changes {}}} {
    set folder [file join $::work $name]
    file mkdir $folder
    spill [file join $folder run.log] "tpwrup_s            =  5.000000e-07\n"
    set osc {}
    foreach rise $rises {
        lappend osc $rise [expr {$rise + 200e-9}]
    }
    set su {0.6e-6 1.0e-6}
    set times [lsort -real -unique [concat 0.0 $::end {*}[lmap edge [concat $osc $su] {
        list [expr {$edge - 1e-9}] [expr {$edge + 1e-9}]
    }]]]
    set rows {}
    foreach time $times {
        set row {}
        foreach edges [list $osc $su] {
            set level 0.0
            foreach {up down} $edges {
                foreach {edge sign} [list $up 1 $down -1] {
                    set part [expr {min(1.0, max(0.0, ($time - $edge + 1e-9) / 2e-9))}]
                    set level [expr {$level + $sign * 3.3 * $part}]
                }
            }
            lappend row [format %.12e $time] [format %.6g $level]
        }
        lappend rows [join $row]
    }
    spill [file join $folder startup_crossing.txt] [string map $changes [join $rows \n]]\n
    return $folder
}

proc environment {folder} {
    dict create SIGNOFF_DIR $folder SIGNOFF_VDD 3.3
}

test startup-2.1 {the post script on a sampled waveform by hand} -body {
    # start-up ends at 1.6 us, 1.1 us after PWRUP, and SU rises once at 0.6 us
    set figures [thrsize::bench::startup_post [environment [waveform_folder good [rises]]]]
    list [within [figure $figures tstart_us] 1.1 1e-6] [figure $figures f_settled_mhz] \
        [figure $figures kicks]
} -result {1 2.2222 1}

test startup-2.2 {the script prints its figures, and exits 1 with nothing on stdout on a garbled row} -body {
    set good [waveform_folder script [rises]]
    set bad [waveform_folder script_bad [rises] {"e+00 0\n" "e+00 0#0\n"}]
    set printed [exec env SIGNOFF_DIR=$good SIGNOFF_VDD=3.3 tclsh benches/startup_post.tcl]
    set failed [catch {exec env SIGNOFF_DIR=$bad SIGNOFF_VDD=3.3 tclsh benches/startup_post.tcl 2>/dev/null} output]
    list [regexp -line {^tstart_us = 1\.1$} $printed] [regexp -line {^kicks = 1$} $printed] \
        $failed [lindex $::errorCode 0] [string match *tstart* $output]
} -result {1 1 1 CHILDSTATUS 0}

test startup-2.3 {a missing file, a short row, a time that does not advance or a missing PWRUP time fails} -body {
    set folder [waveform_folder missing [rises]]
    set short [waveform_folder short [rises] {"0.000000000000e+00 0 0.000000000000e+00 0\n" "0.000000000000e+00 0 0\n"}]
    set stuck [waveform_folder stuck [rises] {"5.990000000000e-07" "0.000000000000e+00"}]
    set nopwrup [waveform_folder nopwrup [rises]]
    file delete [file join $folder startup_crossing.txt]
    spill [file join $nopwrup run.log] "run ended\n"
    lmap folder [list $folder $short $stuck $nopwrup] {
        error_of {thrsize::bench::startup_post [environment $folder]}
    }
} -match glob -result {{no waveform file *} {* row 1 holds 3 numbers, expected 4} {* row 2: time 0 s does not advance} {* prints no tpwrup_s}}

test startup-2.4 {a missing or garbled supply fails} -body {
    list [error_of {thrsize::bench::startup_post [dict create SIGNOFF_DIR $work]}] \
        [error_of {thrsize::bench::startup_post [dict create SIGNOFF_DIR $work SIGNOFF_VDD x]}]
} -result {{SIGNOFF_DIR or SIGNOFF_VDD is not set} {SIGNOFF_VDD is 'x'}}

test startup-3.1 {a start-up just past the limit, or a kick that fires again or never, is missed} -body {
    list [thrsize::bench::startup_missed {tstart_us 10.0 kicks 1} 10] \
        [thrsize::bench::startup_missed {tstart_us 10.01 kicks 1} 10] \
        [thrsize::bench::startup_missed {tstart_us 3.5 kicks 2} 10] \
        [thrsize::bench::startup_missed {tstart_us 40.5 kicks 0} 10]
} -result {{} {{start-up 10.01 us against 10 us}} {{2 kicks}} {{start-up 40.5 us against 10 us} {0 kicks}}}

test startup-3.2 {a missing or garbled figure or limit fails} -body {
    list [error_of {thrsize::bench::startup_missed {kicks 1} 10}] \
        [error_of {thrsize::bench::startup_missed {tstart_us 3.5 kicks x} 10}] \
        [error_of {thrsize::bench::startup_missed {tstart_us 3.5 kicks 1} {}}]
} -result {{tstart_us is missing or not a number} {kicks is missing or not a number} {start-up limit '' is not a number}}

test startup-3.3 {the design runs refuse an odd count, an unknown option, and too few samples or jobs before running} -body {
    lmap arguments {{-samples} {-colour red} {-samples 1} {-jobs 0}} {
        list [catch {exec [info nameofexecutable] scripts/crossing_runs.tcl {*}$arguments 2>@1} output] [lindex [split $output \n] 0]
    }
} -result {{1 {usage: tclsh scripts/crossing_runs.tcl ?-samples N? ?-jobs N? ?-record FILE?}}\
    {1 {crossing runs: unknown option '-colour'}} {1 {crossing runs: -samples '1' is not a whole number of at least 2}}\
    {1 {crossing runs: -jobs '0' is not a whole number of at least 1}}}

# The record of make crossing-runs
test startup-4.1 {every crossing and mismatch sample of the record starts within the limit with one kick} -body {
    set text [slurp tests/cases/crossing_runs.txt]
    set header [lindex [split $text \n] 0]
    set runs {}
    set wrong {}
    foreach line [split $text \n] {
        if {![regexp {^(crossing \S+|mc \S+ sample \d+)[^:]*: tstart_us=(\S+) f_settled_mhz=(\S+) kicks=(\S+)$} \
                $line -> run start frequency kicks]} {
            continue
        }
        lappend runs $run
        if {$start > 10 || $kicks != 1 || $frequency <= 0} {
            lappend wrong $run
        }
    }
    list [string match "# Written by make crossing-runs (scripts/crossing_runs.tcl) on the extracted cells at *" $header] \
        [llength [lsearch -all $runs crossing*]] [llength [lsearch -all $runs mc*]] \
        [expr {"crossing tt_cold_high" in $runs}] [regexp -line {MISSED} $text] $wrong
} -result {1 25 14 1 0 {}}

cleanupTests
