# Design runs of the extracted ptat_core: operating point, leakage and start-up.
# Writes their figures, with the commit they ran on, to tests/cases/core_runs.txt.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root thrsize]
package require thrsize

set out build/core-runs
set record tests/cases/core_runs.txt

exec signoff extract signoff/wake33.toml ptat_core >@ stdout 2>@ stderr

set commit [thrsize::bench::run_commit]

set lines [list "# Written by make core-runs (scripts/core_runs.tcl) on the extracted ptat_core at $commit"]
foreach {bench corners} {
    core_op {tt slow_cold fast_hot}
    core_leak {tt fast_hot}
    core_startup {tt slow_cold fast_hot}
} {
    thrsize bench run -bench $bench -corner $corners -netlist build/extracted -out $out
    set handle [open [file join $out $bench figures.txt]]
    lappend lines {*}[split [string trimright [read $handle] \n] \n]
    close $handle
}

set handle [open $record w]
puts $handle [join $lines \n]
close $handle
puts "wrote $record"
