# Tests of the guard ring check on the PNP array

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set folder [file join $temporary check_layout_[pid]]

proc check_guard_ring {args} {
    set status [catch {
        exec $::env(PYTHON_EXE) [file join $::root thrsize check_guard_ring.py] {*}$args 2>@1
    } output options]
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list error $output]
}

proc case {name} {
    file join $::folder $name.gds
}

# Test layouts
file mkdir $folder
set generated [catch {
    exec $::env(PYTHON_EXE) [file join $root tests cases make_guard_ring_cases.py] $folder 2>@1
} message]

set file [open [case text] w]
puts $file "not a layout"
close $file
close [open [case empty] w]
if {[file exists [case ring]]} {
    set file [open [case ring] rb]
    set data [read $file 5000]
    close $file
    set file [open [case truncated] wb]
    puts -nonewline $file $data
    close $file
}

test check_layout-1.0 {test layouts are generated} -body {
    list $generated $message
} -result {0 {}}

# Passing layouts
test check_layout-1.1 {closed ring around the 3x3 array passes} -body {
    check_guard_ring [case ring]
} -result {0 {guard ring: closed around 9 devices}}

test check_layout-1.2 {ring exactly at the clearance passes} -body {
    check_guard_ring [case ring_at_clearance]
} -result {0 {guard ring: closed around 9 devices}}

test check_layout-1.3 {partial ring inside a full ring passes, inner drawn first} -body {
    check_guard_ring [case nested_inner_first]
} -result {0 {guard ring: closed around 9 devices}}

test check_layout-1.4 {partial ring inside a full ring passes, outer drawn first} -body {
    check_guard_ring [case nested_outer_first]
} -result {0 {guard ring: closed around 9 devices}}

test check_layout-1.5 {another cell is checked with --cell} -body {
    check_guard_ring [case other_cell] --cell pnp_core
} -result {0 {guard ring: closed around 9 devices}}

# Missing or broken ring
test check_layout-2.1 {array without a ring fails despite the collector rings} -body {
    check_guard_ring [case no_ring]
} -result {1 {guard ring: no closed ring around the PNP array}}

test check_layout-2.2 {abutted array whose collector rings merge fails} -body {
    check_guard_ring [case no_ring_abutted]
} -result {1 {guard ring: no closed ring around the PNP array}}

test check_layout-2.3 {ring with one gap fails} -body {
    check_guard_ring [case gap]
} -result {1 {guard ring: gap in the tap ring at (10.50, -1.12)}}

test check_layout-2.4 {closed tap with a gap in its li fails} -body {
    check_guard_ring [case li_gap]
} -result {1 {guard ring: gap in the li over the tap ring}}

test check_layout-2.5 {ring without contacts fails} -body {
    check_guard_ring [case no_licon]
} -result {1 {guard ring: no licon contacts along the ring}}

test check_layout-2.6 {n+ tap ring is no substrate ring} -body {
    check_guard_ring [case ntap_ring]
} -result {1 {guard ring: no closed ring around the PNP array}}

test check_layout-2.7 {ring just inside the clearance fails} -body {
    check_guard_ring [case ring_too_close]
} -result {1 {guard ring: ring closer than 0.27 um to the devices}}

test check_layout-2.8 {ring merged with the collector rings fails} -body {
    check_guard_ring [case ring_touching]
} -result {1 {guard ring: no closed ring around the PNP array}}

test check_layout-2.9 {ring around one row fails} -body {
    check_guard_ring [case partial]
} -result {1 {guard ring: ring encloses only 3 of 9 devices}}

test check_layout-2.10 {two partial rings report the larger, small drawn first} -body {
    check_guard_ring [case two_partial_small_first]
} -result {1 {guard ring: ring encloses only 6 of 9 devices}}

test check_layout-2.11 {two partial rings report the larger, large drawn first} -body {
    check_guard_ring [case two_partial_large_first]
} -result {1 {guard ring: ring encloses only 6 of 9 devices}}

# Bad input
test check_layout-3.1 {ring without devices fails} -body {
    check_guard_ring [case no_devices]
} -result {1 {guard ring: no PNP devices found}}

test check_layout-3.2 {missing cell fails} -body {
    check_guard_ring [case other_cell]
} -result {1 {guard ring: no cell pnp_array}}

test check_layout-3.3 {missing file fails} -body {
    check_guard_ring [case missing]
} -match glob -result {1 {guard ring: cannot read *missing.gds: no such file}}

test check_layout-3.4 {text file fails} -body {
    check_guard_ring [case text]
} -match glob -result {1 {guard ring: cannot read *text.gds: Stream has unknown format*}}

test check_layout-3.5 {empty file fails} -body {
    check_guard_ring [case empty]
} -match glob -result {1 {guard ring: cannot read *empty.gds: *}}

test check_layout-3.6 {truncated file fails} -body {
    check_guard_ring [case truncated]
} -match glob -result {1 {guard ring: cannot read *truncated.gds: Unexpected end-of-file*}}

file delete -force $folder
cleanupTests
