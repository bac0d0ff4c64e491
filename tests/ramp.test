# Ramp bench post script

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root thrsize]
package require thrsize
source [file join [file dirname [info script]] helpers.tcl]

set work [file join $root build tests ramp]
file delete -force $work
file mkdir $work
set sizing_file [file join $root build sizing wake33.tcl]
set sizing [thrsize::size::load $sizing_file]

# Measures of both codes: a 150 ns and a 290 ns ramp, VREF 0.3 mV and 0.5 mV off at the crossings
proc measures {args} {
    set values [dict create \
        low [dict create iptat_ua 2.0 vref_v 1.2 trelease_s 21e-9 tcross_s 171e-9 vcross_v 1.2003] \
        top [dict create iptat_ua 2.0 vref_v 1.2 trelease_s 21e-9 tcross_s 311e-9 vcross_v 1.1995]]
    foreach {code key value} $args {
        dict set values $code $key $value
    }
    return $values
}

proc figure {figures name} {
    dict get $figures $name
}

set failing {vref_v 0 f_low_code_mhz 0 f_top_code_mhz 1000 vref_kick_mv 1000}

proc voided {figures} {
    expr {[dict remove $figures iptat_pred_ua iptat_off_pct] eq $::failing}
}

# a run folder with a log built from a case, values replaced
proc ramp_folder {name case {replace {}}} {
    set folder [file join $::work $name]
    file mkdir $folder
    spill [file join $folder run.log] [string map $replace [slurp [file join tests cases $case]]]
    return $folder
}

proc environment {folder} {
    dict create SIGNOFF_PROCESS tt SIGNOFF_VDD 3.3 SIGNOFF_TEMP 27 SIGNOFF_RES typ SIGNOFF_CAP typ \
        SIGNOFF_DIR $folder
}

# figures from the measures
test ramp-1.1 {frequencies and the kick by hand} -body {
    # 1 / (2 (150 + 10) ns) = 3.125 MHz, 1 / (2 (290 + 10) ns) = 1.6667 MHz, kick 0.5 mV at the top code
    set figures [thrsize::bench::ramp_figures [measures] 2.0]
    list [figure $figures vref_v] [within [figure $figures f_low_code_mhz] 3.125 1e-4] \
        [within [figure $figures f_top_code_mhz] 1.66667 1e-4] [within [figure $figures vref_kick_mv] 0.5 1e-6] \
        [within [figure $figures tramp_low_ns] 150 1e-6] [figure $figures iptat_off_pct]
} -result {1.2 1 1 1 1 0}

test ramp-1.2 {the larger kick is printed whichever code has it} -body {
    set top [thrsize::bench::ramp_figures [measures] 2.0]
    set low [thrsize::bench::ramp_figures [measures low vcross_v 1.1995 top vcross_v 1.2003] 2.0]
    list [within [figure $top vref_kick_mv] 0.5 1e-6] [within [figure $low vref_kick_mv] 0.5 1e-6]
} -result {1 1}

test ramp-1.3 {a core 29 % off the sizing passes, 31 % off voids every figure, above and below} -body {
    lmap current {2.58 2.62 1.42 1.38} {
        voided [thrsize::bench::ramp_figures [measures low iptat_ua $current top iptat_ua $current] 2.0]
    }
} -result {0 1 0 1}

test ramp-1.4 {the worse of the two operating points is held, in both orders} -body {
    list [voided [thrsize::bench::ramp_figures [measures top iptat_ua 2.62] 2.0]] \
        [voided [thrsize::bench::ramp_figures [measures low iptat_ua 2.62] 2.0]] \
        [figure [thrsize::bench::ramp_figures [measures low iptat_ua 1.38] 2.0] iptat_off_pct]
} -result {1 1 31}

test ramp-1.5 {a dead core and a negative prediction void every figure} -body {
    list [voided [thrsize::bench::ramp_figures [measures low iptat_ua 8e-6 top iptat_ua 8e-6] 2.0]] \
        [voided [thrsize::bench::ramp_figures [measures] -0.14]]
} -result {1 1}

test ramp-1.6 {a ramp that never crosses fails its frequency and the kick} -body {
    set low [thrsize::bench::ramp_figures [measures low tcross_s {} low vcross_v {}] 2.0]
    set top [thrsize::bench::ramp_figures [measures top tcross_s {} top vcross_v {}] 2.0]
    list [figure $low f_low_code_mhz] [figure $low vref_kick_mv] [within [figure $low f_top_code_mhz] 1.66667 1e-4] \
        [figure $top f_top_code_mhz] [figure $top vref_kick_mv] [figure $top vref_v]
} -result {0 1000 1 1000 1000 1.2}

test ramp-1.7 {a crossing before the release fails} -body {
    figure [thrsize::bench::ramp_figures [measures low tcross_s 20e-9] 2.0] f_low_code_mhz
} -result 0

test ramp-1.8 {a garbled or missing measure fails} -body {
    set missing [measures]
    dict unset missing top vref_v
    list [error_of {thrsize::bench::ramp_figures [measures low tcross_s 1.7#e-07] 2.0}] \
        [error_of {thrsize::bench::ramp_figures $missing 2.0}] \
        [error_of {thrsize::bench::ramp_figures [measures low iptat_ua {}] 2.0}] \
        [error_of {thrsize::bench::ramp_figures [measures] two}]
} -result {{tcross_s at the low code reads '1.7#e-07', not a number} {no vref_v at the top code}\
    {iptat_ua at the low code reads '', not a number} {predicted current 'two' is not a number}}

# the post script on logs
test ramp-2.1 {a failed measure reads as no crossing, a missing one fails} -body {
    set log tests/cases/ramp_run_no_top.txt
    list [thrsize::bench::read_crossing $log tcross_top_s] [thrsize::bench::read_crossing $log tcross_low_s] \
        [error_of {thrsize::bench::read_crossing $log tcross_mid_s}] \
        [error_of {thrsize::bench::read_crossing tests/cases/no_such_run.txt tcross_top_s}]
} -result {{} 1.775595e-07 {tests/cases/ramp_run_no_top.txt prints no tcross_mid_s} {no run output tests/cases/no_such_run.txt}}

test ramp-2.2 {the post script at tt against its log by hand} -body {
    # 1 / (2 (353.4084 - 21 + 10) ns) = 1.46026 MHz, kick |1.215003 - 1.215012| = 0.009 mV at the
    # top code and |1.214940 - 1.215012| = 0.072 mV at the low code
    set figures [thrsize::bench::ramp_post [environment [ramp_folder good ramp_run_tt.txt]] $sizing_file]
    list [within [figure $figures f_top_code_mhz] 1.46026 1e-4] [within [figure $figures vref_kick_mv] 0.072 1e-6] \
        [within [figure $figures iptat_pred_ua] [dict get $sizing iptat_ua] 1e-3] [figure $figures vref_v]
} -result {1 1 1 1.215}

test ramp-2.3 {the post script prints its figures, and exits 1 with nothing on stdout on a garbled log} -body {
    set good [ramp_folder script ramp_run_tt.txt]
    set bad [ramp_folder script_bad ramp_run_tt.txt {1.775595e-07 1.77#595e-07}]
    set printed [exec env {*}[lmap {key value} [environment $good] {string cat $key = $value}] \
        tclsh benches/ramp_post.tcl]
    set failed [catch {exec env {*}[lmap {key value} [environment $bad] {string cat $key = $value}] \
        tclsh benches/ramp_post.tcl 2>/dev/null} output]
    list [regexp -line {^f_low_code_mhz = 3\.00[0-9]*$} $printed] [regexp -line {^vref_kick_mv = 0\.072$} $printed] \
        $failed [lindex $::errorCode 0] [string match *f_low* $output]
} -result {1 1 1 CHILDSTATUS 0}

test ramp-2.4 {a top code without a crossing prints failing figures, not an error} -body {
    set figures [thrsize::bench::ramp_post [environment [ramp_folder no_top ramp_run_no_top.txt]] $sizing_file]
    list [figure $figures f_top_code_mhz] [figure $figures vref_kick_mv]
} -result {1000 1000}

# the decks
test ramp-6.1 {the bench copies of a mirror unit have the sizing's W and L} -body {
    lmap deck {ramp} {
        regexp -line {^xcopy\s.*\sw=(\S+)\s+l=(\S+)} [slurp benches/$deck.sp] -> width length
        expr {$width == [dict get $sizing mirror_w] && $length == [dict get $sizing mirror_l]}
    }
} -result 1

cleanupTests
