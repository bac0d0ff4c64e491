# Comp bench post script

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root thrsize]
package require thrsize
source [file join [file dirname [info script]] helpers.tcl]

set work [file join $root build tests comp]
file delete -force $work
file mkdir $work

# Ten cycles of 230 ns with t_d = 8 ns, VREF 0.4 mV above its held value at every
# crossing, and OSC rising 4 ns after every other crossing and high for 207 ns, so a
# period of 460 ns (2.1739 MHz) at 45 % duty
proc edges {args} {
    set values [dict create iptat_ua 2.0 vref_v 1.2]
    foreach key {tcross vcross trst rise fall} {
        dict set values $key {}
    }
    for {set k 1} {$k <= 10} {incr k} {
        set crossing [expr {241e-9 + 230e-9 * ($k - 1)}]
        dict lappend values tcross $crossing
        dict lappend values vcross 1.2004
        dict lappend values trst [expr {$crossing + 8e-9}]
        dict lappend values rise [expr {241e-9 + 460e-9 * ($k - 1) + 4e-9}]
        dict lappend values fall [expr {241e-9 + 460e-9 * ($k - 1) + 211e-9}]
    }
    foreach {key index value} $args {
        if {$index eq "all"} {
            dict set values $key $value
        } else {
            set list [dict get $values $key]
            lset list [expr {$index - 1}] $value
            dict set values $key $list
        }
    }
    return $values
}

proc figure {figures name} {
    dict get $figures $name
}

set failing {td_ns 1000 td_mean_ns 1000 duty_pct 0 freq_mhz 0 vref_kick_mv 1000}

proc voided {figures} {
    expr {[dict remove $figures iptat_pred_ua iptat_off_pct] eq $::failing}
}

# figures from the edges
test comp-1.1 {t_d, duty, frequency and kick by hand} -body {
    # 8 periods over 8 x 460 ns: 2.17391 MHz, 8 x 207 ns high: 45 %, t_d 8 ns, kick 0.4 mV
    set figures [thrsize::bench::comp_figures [edges] 2.0]
    list [within [figure $figures td_ns] 8.0 1e-9] [within [figure $figures duty_pct] 45.0 1e-6] \
        [within [figure $figures freq_mhz] 2.17391 1e-5] [within [figure $figures vref_kick_mv] 0.4 1e-6] \
        [figure $figures iptat_off_pct]
} -result {1 1 1 1 0}

test comp-1.2 {the longest t_d is printed, whichever cycle has it, beside the mean of the eight} -body {
    # mean (7 x 8 + 9.6) / 8 = 8.2 ns
    set early [thrsize::bench::comp_figures [edges trst 2 [expr {471e-9 + 9.6e-9}]] 2.0]
    set late [thrsize::bench::comp_figures [edges trst 9 [expr {2081e-9 + 9.6e-9}]] 2.0]
    list [figure $early td_ns] [figure $late td_ns] [figure $early td_mean_ns] [figure $late td_mean_ns]
} -result {9.6 9.6 8.2 8.2}

test comp-1.3 {the largest kick is printed, above or below VREF and in either cycle} -body {
    set above [thrsize::bench::comp_figures [edges vcross 3 1.2011 vcross 8 1.1993] 2.0]
    set below [thrsize::bench::comp_figures [edges vcross 3 1.1993 vcross 8 1.2011] 2.0]
    list [figure $above vref_kick_mv] [figure $below vref_kick_mv]
} -result {1.1 1.1}

test comp-1.4 {the first crossing, which starts from the held ramp, is not judged} -body {
    figure [thrsize::bench::comp_figures [edges vcross 1 1.21 trst 1 [expr {241e-9 + 15e-9}]] 2.0] td_ns
} -result 8

test comp-1.5 {a core 29 % off the sizing passes, 31 % off voids every figure, above and below} -body {
    lmap current {2.58 2.62 1.42 1.38} {
        voided [thrsize::bench::comp_figures [edges iptat_ua all $current] 2.0]
    }
} -result {0 1 0 1}

test comp-1.6 {a dead core and a negative prediction void every figure} -body {
    list [voided [thrsize::bench::comp_figures [edges iptat_ua all 8e-6] 2.0]] \
        [voided [thrsize::bench::comp_figures [edges] -0.14]]
} -result {1 1}

test comp-1.7 {a loop with no edge prints 0 MHz and fails every figure} -body {
    set dead [edges tcross all [lrepeat 10 ""] vcross all [lrepeat 10 ""] trst all [lrepeat 10 ""] \
        rise all [lrepeat 10 ""] fall all [lrepeat 10 ""]]
    voided [thrsize::bench::comp_figures $dead 2.0]
} -result 1

test comp-1.8 {a ninth rise missing leaves no frequency or duty, and keeps t_d} -body {
    set figures [thrsize::bench::comp_figures [edges rise 9 "" rise 10 ""] 2.0]
    list [figure $figures freq_mhz] [figure $figures duty_pct] [figure $figures td_ns]
} -result {0 0 8}

test comp-1.9 {a crossing that no reset follows before the next crossing fails t_d and the kick} -body {
    set figures [thrsize::bench::comp_figures [edges trst all [lreplace [dict get [edges] trst] 4 4]] 2.0]
    list [figure $figures td_ns] [figure $figures vref_kick_mv] [within [figure $figures freq_mhz] 2.17391 1e-5]
} -result {1000 1000 1}

test comp-1.10 {a reset missing at the last judged crossing fails t_d} -body {
    figure [thrsize::bench::comp_figures [edges trst 9 "" trst 10 ""] 2.0] td_ns
} -result 1000

test comp-1.11 {an OSC fall after the next rise is garbled and fails} -body {
    error_of {thrsize::bench::comp_figures [edges fall 3 [expr {241e-9 + 1380e-9 + 5e-9}]] 2.0}
} -result {OSC falls at 1.626e-06 s, outside its high time from 1.165e-06 s}

test comp-1.12 {a garbled or missing value fails} -body {
    set missing [edges]
    dict unset missing trst
    list [error_of {thrsize::bench::comp_figures [edges vcross 4 1.2#04] 2.0}] \
        [error_of {thrsize::bench::comp_figures $missing 2.0}] \
        [error_of {thrsize::bench::comp_figures [edges vref_v all ""] 2.0}] \
        [error_of {thrsize::bench::comp_figures [edges] two}]
} -result {{vcross edge reads '1.2#04', not a number} {no trst edges} {vref_v is missing or not a number} {predicted current 'two' is not a number}}

# a logged run of the comp bench on the schematic at tt (benches/comp.sp at c89be4c), the
# measure lines kept
proc comp_folder {name {replace {}} {drop {}}} {
    set folder [file join $::work $name]
    file mkdir $folder
    set text [string map $replace [slurp tests/cases/comp_run_tt.txt]]
    if {$drop ne ""} {
        set text [join [lsearch -all -inline -not -regexp [split $text \n] "^$drop\\s"] \n]
    }
    spill [file join $folder run.log] $text
    return $folder
}

proc environment {folder} {
    dict create SIGNOFF_PROCESS tt SIGNOFF_VDD 3.3 SIGNOFF_TEMP 27 SIGNOFF_RES typ SIGNOFF_CAP typ \
        SIGNOFF_DIR $folder
}

set sizing_file build/sizing/wake33.tcl

test comp-2.1 {the post script at tt against its log by hand} -body {
    # t_d: trst_6 - tcross_6 = 1.384668 - 1.376397 us = 8.271 ns, the longest of cycles 2 to 9.
    # kick: |vcross_2 - vref_v| = |1.207113 - 1.206904| V = 0.209 mV.
    # f: 8 / (osc_rise_9 - osc_rise_1) = 8 / (3.885775 - 0.2421784) us = 2.19563 MHz.
    set figures [thrsize::bench::comp_post [environment [comp_folder good]] $sizing_file]
    list [within [figure $figures td_ns] 8.271 1e-3] [within [figure $figures vref_kick_mv] 0.209 1e-3] \
        [within [figure $figures freq_mhz] 2.19563 1e-4] [within [figure $figures duty_pct] 50.0 0.1] \
        [expr {[figure $figures iptat_off_pct] < 1}]
} -result {1 1 1 1 1}

test comp-2.2 {the post script prints its figures, and exits 1 with nothing on stdout on a garbled log} -body {
    set good [comp_folder script]
    set bad [comp_folder script_bad {1.384668e-06 1.38#668e-06}]
    set printed [exec env {*}[lmap {key value} [environment $good] {string cat $key = $value}] \
        tclsh benches/comp_post.tcl]
    set failed [catch {exec env {*}[lmap {key value} [environment $bad] {string cat $key = $value}] \
        tclsh benches/comp_post.tcl 2>/dev/null} output]
    list [regexp -line {^td_ns = 8\.271$} $printed] [regexp -line {^freq_mhz = 2\.1956$} $printed] \
        $failed [lindex $::errorCode 0] [string match *td_ns* $output]
} -result {1 1 1 CHILDSTATUS 0}

test comp-2.3 {a measure that found no edge is a dead edge, and one not printed at all fails} -body {
    set failed "meas tran osc_rise_9 when v(osc)=vexprint7 rise=9.000000e+00 failed!"
    set dead [comp_folder dead {} osc_rise_9]
    set handle [open [file join $dead run.log] a]
    puts $handle $failed
    close $handle
    set figures [thrsize::bench::comp_post [environment $dead] $sizing_file]
    list [figure $figures freq_mhz] [figure $figures td_ns] \
        [error_of {thrsize::bench::comp_post [environment [comp_folder missing {} osc_rise_9]] $sizing_file}]
} -match glob -result {0 8.271 {*prints no osc_rise_9}}

# the comparator's wiring from its extraction
set extracted tests/cases/comparator_extracted.spice

# The case with one change, written under build/tests/comp
proc wiring_case {name changes} {
    set file [file join $::work $name.spice]
    spill $file [string map $changes [slurp $::extracted]]
    return $file
}

test comp-5.1 {wiring and diffusion on a net by hand, a capacitor between two nets counted on both} -body {
    # A: 7.49585 + 3.0264 fF to C = 10.52225 fF, the pair's drain 0.77547 x 1.45 + 0.098717 x
    # (10.58 - 5) = 1.675272 fF. C: 25.4099 + 3.0264 + 0.979 = 29.4153 fF, MN2A's source
    # 0.8512 x 0.145 + 0.085204 x (1.58 - 0.5) = 0.2154443 fF. Q: 9.62168 + 0.47505 + 16.0144 +
    # 10.7795 = 36.89063 fF and no diffusion in the case.
    set drawn [thrsize::bench::drawn_capacitance $extracted comparator {A C Q RST}]
    list [within [dict get $drawn A wiring] 10.52225 1e-9] [within [dict get $drawn A diffusion] 1.675272 1e-6] \
        [within [dict get $drawn C wiring] 29.4153 1e-9] [within [dict get $drawn C diffusion] 0.2154443 1e-7] \
        [within [dict get $drawn Q wiring] 36.89063 1e-9] [dict get $drawn Q diffusion] \
        [within [dict get $drawn RST wiring] 4.29078 1e-9]
} -result {1 1 1 1 1 0.0 1}

test comp-5.2 {the script prints the spec entry of the case, every net of the path} -body {
    set output [exec [info nameofexecutable] scripts/comp_wiring.tcl -netlist $extracted]
    set entry [string range $output [string first "cmp_wiring \{" $output] end]
    list [dict get [lindex $entry 1]] [string match "*from\n# $extracted at *" $output]
} -result {{A {12.2 fF} C {29.6 fF} CB {4.3 fF} CMP {4.9 fF} N1 {4.4 fF} Q {36.9 fF} RSTB {15.9 fF} RST {4.3 fF}\
    D1 {4.8 fF} D2 {4.9 fF} D3 {7.3 fF} D {20.2 fF}} 1}

test comp-5.3 {an extraction without a net, a net's capacitors, the subcircuit or a number, or with two spellings of a net, is refused} -body {
    set result {}
    lappend result [error_of {thrsize::bench::drawn_capacitance $extracted comparator {A X9}}]
    set file [wiring_case no_d3 {"Cw138 VSS d3 7.33019e-15\n" ""}]
    lappend result [error_of {thrsize::bench::drawn_capacitance $file comparator {D3}}]
    set file [wiring_case bare_a {"Cw130 VSS a 7.49585e-15\n" "" "Cw164 a c 3.0264e-15\n" ""}]
    lappend result [error_of {thrsize::bench::drawn_capacitance $file comparator {C A}}]
    set file [wiring_case garbled {"Cw158 VSS q 9.62168e-15" "Cw158 VSS q 9,6e-15"}]
    lappend result [error_of {thrsize::bench::drawn_capacitance $file comparator {Q}}]
    set file [wiring_case valueless {"Cw158 VSS q 9.62168e-15" "Cw158 VSS q"}]
    lappend result [error_of {thrsize::bench::drawn_capacitance $file comparator {Q}}]
    set file [wiring_case renamed {".subckt comparator" ".subckt comparator2"}]
    lappend result [error_of {thrsize::bench::drawn_capacitance $file comparator {Q}}]
    set file [wiring_case twice {"Cw164 a c" "Cw164 A c"}]
    lappend result [error_of {thrsize::bench::drawn_capacitance $file comparator {Q}}]
    lappend result [error_of {thrsize::bench::drawn_capacitance nowhere.spice comparator {Q}}]
    set result
} -match glob -result {{*: no net X9 in comparator} {*: no net D3 in comparator}\
    {*: no capacitor on A in comparator, so its wiring was not extracted} {'9,6e-15' is not a number} {*: Cw158 has no value}\
    {*: no subcircuit named comparator} {*: comparator has both a and A} {no netlist nowhere.spice}}

test comp-5.4 {the script writes the entry and its comment into a spec, and leaves a spec without the entry alone} -body {
    set file [file join $work spec.tcl]
    file copy -force specs/wake33.tcl $file
    exec [info nameofexecutable] scripts/comp_wiring.tcl -netlist $extracted -spec $file -write 1
    set written [thrsize::spec::load $file]
    set text [slurp $file]
    set bare [regsub {cmp_wiring \{(?:[^{}]|\{[^{}]*\})*\}} $text {}]
    spill $file $bare
    set refused [catch {exec [info nameofexecutable] scripts/comp_wiring.tcl -netlist $extracted -spec $file -write 1} message]
    set kept [expr {[slurp $file] eq $bare}]
    file delete $file
    list [dict get $written targets cmp_wiring Q] [regexp -all {# cmp_wiring is} $text] \
        [string match "*from\n# $extracted at *" $text] $refused [string match {*holds 0 cmp_wiring entries, expected one*} $message] $kept
} -result {{36.9 fF} 1 1 1 1 1}

test comp-5.5 {a MOS line gives its W and diffusion, and a garbled parameter or a missing W fails} -body {
    set good [thrsize::bench::mos_parameters x.spice {XM1 C A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 AD=0.29 PD=2.16}]
    list [dict get $good w] [dict get $good ad] [dict get $good pd] [dict get $good as] \
        [error_of {thrsize::bench::mos_parameters x.spice {XM1 C A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L}}] \
        [error_of {thrsize::bench::mos_parameters x.spice {XM1 C A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 AD=0.29}}]
} -result {0.5 0.29 2.16 0 {x.spice: XM1 has 'L'} {x.spice: XM1 has no W}}

test comp-6.1 {the design runs refuse an odd count, an unknown option, netlist and step, and a partial record before running} -body {
    lmap arguments {{-netlist} {-colour red} {-netlist layout} {-steps {off drc}} {-steps off -record build/tests/comp/partial.txt}} {
        list [catch {exec [info nameofexecutable] scripts/comp_runs.tcl {*}$arguments 2>@1} output] [lindex [split $output \n] 0]
    }
} -result {{1 {usage: tclsh scripts/comp_runs.tcl ?-netlist extracted|schematic? ?-steps LIST? ?-record FILE?}}\
    {1 {comp runs: unknown option '-colour'}} {1 {comp runs: -netlist 'layout', expected extracted or schematic}}\
    {1 {comp runs: unknown step 'drc'}} {1 {comp runs: a record needs every step}}}

cleanupTests
