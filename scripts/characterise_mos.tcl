# MOS characterisation at each locked corner: benches/mos_char.sp in ngspice, then the
# fit of scripts/fit_mos.py. Prints the blocks that thrsize/kit.tcl holds as mos_fit and
# mos_temperature, the latter from tt at the law's temperatures.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root thrsize]
package require thrsize

set deck [file join $root benches mos_char.sp]
set out [file join $root [lindex [concat $argv build/characterise] 0]]
if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
    puts stderr "characterise: set PYTHON_EXE to a Python with NumPy"
    exit 1
}

set handle [open $deck]
set body [join [lrange [split [read $handle] \n] 1 end] \n]
close $handle

# the locked corners, then tt at the other temperatures of the law
set points $thrsize::size::corners
set law_process tt
set law_temps {-40 0 27 35 70 125}
foreach temp $law_temps {
    set name law_$temp
    if {[dict get $points tt process] eq $law_process && [dict get $points tt temp] == $temp} {
        continue
    }
    dict set points $name [dict create process $law_process vdd 3.3 temp $temp res typical cap typical]
}

# Two ngspice runs at a time, since the machine is shared
proc finish {out name channel} {
    set handle [open [file join $out $name run.log] w]
    puts -nonewline $handle [read $channel]
    close $handle
    if {[catch {close $channel} message]} {
        puts stderr "characterise: ngspice failed at $name ($message)"
        return 1
    }
    return 0
}

set runs {}
set failed 0
dict for {name corner} $points {
    set folder [file join $out $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts $handle "* mos_char at $name"
    puts $handle [thrsize::bench::models $corner 0]
    puts $handle ".temp [dict get $corner temp]"
    puts $handle $body
    close $handle
    set previous [pwd]
    cd $folder
    lappend runs $name [open "|env OMP_NUM_THREADS=1 ngspice -b run.sp 2>@1" r]
    cd $previous
    if {[llength $runs] == 4} {
        set runs [lassign $runs first channel]
        incr failed [finish $out $first $channel]
    }
}
foreach {name channel} $runs {
    incr failed [finish $out $name $channel]
}
if {$failed} {
    exit 1
}

# the fit of each point, named by process and temperature as kit.tcl keys it
set lines {}
set law {}
dict for {name corner} $points {
    set table [file join $out $name mos_char.txt]
    if {[catch {exec $env(PYTHON_EXE) [file join $root scripts fit_mos.py] $deck $table} fitted]} {
        puts stderr "characterise: $fitted"
        exit 1
    }
    if {[dict get $corner process] eq $law_process} {
        lappend law [expr {[dict get $corner temp] + $thrsize::kit::zero_celsius}] $fitted
    }
    if {![dict exists $thrsize::size::corners $name]} {
        continue
    }
    lappend lines "{[dict get $corner process] [dict get $corner temp]} {"
    foreach line [split $fitted \n] {
        lappend lines "    $line"
    }
    lappend lines "}"
}
set handle [open [file join $out mos_fit.tcl] w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]

# Least-squares slope of ys on xs
proc slope {xs ys} {
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set upper 0.0
    set lower 0.0
    foreach x $xs y $ys {
        set upper [expr {$upper + ($x - $mean_x) * ($y - $mean_y)}]
        set lower [expr {$lower + ($x - $mean_x) ** 2}]
    }
    expr {$upper / $lower}
}

# The law: vth0 on T, and ln KP on ln T
set law_lines {}
foreach kind {nfet pfet} {
    set kelvins {}
    set thresholds {}
    set logs {}
    set temperatures {}
    foreach {kelvin fitted} $law {
        foreach line [split $fitted \n] {
            if {[lindex $line 0] eq $kind} {
                lappend kelvins $kelvin
                lappend temperatures [expr {log($kelvin)}]
                lappend thresholds [dict get [lindex $line 1] vth0]
                lappend logs [expr {log([dict get [lindex $line 1] kp])}]
            }
        }
    }
    lappend law_lines [format "%s {vth0_per_k %.5g kp_exponent %.5g}" $kind \
        [slope $kelvins $thresholds] [slope $temperatures $logs]]
}
set handle [open [file join $out mos_temperature.tcl] w]
puts $handle [join $law_lines \n]
close $handle
puts "temperature law from $law_process at [join $law_temps {, }] C:"
puts [join $law_lines \n]
