# The comparator's wiring on the delay path, read from the extracted comparator, as the
# spec's cmp_wiring entry (make comp-wiring)

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root thrsize]
package require thrsize

set usage "usage: tclsh scripts/comp_wiring.tcl ?-spec FILE? ?-netlist FILE? ?-write 0|1?"
set defaults [dict create -spec specs/wake33.tcl -netlist build/extracted/comparator.spice -write 0]
if {[catch {thrsize::bench::script_options "comp wiring" $usage $defaults $argv} options]} {
    puts stderr $options
    exit 2
}
dict with options {}
if {${-write} ni {0 1}} {
    puts stderr "comp wiring: -write '${-write}', expected 0 or 1\n$usage"
    exit 2
}

# The path's nets follow the spec's gates. The spec is read without its checks, so that
# a stale cmp_wiring does not stop its own refresh.
if {[catch {
    set targets [dict get [thrsize::spec::read_dict spec ${-spec}] targets]
    set geometry {}
    dict for {key value} $targets {
        dict set geometry $key [lindex $value 0]
    }
    set nets [thrsize::size::path_nets $geometry]

    # The ramp's own piece of RST (1.3 fF on the layout of 285a492) is left out, because
    # the ramp's layout follows C_T and so t_d, and its extraction fails until the
    # schematic is emitted again from the same sizing.
    set drawn [thrsize::bench::drawn_capacitance ${-netlist} comparator $nets]
    set commit [thrsize::bench::run_commit]
} message]} {
    puts stderr "comp wiring: $message"
    exit 1
}

puts [format "%-6s %10s %10s %10s" net wiring diffusion total]
set entry {}
foreach net $nets {
    set wiring [dict get $drawn $net wiring]
    set diffusion [dict get $drawn $net diffusion]
    set total [format %.1f [expr {$wiring + $diffusion}]]
    puts [format "%-6s %7.2f fF %7.2f fF %7s fF" $net $wiring $diffusion $total]
    append entry "\n            $net {$total fF}"
}
set entry "cmp_wiring {$entry\n        }"
if {${-netlist} eq "build/extracted/comparator.spice"} {
    set source "signoff extract of the comparator (make comp-wiring) on the layout of $commit"
} else {
    set source "${-netlist} at $commit"
}
set comment [join [list \
    "# cmp_wiring is the capacitance that the drawing adds on the comparator's delay path: every" \
    "# capacitor on the net and the diffusion's area and outer sidewall, from" \
    "# $source."] \n]

if {!${-write}} {
    puts "\n$comment\n\n        $entry"
    exit 0
}

# Both the comment and the entry are replaced in place, and a spec without an entry is
# left alone, so that the refresh never guesses where the key goes.
set handle [open ${-spec}]
set text [read $handle]
close $handle
set pattern {cmp_wiring \{(?:[^{}]|\{[^{}]*\})*\}}
if {[regexp -all $pattern $text] != 1} {
    puts stderr "comp wiring: ${-spec} holds [regexp -all $pattern $text] cmp_wiring entries, expected one"
    exit 1
}
regsub $pattern $text [string map {\\ \\\\ & \\&} $entry] text
set paragraph {(?n)^# cmp_wiring .*\n(?:#.*\n)*}
if {[regexp $paragraph $text]} {
    regsub $paragraph $text [string map {\\ \\\\ & \\&} $comment\n] text
} else {
    regsub {(?n)^dict create} $text [string map {\\ \\\\ & \\&} $comment\n\ndict\ create] text
}
set handle [open ${-spec} w]
puts -nonewline $handle $text
close $handle
puts "\nwrote cmp_wiring into ${-spec}"
