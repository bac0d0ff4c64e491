# Design run: the ramp time of ptat_core, vref and ramp at every trim code at tt and
# 27 C, on the extracted netlists, with the steps and the gaps between codes. Writes
# them, with the commit they ran on, to tests/cases/ramp_codes.txt.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root thrsize]
package require thrsize

set sizing [thrsize::size::load build/sizing/wake33.tcl]
set codes [expr {1 << [dict get $sizing trim_bits]}]
set delay_ns [dict get $sizing td_ns]

set run [thrsize::bench::design_sim extracted signoff/wake33_runs.toml ramp_codes --corner tt]
set times [thrsize::bench::ramp_codes_read [file join [dict get $run folder] tt run.log] $codes]
set steps [thrsize::bench::ramp_codes_steps $times $delay_ns]

set lines [list "# Written by make ramp-codes (scripts/ramp_codes.tcl) on the extracted ptat_core, vref and ramp at [thrsize::bench::run_commit]"]
for {set code 0} {$code < $codes} {incr code} {
    lappend lines [format "code %d: ramp_ns = %.4f" $code [lindex $times $code]]
}
dict with steps {}
lappend lines \
    [format "steps: mean %.4f ns, least %.4f ns from code %d, greatest %.4f ns from code %d" \
        $mean_ns $least_ns $least_code $greatest_ns $greatest_code] \
    [format "gaps: greatest %.3f %% of the half period above %.4f ns, residual %.3f %% with t_d = %g ns" \
        $gap_pct $gap_at_ns $residual_pct $delay_ns]
set handle [open tests/cases/ramp_codes.txt w]
puts $handle [join $lines \n]
close $handle
puts [join [lrange $lines end-1 end] \n]
