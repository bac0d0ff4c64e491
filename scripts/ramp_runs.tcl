# Design runs of ptat_core with vref and ramp: the ramp bench by hand, the power-down
# current and 20 mismatch samples. Writes their figures, with the commit they ran on,
# to the record (tests/cases/ramp_runs.txt from make ramp-runs).

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root thrsize]
package require thrsize

set usage "usage: tclsh scripts/ramp_runs.tcl ?-netlist extracted|schematic? ?-samples N? ?-steps LIST? ?-record FILE?"
set defaults [dict create -netlist extracted -samples 20 -steps {hand leak mismatch} -record {}]
if {[catch {thrsize::bench::script_options "ramp runs" $usage $defaults $argv} options]} {
    puts stderr $options
    exit 2
}
dict with options {}
if {${-netlist} ni {extracted schematic}} {
    puts stderr "ramp runs: -netlist '${-netlist}', expected extracted or schematic\n$usage"
    exit 2
}
if {![regexp {^[0-9]+$} ${-samples}] || ${-samples} < 2} {
    puts stderr "ramp runs: -samples '${-samples}' is not a whole number of at least 2"
    exit 2
}
foreach step ${-steps} {
    if {$step ni {hand leak mismatch}} {
        puts stderr "ramp runs: unknown step '$step'\n$usage"
        exit 2
    }
}
if {${-record} ne "" && [lsort ${-steps}] ne {hand leak mismatch}} {
    puts stderr "ramp runs: a record needs every step"
    exit 2
}

set sizing_file build/sizing/wake33.tcl
set sizing [thrsize::size::load $sizing_file]
set cpu {}

# One bench through signoff sim, timed, returning the folder of its runs
proc simulate {config bench args} {
    global cpu
    set run [thrsize::bench::design_sim $::netlist $config $bench {*}$args]
    set spent [expr {[dict exists $cpu $bench] ? [dict get $cpu $bench] : 0.0}]
    dict set cpu $bench [expr {$spent + [dict get $run cpu_s]}]
    dict get $run folder
}

set netlist ${-netlist}
set lines {}
set missed {}

if {$netlist eq "extracted"} {
    exec signoff extract signoff/wake33.toml ptat_core vref ramp >@ stdout 2>@ stderr
    set ramp_netlist build/extracted/ramp.spice
} else {
    set ramp_netlist build/netlist/ramp.spice
}

# ramp bench at tt against the hand calculation
if {"hand" in ${-steps}} {
    set folder [simulate signoff/wake33.toml ramp --corner tt]
    set hand [thrsize::bench::ramp_hand [file join $folder tt run.log] $ramp_netlist typical $sizing]
    foreach line [dict get $hand lines] {
        lappend lines "hand tt: $line"
    }
    if {![dict get $hand met]} {
        lappend missed "the hand calculation"
    }
}

# power-down current of the core and of vref with ramp
if {"leak" in ${-steps}} {
    set budget_pa 200.0
    foreach corner {tt fast_hot} {
        set core [thrsize::bench::read_figure \
            [file join [simulate signoff/wake33_runs.toml core_leak --corner $corner] $corner run.log] ileak_pa]
        set cells [thrsize::bench::read_figure \
            [file join [simulate signoff/wake33_runs.toml ramp_leak --corner $corner] $corner run.log] ileak_pa]
        set total [expr {$core + $cells}]
        set line [format "leak %s: core %.4g pA + vref and ramp %.4g pA = %.4g pA" $corner $core $cells $total]
        if {$corner eq "tt"} {
            set verdict [expr {$total <= $budget_pa ? "met" : "missed"}]
            append line [format ", against the budget of %.0f pA, %s" $budget_pa $verdict]
            if {$verdict eq "missed"} {
                lappend missed "the leakage budget"
            }
        }
        lappend lines $line
    }
}

# the run without mismatch, then the mismatch samples at tt with fixed seeds
if {"mismatch" in ${-steps}} {
    set predicted {}
    foreach temperature [list 27 {*}[dict keys $thrsize::bench::calibration]] {
        dict set predicted $temperature [thrsize::size::predict_current tt 3.3 $temperature typical $sizing_file]
    }

    # signoff empties the folder at each call, so the nominal run is read before the samples run
    set log [file join [simulate signoff/wake33_runs.toml ramp_mc --corner tt] tt run.log]
    set results [list nominal [catch {thrsize::bench::mc_sample $log $predicted} sample] $sample]
    set folder [simulate signoff/wake33_runs.toml ramp_mc --corner tt --samples ${-samples}]
    for {set index 1} {$index <= ${-samples}} {incr index} {
        set log [file join $folder tt_sample_$index run.log]
        lappend results "sample $index" [catch {thrsize::bench::mc_sample $log $predicted} sample] $sample
    }

    set samples {}
    foreach {name failed sample} $results {
        if {$failed} {
            lappend lines "mc $name: FAILED ($sample)"
            lappend missed "mc $name"
            continue
        }
        if {$name ne "nominal"} {
            lappend samples $sample
        }
        dict with sample {}
        lappend lines [format "mc %s: iptat_ua=%.5g vref_v=%.5g f_zero_mhz=%.5g f_mid_mhz=%.5g code=%.2f trim=%d f_trim_mhz=%.5g f_0c_mhz=%.5g f_70c_mhz=%.5g err_0_70_c=%.3f" \
            $name $iptat_ua $vref_v $f_zero_mhz $f_mid_mhz $code_solved $code $f_trim_mhz \
            [lindex $f_cal_mhz 0] [lindex $f_cal_mhz end] $err_0_70_c]
    }
    if {[llength $samples] >= 2} {
        foreach line [thrsize::bench::mc_summary $samples] {
            lappend lines "mc [llength $samples] samples: $line"
        }
    }
}

lappend lines "cpu: [join [lmap {bench seconds} $cpu {format {%s %.0f s} $bench $seconds}] {, }]"

if {${-record} ne ""} {
    set header "# Written by make ramp-runs (scripts/ramp_runs.tcl) on the ${-netlist} ptat_core, vref and ramp at [thrsize::bench::run_commit]"
    set handle [open ${-record} w]
    puts $handle [join [list $header {*}$lines] \n]
    close $handle
    puts "wrote ${-record}"
}
puts [join $lines \n]
if {[llength $missed]} {
    puts stderr "ramp runs: missed [join $missed {, }]"
    exit 1
}
