# thrsize emit: xschem views and their netlists

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root thrsize]
package require thrsize
source [file join [file dirname [info script]] helpers.tcl]

set sizing [file join $root build sizing wake33.tcl]
set work [file join $root build tests emit]
file delete -force $work
file mkdir $work

proc sizing_values {} {
    thrsize::size::load $::sizing
}

# emitted and netlisted once, shared by the tests below
proc views {} {
    set directory [file join $::work views]
    if {![file isfile [file join $directory ptat_core.sym]]} {
        thrsize::emit::run xschem -out $directory -sizing $::sizing
    }
    return $directory
}

proc prepare {} {
    if {![file isfile [file join $::work net ptat_core.spice]]} {
        thrsize::emit::run netlist -in [views] -out [file join $::work net]
    }
    thrsize::emit::read_netlist [file join $::work net ptat_core.spice]
}

proc damaged {pattern replacement} {
    set text [slurp [file join $::work net ptat_core.spice]]
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "damage pattern '$pattern' matched no single line"
    }
    set file [file join $::work damaged.spice]
    spill $file $text
    set values [sizing_values]
    thrsize::emit::compare [thrsize::emit::read_netlist $file] [thrsize::emit::cell ptat_core $values] $values
}

# Reproducible views

test emit-1.1 {emitting twice gives identical files} -body {
    set first [thrsize::emit::run xschem -out [file join $work first] -sizing $sizing]
    set second [thrsize::emit::run xschem -out [file join $work second] -sizing $sizing]
    set differ {}
    foreach a $first b $second {
        if {[slurp $a] ne [slurp $b]} {
            lappend differ [file tail $a]
        }
    }
    list [lsort [lmap file $first {file tail $file}]] $differ
} -result {{comparator.sch comparator.sym pnp_array.sch pnp_array.sym ptat_core.sch ptat_core.sym ramp.sch ramp.sym vref.sch vref.sym} {}}

test emit-1.2 {every view says that thrsize emit wrote it} -body {
    set missing {}
    foreach file [glob -directory [views] *] {
        if {[lindex [split [slurp $file] \n] 1] ne "* written by thrsize emit from the cell dict of [file rootname [file tail $file]]"} {
            lappend missing [file tail $file]
        }
    }
    set missing
} -result {}

test emit-1.3 {no multiplier other than 1 in a schematic} -body {
    set found {}
    foreach file [glob -directory [views] *.sch] {
        foreach match [regexp -all -inline {\m(?:m|mult|MF)=\S+} [slurp $file]] {
            if {![regexp {=1$} $match]} {
                lappend found "[file tail $file] $match"
            }
        }
    }
    set found
} -result {}

# Netlists

test emit-2.1 {ptat_core netlist holds every device of the cell dict} -body {
    set values [sizing_values]
    thrsize::emit::compare [prepare] [thrsize::emit::cell ptat_core $values] $values
} -result {}

test emit-2.2 {ptat_core netlist is hierarchical with the ports in order} -body {
    set subcircuits [prepare]
    set values [sizing_values]
    list [dict keys $subcircuits] \
        [expr {[dict get $subcircuits ptat_core ports] eq [dict get [thrsize::emit::cell ptat_core $values] ports]}] \
        [expr {[dict get $subcircuits pnp_array ports] eq [dict get [thrsize::emit::cell pnp_array $values] ports]}]
} -result {{ptat_core pnp_array} 1 1}

test emit-2.3 {every PNP is its own instance with m=1} -body {
    set subcircuits [prepare]
    set model [thrsize::kit::device pnp model]
    set expected [lsort [lmap device [dict get [thrsize::emit::cell pnp_array [sizing_values]] devices] {
        expr {[dict get $device kind] eq "pnp" ? "X[dict get $device name]" : [continue]}
    }]]
    set found {}
    set problems {}
    dict for {instance fields} [dict get $subcircuits pnp_array instances] {
        if {[dict get $fields model] ne $model} {
            continue
        }
        lappend found $instance
        if {[llength [dict get $fields nets]] != 3 || [dict get $fields parameters] ne {m 1}} {
            lappend problems $instance
        }
    }
    list [expr {[lsort $found] eq $expected}] [llength $found] $problems
} -result [list 1 9 {}]

test emit-2.4 {no m= on a subcircuit instance of our own} -body {
    set subcircuits [prepare]
    set found {}
    dict for {name body} $subcircuits {
        dict for {instance fields} [dict get $body instances] {
            if {[dict exists $subcircuits [dict get $fields model]] && [dict get $fields parameters] ne ""} {
                lappend found "$name $instance [dict get $fields parameters]"
            }
        }
    }
    set found
} -result {}

# HOME may be unset in CI

test emit-2.5 {netlisting works with a fresh HOME} -setup {
    set saved [save_home]
    set env(HOME) [file join $work home]
    file delete -force $env(HOME)
    file mkdir $env(HOME)
} -body {
    set files [thrsize::emit::run netlist -in [views] -out [file join $work fresh] -cells pnp_array]
    list [file isdirectory [file join $env(HOME) .xschem]] [expr {[file size [lindex $files 0]] > 0}]
} -cleanup {
    restore_home $saved
} -result {1 1}

test emit-2.6 {netlisting works with an empty HOME} -setup {
    set saved [save_home]
    set env(HOME) ""
} -body {
    set files [thrsize::emit::run netlist -in [views] -out [file join $work nohome] -cells pnp_array]
    list [file isdirectory [file join $work nohome .home .xschem]] [expr {[file size [lindex $files 0]] > 0}]
} -cleanup {
    restore_home $saved
} -result {1 1}

test emit-2.7 {netlisting works with HOME unset} -setup {
    set saved [save_home]
    unset -nocomplain env(HOME)
} -body {
    set files [thrsize::emit::run netlist -in [views] -out [file join $work unset] -cells pnp_array]
    expr {[file size [lindex $files 0]] > 0}
} -cleanup {
    restore_home $saved
} -result 1

# MNI holds the whole supply while powered down, and at 0.5 um its leakage alone
# took the core past 1 nA at ff, 3.6 V and 125 C
test emit-2.8 {MNI is 2 um long and the other power-down switches keep switch_l} -body {
    set values [sizing_values]
    set instances [dict get [prepare] ptat_core instances]
    set lengths {}
    foreach name {MNI MPI MPG MNX MNS} {
        lappend lengths $name [dict get $instances X$name parameters l]
    }
    list [dict get $values hold_l] [dict get $values switch_l] $lengths
} -result {2.0 0.5 {MNI 2.0 MPI 0.5 MPG 0.5 MNX 0.5 MNS 0.5}}

# The comparison on damaged netlists

test emit-3.1 {a missing device fails the comparison} -body {
    prepare
    damaged {^XMP3 .*$} ""
} -match glob -result {{ptat_core: device MP3 missing}}

test emit-3.2 {a wrong net fails the comparison} -body {
    prepare
    damaged {^(XMIN1A) Y EA} {\1 Y EB}
} -match glob -result {{ptat_core: MIN1A on {Y EB *}, expected {Y EA *}}}

test emit-3.3 {a wrong net inside pnp_array fails the comparison} -body {
    prepare
    damaged {^(XQ1 \S+ \S+) E1} {\1 E8}
} -result {{pnp_array: Q1 on {VSS VSS E8}, expected {VSS VSS E1}}}

test emit-3.4 {a wrong size fails the comparison} -body {
    prepare
    damaged {^(XMTAIL .* L=)\S+} {\1123.0}
} -match glob -result {{ptat_core: MTAIL has l=123.0, expected *}}

test emit-3.5 {an extra instance fails the comparison} -body {
    prepare
    damaged {^XMP3 (.*)$} "XMP3 \\1\nXMP4 \\1"
} -match glob -result {*extra instance XMP4*}

test emit-3.6 {a multiplier on our own subcircuit fails the comparison} -body {
    prepare
    damaged {^(XARR .* pnp_array)$} {\1 m=2}
} -result {{ptat_core: XARR has m=2}}

test emit-3.7 {a PNP with m=8 fails the comparison} -body {
    prepare
    damaged {^(XQ8A .*) m=1$} {\1 m=8}
} -result {{pnp_array: Q8A has m=8}}

test emit-3.8 {swapped ports fail the comparison} -body {
    prepare
    damaged {^\.subckt ptat_core (\S+) (\S+)} {.subckt ptat_core \2 \1}
} -match glob -result {{ptat_core: ports *, expected *}}

test emit-3.9 {a netlist cut off inside a subcircuit is refused} -body {
    prepare
    set text [slurp [file join $work net ptat_core.spice]]
    spill [file join $work cut.spice] [string range $text 0 [string last .ends $text]-1]
    thrsize::emit::read_netlist [file join $work cut.spice]
} -returnCodes error -match glob -result {*subcircuit pnp_array has no .ends}

test emit-3.10 {a garbled netlist line is refused} -body {
    prepare
    set text [slurp [file join $work net ptat_core.spice]]
    spill [file join $work garbled.spice] [string map {XMP3 QMP3} $text]
    thrsize::emit::read_netlist [file join $work garbled.spice]
} -returnCodes error -match glob -result {*unexpected line in netlist: QMP3*}

# Bad input

test emit-4.1 {a missing sizing file fails} -body {
    thrsize::emit::run xschem -out [file join $work bad] -sizing [file join $work nofile.tcl]
} -returnCodes error -match glob -result {sizing file '*nofile.tcl' not found*}

test emit-4.2 {an unknown cell fails} -body {
    thrsize::emit::run xschem -out [file join $work bad] -sizing $sizing -cells {pnp_array nocell}
} -returnCodes error -result {unknown cell 'nocell', expected one of {comparator pnp_array ptat_core ramp vref}}

test emit-4.3 {a device constructor is no cell} -body {
    thrsize::emit::run xschem -out [file join $work bad] -sizing $sizing -cells pmos
} -returnCodes error -match glob -result {unknown cell 'pmos'*}

test emit-4.4 {an unknown option fails} -body {
    thrsize::emit::run xschem -out [file join $work bad] -size $sizing
} -returnCodes error -match glob -result {unknown option '-size'*}

test emit-4.5 {nothing is written when a cell fails} -body {
    catch {thrsize::emit::run xschem -out [file join $work bad] -sizing $sizing -cells {pnp_array nocell}}
    file exists [file join $work bad pnp_array.sch]
} -result 0

test emit-4.6 {a missing schematic fails the netlist} -body {
    thrsize::emit::run netlist -in [file join $work bad] -out [file join $work badnet] -cells ptat_core
} -returnCodes error -match glob -result {schematic *ptat_core.sch not found*}

test emit-4.7 {a schematic with an unknown symbol fails the netlist} -setup {
    file mkdir [file join $work broken]
    foreach file [glob -directory [views] *] {
        file copy -force $file [file join $work broken]
    }
    set text [slurp [file join $work broken ptat_core.sch]]
    spill [file join $work broken ptat_core.sch] [string map {pnp_array.sym nocell.sym} $text]
} -body {
    thrsize::emit::run netlist -in [file join $work broken] -out [file join $work brokennet] -cells ptat_core
} -returnCodes error -match glob -result {xschem reported a problem on ptat_core.sch*nocell.sym*}

test emit-4.8 {a device pin that the kit symbol lacks fails} -body {
    set device [dict create name MX kind pfet w 1 l 1 nf 1 pins {d A g B s C x D}]
    thrsize::emit::pin_map [dict keys [dict get $device pins]] [thrsize::emit::kit_symbol pfet] MX
} -returnCodes error -match glob -result {device MX: terminal 'x' matches no single pin*}

test emit-4.9 {a size that the kit symbol lacks fails} -body {
    set device [dict create name MX kind pfet w 1 l 1 nf 1 depth 2 pins {d A g B s C b D}]
    thrsize::emit::device_attributes $device [thrsize::emit::kit_symbol pfet]
} -returnCodes error -match glob -result {device MX: 'depth' is no attribute*}

cleanupTests
