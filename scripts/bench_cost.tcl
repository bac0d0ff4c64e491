# Cost of a sweep inside one ngspice run against one ngspice run a point, for the core bench

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root thrsize]
package require thrsize

set corners {tt slow_cold fast_hot}
set supplies {3.0 3.3 3.6}
set temperatures {-40 0 27 70 125}
set out build/bench-cost

# both on one worker, so that wall time is CPU time
set start [clock milliseconds]
set swept [thrsize bench run -corner $corners -vdd $supplies -temp $temperatures \
    -out [file join $out swept] -jobs 1]
set swept_seconds [expr {([clock milliseconds] - $start) / 1000.0}]

set start [clock milliseconds]
set largest 0.0
foreach corner $corners {
    set index 0
    foreach vdd $supplies {
        foreach temp $temperatures {
            set single [thrsize bench run -corner $corner -vdd $vdd -temp $temp \
                -out [file join $out single] -jobs 1]
            set one [dict get [lindex [dict get $single $corner] 0] iptat_ua]
            set many [dict get [lindex [dict get $swept $corner] $index] iptat_ua]
            set largest [expr {max($largest, abs($one - $many) / $many)}]
            incr index
        }
    }
}
set single_seconds [expr {([clock milliseconds] - $start) / 1000.0}]

set points [expr {[llength $corners] * [llength $supplies] * [llength $temperatures]}]
set lines [list \
    "core bench, $points points, one worker" \
    "one run a corner:  [format %.1f $swept_seconds] s" \
    "one run a point:   [format %.1f $single_seconds] s" \
    "ratio:             [format %.2f [expr {$single_seconds / $swept_seconds}]]" \
    "largest difference in iptat_ua: [format %.2g $largest]"]
set handle [open [file join $out report.txt] w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
