# thrsize bench: the core post script, the runner's decks and logs, and its runs in ngspice

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root thrsize]
package require thrsize
source [file join [file dirname [info script]] helpers.tcl]

set work [file join $root build tests bench]
file delete -force $work
file mkdir $work
set sizing_file [file join $root build sizing wake33.tcl]
set sizing [thrsize::size::load $sizing_file]

# A run folder as signoff leaves it, with one of the logs of tests/cases as run.log
proc run_folder {name case} {
    set folder [file join $::work $name]
    file mkdir $folder
    if {$case ne ""} {
        file copy -force [file join tests cases $case] [file join $folder run.log]
    }
    return $folder
}

proc environment {folder {process tt} {vdd 3.3} {temp 27} {res typ}} {
    dict create SIGNOFF_PROCESS $process SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp SIGNOFF_RES $res \
        SIGNOFF_CAP $res SIGNOFF_DIR $folder
}

# percent error
test bench-1.1 {a prediction 10 % above the simulation, by hand} -body {
    # 100 x |2.2 - 2.0| / 2.0 = 10
    within [thrsize::bench::percent_error 2.2 2.0] 10.0 1e-9
} -result 1

test bench-1.2 {unequal values in both orders divide by the simulated one} -body {
    # 100 x 0.2 / 2.0 = 10, and 100 x 0.2 / 1.8 = 11.11
    list [within [thrsize::bench::percent_error 1.8 2.0] 10.0 1e-9] \
        [within [thrsize::bench::percent_error 2.0 1.8] 11.1111 1e-4]
} -result {1 1}

test bench-1.3 {a prediction just past 10 % prints just past the limit} -body {
    set value [thrsize::bench::percent_error 2.2002 2.0]
    list [expr {$value > 10.0}] [within $value 10.01 1e-9]
} -result {1 1}

test bench-1.4 {a core at zero or below gives the worst error instead of a division by zero} -body {
    list [thrsize::bench::percent_error 2.0 0] [thrsize::bench::percent_error 2.0 -1e-6] \
        [thrsize::bench::percent_error 2.0 1e-9]
} -result {1000.0 1000.0 1000.0}

test bench-1.5 {a negative prediction still prints a finite error} -body {
    # 100 x |-0.13764 - 1.6312| / 1.6312 = 108.4
    within [thrsize::bench::percent_error -0.13764 1.6312] 108.44 0.01
} -result 1

test bench-1.6 {values that are no numbers fail} -body {
    error_of {thrsize::bench::percent_error 2.0 fast}
} -result {percent error of '2.0' and 'fast'}

# figures from a run's log
test bench-2.1 {the figure of a good log} -body {
    thrsize::bench::read_figure tests/cases/core_run_tt.txt iptat_ua
} -result 1.999746e+00

test bench-2.2 {a missing log fails} -body {
    error_of {thrsize::bench::read_figure tests/cases/no_such_run.txt iptat_ua}
} -result {no run output tests/cases/no_such_run.txt}

test bench-2.3 {a log without the figure fails} -body {
    error_of {thrsize::bench::read_figure tests/cases/core_run_none.txt iptat_ua}
} -result {tests/cases/core_run_none.txt prints no iptat_ua}

test bench-2.4 {a garbled value fails} -body {
    error_of {thrsize::bench::read_figure tests/cases/core_run_garbled.txt iptat_ua}
} -result {tests/cases/core_run_garbled.txt: iptat_ua reads '1.99#746e+00', not a number}

test bench-2.5 {a failed measure fails} -body {
    error_of {thrsize::bench::read_figure tests/cases/core_run_failed.txt iptat_ua}
} -result {tests/cases/core_run_failed.txt: iptat_ua reads 'failed', not a number}

test bench-2.6 {a figure printed twice fails} -body {
    error_of {thrsize::bench::read_figure tests/cases/core_run_twice.txt iptat_ua}
} -result {tests/cases/core_run_twice.txt prints iptat_ua 2 times}

# corner from signoff's environment
test bench-3.1 {signoff's typ passives are the kit's typical ones} -body {
    set corner [thrsize::bench::signoff_corner [environment /tmp ss 3.0 -40 typ]]
    list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] [dict get $corner res]
} -result {ss 3.0 -40 typical}

test bench-3.2 {a missing variable fails} -body {
    set environment [environment /tmp]
    dict unset environment SIGNOFF_TEMP
    error_of {thrsize::bench::signoff_corner $environment}
} -result {SIGNOFF_TEMP is not set}

test bench-3.3 {unknown passives fail} -body {
    error_of {thrsize::bench::signoff_corner [environment /tmp tt 3.3 27 nominal]}
} -result {SIGNOFF_RES is 'nominal', expected typ, high or low}

# the core post script
test bench-4.1 {the prediction at tt against a log, by hand} -body {
    # predicted = the stored branch current, error = 100 |p - 1.999746| / 1.999746
    set figures [thrsize::bench::core_post [environment [run_folder good core_run_tt.txt]] $sizing_file]
    set expected [expr {100 * abs([dict get $sizing iptat_ua] - 1.999746) / 1.999746}]
    list [dict keys $figures] [within [dict get $figures iptat_pred_ua] [dict get $sizing iptat_ua] 1e-3] \
        [within [dict get $figures iptat_err_pct] $expected 1e-3]
} -result {{iptat_pred_ua iptat_err_pct} 1 1}

test bench-4.2 {a dead core prints the worst error} -body {
    dict get [thrsize::bench::core_post [environment [run_folder dead core_run_dead.txt]] $sizing_file] \
        iptat_err_pct
} -result 1000

test bench-4.3 {a run without output fails} -body {
    error_of {thrsize::bench::core_post [environment [run_folder empty {}]] $sizing_file}
} -match glob -result {no run output */empty/run.log}

test bench-4.4 {the post script prints its figures, and exits 1 with nothing on stdout on a garbled log} -body {
    set good [run_folder script core_run_tt.txt]
    set bad [run_folder script_bad core_run_garbled.txt]
    set printed [exec env {*}[lmap {key value} [environment $good] {string cat $key = $value}] \
        tclsh benches/core_post.tcl]
    set failed [catch {exec env {*}[lmap {key value} [environment $bad] {string cat $key = $value}] \
        tclsh benches/core_post.tcl 2>/dev/null} output]
    list [regexp {^iptat_pred_ua = [0-9.]+\niptat_err_pct = [0-9.e-]+$} $printed] $failed \
        [lindex $::errorCode 0] [string match *iptat_ua* $output]
} -result {1 1 CHILDSTATUS 0}

# the bench deck
test bench-5.1 {the bench copy of a mirror unit has the sizing's W and L} -body {
    regexp -line {^xcopy\s.*\sw=(\S+)\s+l=(\S+)} [slurp benches/core.sp] -> width length
    list [expr {$width == [dict get $sizing mirror_w]}] [expr {$length == [dict get $sizing mirror_l]}]
} -result {1 1}

test bench-5.7 {the copies of the design decks have the sizing's W and L} -body {
    set result {}
    foreach {deck copy keys} {
        core_op xmirror {mirror_w mirror_l} core_op xdiode {mirror_w mirror_l}
        core_op xtail {tail_w tail_l} core_op xpullup {pullup_w pullup_l}
        core_startup xcopy {mirror_w mirror_l}
    } {
        if {![regexp -line "^$copy\\s.*\\sw=(\\S+)\\s+l=(\\S+)" [slurp benches/$deck.sp] -> width length]} {
            lappend result "no $copy in $deck"
            continue
        }
        lassign $keys width_key length_key
        lappend result [expr {$width == [dict get $sizing $width_key] && $length == [dict get $sizing $length_key]}]
    }
    set result
} -result {1 1 1 1 1}

test bench-5.2 {the deck keeps its title and drops .end} -body {
    set body [thrsize::bench::read_deck benches/core.sp]
    list [string match {\* core bench*} $body] [regexp -line {^\.end\s*$} $body] \
        [thrsize::bench::measures $body]
} -result {1 0 iptat_ua}

test bench-5.3 {a deck with its own models is refused} -body {
    set file [file join $work own_models.sp]
    set handle [open $file w]
    puts $handle "* deck\n.lib sky130.lib.spice tt\nv1 a 0 1\n.end"
    close $handle
    error_of {thrsize::bench::read_deck $file}
} -match glob -result {deck */own_models.sp: bench run brings its own models, so '.lib' is refused}

test bench-5.5 {a control block that quits, or never ends, is refused} -body {
    set quits [file join $work quits.sp]
    spill $quits "* deck\nv1 a 0 1\n.control\nrun\nquit\n.endc\n.end\n"
    set open [file join $work open.sp]
    spill $open "* deck\nv1 a 0 1\n.control\nrun\n.end\n"
    set twice [file join $work twice.sp]
    spill $twice "* deck\nv1 a 0 1\n.control\n.control\nrun\n.endc\n.endc\n.end\n"
    list [error_of {thrsize::bench::read_deck $quits}] [error_of {thrsize::bench::read_deck $open}] \
        [error_of {thrsize::bench::read_deck $twice}]
} -match glob -result {{deck */quits.sp: bench run ends the control block itself, so 'quit' is refused}\
    {deck */open.sp: .control without .endc} {deck */twice.sp: unbalanced .control and .endc}}

test bench-5.6 {a deck's own control lines run at every point, and its meas and print name figures} -body {
    set file [file join $work own_control.sp]
    spill $file "* deck\nv1 a 0 1\n.tran 1n 10n\n.control\nrun\nmeas tran top max v(a)\nlet twice = 2 * top\nprint twice\n.endc\n.end\n"
    set body [thrsize::bench::read_deck $file]
    set run [dict create name tt corner [thrsize::bench::corner tt $sizing] seed 1 mismatch 0 \
        points {{3.0 -40} {3.6 125}}]
    regexp {\n\.control\n(.*)\n\.endc} [thrsize::bench::deck own $body {} $run] -> control
    list [thrsize::bench::measures $body] [split $control \n]
} -result {{top twice} {{set num_threads=1} {echo thrsize point 1} {alterparam vdd=3.0} reset {option temp=-40} run {meas tran top max v(a)} {let twice = 2 * top} {print twice} {echo thrsize point 2} {alterparam vdd=3.6} reset {option temp=125} run {meas tran top max v(a)} {let twice = 2 * top} {print twice} {echo thrsize done} quit}}

test bench-5.4 {a deck that begins with a command is refused} -body {
    set file [file join $work no_title.sp]
    set handle [open $file w]
    puts $handle ".param vdd=3.3\n.end"
    close $handle
    error_of {thrsize::bench::read_deck $file}
} -match glob -result {deck */no_title.sp: the first line must be a title}

# corners and points
test bench-6.1 {the corners equal those of the locked limits} -body {
    set script {
import sys, tomllib
with open(sys.argv[1], "rb") as handle:
    limits = tomllib.load(handle)
for corner in limits["corner"]:
    print(corner["name"], corner["process"], corner["vdd"], corner["temp"],
          corner.get("res", "typical"), corner.get("cap", "typical"))
    }
    set locked [exec python3 -c $script signoff/wake33.limits.toml]
    set ours {}
    dict for {name corner} $thrsize::size::corners {
        dict with corner {}
        lappend ours "$name $process $vdd $temp $res $cap"
    }
    expr {[join $ours \n] eq $locked}
} -result 1

test bench-6.2 {a kit process keeps typical passives at the spec's supply and 27 C} -body {
    thrsize::bench::corner sf $sizing
} -result {process sf vdd 3.3 temp 27 res typical cap typical}

test bench-6.3 {an unknown corner is refused} -body {
    error_of {thrsize::bench::corner nokit $sizing}
} -result {thrsize bench run: unknown corner 'nokit', expected one of tt, slow_cold, fast_hot, ss, ff, sf, fs}

test bench-6.4 {supplies and temperatures just past the range are refused} -body {
    set corner [thrsize::bench::corner tt $sizing]
    list [error_of {thrsize::bench::points $corner 3.61 {} $sizing}] \
        [error_of {thrsize::bench::points $corner 2.99 {} $sizing}] \
        [error_of {thrsize::bench::points $corner {} 130.01 $sizing}] \
        [error_of {thrsize::bench::points $corner garbled {} $sizing}]
} -match glob -result {{*supply '3.61' is outside 3.0 V to 3.6 V} {*supply '2.99' is outside*} {temperature 130.01 C is outside*} {*supply 'garbled' is not a number in V}}

test bench-6.5 {points sweep every supply at every temperature} -body {
    thrsize::bench::points [thrsize::bench::corner tt $sizing] {3.0 3.6} {-40 125} $sizing
} -result {{3.0 -40} {3.0 125} {3.6 -40} {3.6 125}}

# the deck that a run writes
test bench-7.1 {slow_cold loads ss with high passives, in the library's order} -body {
    set text [thrsize::bench::models [thrsize::bench::corner slow_cold $sizing] 0]
    set files [lmap line [split $text \n] {
        expr {[regexp {^\.include (\S+)} $line -> file] ? [file tail $file] : [continue]}
    }]
    list [lrange $files 0 2] [lrange $files end-1 end] [regexp -line {^\.param MC_MM_SWITCH=0$} $text]
} -result {{parameters_fet_ss.spice parameters_res_high.spice parameters_cap_high.spice} {res_high__cap_high.spice res_high__cap_high__lin.spice} 1}

test bench-7.2 {a mismatch run turns the kit's mismatch on and keeps its seed} -body {
    set run [dict create name tt/3 corner [thrsize::bench::corner tt $sizing] seed 3 mismatch 1 \
        points {{3.3 27}}]
    set text [thrsize::bench::deck core [thrsize::bench::read_deck benches/core.sp] {netlist/ptat_core.spice} $run]
    list [regexp -line {^\.param MC_MM_SWITCH=1$} $text] [regexp -line {^\.option seed=3$} $text]
} -result {1 1}

test bench-7.3 {each point sets the supply, resets, then sets the temperature and runs} -body {
    set run [dict create name tt corner [thrsize::bench::corner tt $sizing] seed 1 mismatch 0 \
        points {{3.0 -40} {3.6 125}}]
    set text [thrsize::bench::deck core [thrsize::bench::read_deck benches/core.sp] {netlist/ptat_core.spice} $run]
    regexp {\.control\n(.*)\n\.endc} $text -> control
    set control
} -result {set num_threads=1
echo thrsize point 1
alterparam vdd=3.0
reset
option temp=-40
run
echo thrsize point 2
alterparam vdd=3.6
reset
option temp=125
run
echo thrsize done
quit}

# logs of a run
set two_points {
thrsize point 1
iptat_ua            =  1.873578e+00 from=  4.000000e-06 to=  5.000000e-06
thrsize point 2
iptat_ua            =  2.172389e+00 from=  4.000000e-06 to=  5.000000e-06
thrsize done
}

test bench-8.1 {every point's figures} -body {
    thrsize::bench::parse_log $two_points iptat_ua 2
} -result {{iptat_ua 1.873578e+00} {iptat_ua 2.172389e+00}}

test bench-8.2 {a log that stops early fails} -body {
    error_of {thrsize::bench::parse_log [string map {"thrsize done" ""} $two_points] iptat_ua 2}
} -result {the log ends after 2 of 2 points}

test bench-8.3 {a point short fails} -body {
    error_of {thrsize::bench::parse_log $two_points iptat_ua 3}
} -result {the log ends after 2 of 3 points}

test bench-8.4 {a point without its measure fails} -body {
    error_of {thrsize::bench::parse_log $two_points {iptat_ua vdd_v} 2}
} -result {point 1: no vdd_v}

test bench-8.5 {a garbled figure fails} -body {
    error_of {thrsize::bench::parse_log [string map {1.873578e+00 failed} $two_points] iptat_ua 2}
} -result {point 1: iptat_ua reads 'failed'}

# runs in ngspice, on the schematic netlist that make builds
set netlist [file join $root build netlist]

test bench-9.1 {iptat_ua at slow_cold equals signoff sim on the same schematic} -body {
    if {![file isfile [file join $netlist ptat_core.spice]]} {
        error "no schematic netlist in $netlist (make netlist)"
    }
    set ours [thrsize::bench::run run -corner slow_cold -netlist $netlist -out $work -jobs 1]
    set value [dict get [lindex [dict get $ours slow_cold] 0] iptat_ua]
    set printed [exec signoff sim signoff/wake33.toml core --corner slow_cold --schematic 2>@1]
    if {![regexp -line {^core slow_cold: iptat_ua=(\S+?),} $printed -> theirs]} {
        error "signoff sim printed no iptat_ua:\n$printed"
    }
    # signoff prints five digits
    within $value $theirs [expr {1e-4 * $theirs}]
} -output {*} -match glob -result 1

test bench-9.2 {a sweep inside one run equals a run for each point} -body {
    set swept [thrsize::bench::run run -corner tt -vdd {3.0 3.6} -temp {-40 125} -netlist $netlist \
        -out [file join $work swept] -jobs 1]
    set single [thrsize::bench::run run -corner tt -vdd 3.6 -temp 125 -netlist $netlist \
        -out [file join $work single] -jobs 1]
    set last [dict get [lindex [dict get $swept tt] end] iptat_ua]
    set first [dict get [lindex [dict get $swept tt] 0] iptat_ua]
    list [within $last [dict get [lindex [dict get $single tt] 0] iptat_ua] 1e-6] \
        [expr {$last > 1.1 * $first}]
} -output {*} -match glob -result {1 1}

test bench-9.3 {the sign-off model's current at -40 and 125 C is the sizer's within 0.5 %} -body {
    set swept [thrsize::bench::run run -corner tt -temp {-40 125} -netlist $netlist \
        -out [file join $work temperatures] -jobs 1]
    lassign [dict get $sizing i_signoff_ua] cold typical hot
    list [within [dict get [lindex [dict get $swept tt] 0] iptat_ua] $cold [expr {0.005 * $cold}]] \
        [within [dict get [lindex [dict get $swept tt] 1] iptat_ua] $hot [expr {0.005 * $hot}]]
} -output {*} -match glob -result {1 1}

test bench-10.1 {a script's options over its defaults, and an odd count or an unknown key refused} -body {
    set defaults {-netlist extracted -record {}}
    list [thrsize::bench::script_options "x runs" usage $defaults {-record a.txt}] \
        [thrsize::bench::script_options "x runs" usage $defaults {}] \
        [error_of {thrsize::bench::script_options "x runs" usage $defaults {-record}}] \
        [error_of {thrsize::bench::script_options "x runs" usage $defaults {-colour red}}]
} -result {{-netlist extracted -record a.txt} {-netlist extracted -record {}} usage {x runs: unknown option '-colour'
usage}}

cleanupTests
