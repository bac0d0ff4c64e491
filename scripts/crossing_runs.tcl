# Design runs of the whole loop's start-up at the crossings of the specification's ranges,
# and with mismatch where the loaded core once cycled and where its loop has the least
# phase margin. Writes their figures, with the commit they ran on, to the record (make
# crossing-runs).

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root thrsize]
package require thrsize

set usage "usage: tclsh scripts/crossing_runs.tcl ?-samples N? ?-jobs N? ?-record FILE?"
set defaults [dict create -samples 7 -jobs 6 -record {}]
if {[catch {thrsize::bench::script_options "crossing runs" $usage $defaults $argv} options]} {
    puts stderr $options
    exit 2
}
dict with options {}
if {![regexp {^[0-9]+$} ${-samples}] || ${-samples} < 2} {
    puts stderr "crossing runs: -samples '${-samples}' is not a whole number of at least 2"
    exit 2
}
if {![regexp {^[0-9]+$} ${-jobs}] || ${-jobs} < 1} {
    puts stderr "crossing runs: -jobs '${-jobs}' is not a whole number of at least 1"
    exit 2
}

set limit [thrsize::size::number [dict get [thrsize::spec::load specs/wake33.tcl] limits startup] max]
set cpu 0.0
set lines {}
set missed {}

# Every process with both supply ends, both temperature ends and both passive corners,
# and the case of the startup_crossing row at 3.3 V
set crossings [dict create tt_cold_high {tt 3.3 -40 high}]
foreach process {tt ss ff} {
    foreach vdd {3.0 3.6} {
        foreach temp {-40 125} {
            foreach passives {low high} {
                set name [format %s_%s_%s_%s $process [string map {. {}} $vdd] \
                    [expr {$temp < 0 ? "cold" : "hot"}] $passives]
                dict set crossings $name [list $process $vdd $temp $passives]
            }
        }
    }
}

# tt_cold_high is where mismatch made the cycle common, and ff at 3.6 V, -40 C with
# high passives is where the core's loop has the least phase margin
set sampled {tt_cold_high ff_36_cold_high}

# The crossings are corners of a configuration of their own, so that no other run
# meets them
set config build/design-runs/wake33_crossings.toml
file mkdir [file dirname $config]
set text "# Written by scripts/crossing_runs.tcl\ninclude = \"signoff/wake33.toml\"\n"
dict for {name point} $crossings {
    if {$name eq "tt_cold_high"} {
        continue
    }
    lassign $point process vdd temp passives
    append text "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
    append text "res = \"$passives\"\ncap = \"$passives\"\n"
}
append text "\n\[\[spec\]\]\nname = \"startup_crossing_mc\"\nfigure = \"startup_crossing.tstart_us\"\n"
append text "max = $limit\nunit = \"us\"\nsamples = ${-samples}\ncorners = \[[join [lmap name $sampled {string cat \"$name\"}] {, }]\]\n"
append text "reason = \"mismatch at the crossings of the design runs\"\n"
set handle [open $config w]
puts -nonewline $handle $text
close $handle

proc simulate {args} {
    global cpu
    set run [thrsize::bench::design_sim extracted $::config startup_crossing {*}$args]
    set cpu [expr {$cpu + [dict get $run cpu_s]}]
    dict get $run folder
}

# One line of the record for a run's post log, and its misses
proc judge {label post} {
    global limit
    set figures [dict create]
    foreach name {tstart_us f_settled_mhz kicks} {
        dict set figures $name [thrsize::bench::read_figure $post $name]
    }
    set line [format "%s: tstart_us=%s f_settled_mhz=%s kicks=%s" $label \
        {*}[lmap name {tstart_us f_settled_mhz kicks} {dict get $figures $name}]]
    set problems [thrsize::bench::startup_missed $figures $limit]
    if {[llength $problems]} {
        append line ", MISSED: [join $problems {, }]"
        lappend ::missed $label
    }
    lappend ::lines $line
}

exec signoff extract signoff/wake33.toml ptat_core vref ramp comparator >@ stdout 2>@ stderr

set folder [simulate --corner [join [dict keys $crossings] ,] --samples 0 -j ${-jobs}]
dict for {name point} $crossings {
    lassign $point process vdd temp passives
    judge "crossing $name ($process, $vdd V, $temp C, $passives passives)" [file join $folder $name post.log]
}

set folder [simulate --corner [join $sampled ,] --samples ${-samples} -j ${-jobs}]
foreach name $sampled {
    for {set index 1} {$index <= ${-samples}} {incr index} {
        judge "mc $name sample $index" [file join $folder ${name}_sample_$index post.log]
    }
}

lappend lines [format "cpu: startup_crossing %.0f s" $cpu]

if {${-record} ne ""} {
    set header "# Written by make crossing-runs (scripts/crossing_runs.tcl) on the extracted cells at [thrsize::bench::run_commit]"
    set handle [open ${-record} w]
    puts $handle [join [list $header {*}$lines] \n]
    close $handle
    puts "wrote ${-record}"
}
puts [join $lines \n]
if {[llength $missed]} {
    puts stderr "crossing runs: missed [join $missed {, }]"
    exit 1
}
