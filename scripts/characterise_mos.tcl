# MOS characterisation at each locked corner: benches/mos_char.sp in ngspice, then the
# fit of scripts/fit_mos.py. Prints the block that thrsize/kit.tcl holds as mos_fit.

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

# one ngspice run a corner, side by side
set runs {}
dict for {name corner} $thrsize::size::corners {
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
}
set failed 0
foreach {name channel} $runs {
    set handle [open [file join $out $name run.log] w]
    puts -nonewline $handle [read $channel]
    close $handle
    if {[catch {close $channel} message]} {
        puts stderr "characterise: ngspice failed at $name ($message)"
        set failed 1
    }
}
if {$failed} {
    exit 1
}

# the fit of each corner, named by process and temperature as kit.tcl keys it
set lines {}
dict for {name corner} $thrsize::size::corners {
    set table [file join $out $name mos_char.txt]
    if {[catch {exec $env(PYTHON_EXE) [file join $root scripts fit_mos.py] $deck $table} fitted]} {
        puts stderr "characterise: $fitted"
        exit 1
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
