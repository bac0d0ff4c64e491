# Every tests/*.test in its own tclsh, from the project root, with our options passed on

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# The layout tests read GDS through KLayout's Python module
if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
    puts stderr "tests: set PYTHON_EXE to a Python with the klayout module"
    exit 1
}
if {[catch {exec $env(PYTHON_EXE) -c "import klayout.db" 2>@1}]} {
    puts stderr "tests: PYTHON_EXE ($env(PYTHON_EXE)) cannot import klayout.db"
    exit 1
}

set totals [dict create passed 0 failed 0 skipped 0]
foreach file [lsort [glob -nocomplain -directory tests *.test]] {
    puts "==== $file"
    set command [list | [info nameofexecutable] $file {*}$argv 2>@1]
    set channel [open $command r]
    set summary {}
    while {[gets $channel line] >= 0} {
        puts $line
        if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $line -> total passed skipped failed]} {
            set summary [list $passed $skipped $failed]
        }
    }
    set crashed [catch {close $channel} message]

    # A file that stops before its summary, or exits in error, counts as one failure
    if {$summary eq ""} {
        puts "$file: no test summary, counted as failed"
        dict incr totals failed
        continue
    }
    lassign $summary passed skipped failed
    dict incr totals passed $passed
    dict incr totals skipped $skipped
    dict incr totals failed $failed
    if {$crashed && $failed == 0} {
        puts "$file: exited in error ($message), counted as failed"
        dict incr totals failed
    }
}

set line "[dict get $totals passed] passed, [dict get $totals failed] failed"
if {[dict get $totals skipped] > 0} {
    append line ", [dict get $totals skipped] skipped"
}
puts $line
exit [expr {[dict get $totals failed] > 0}]
