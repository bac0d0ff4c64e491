# Ramp bench post script, its hand calculation and the mismatch run's arithmetic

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

# C_T from the netlists, on the schematic of e22f75b and its bench log at tt
set run_netlist tests/cases/ramp_schematic_e22f75b.spice

test ramp-3.1 {the schematic's C_T by hand} -body {
    # 2.0 fF/um2 x (2.00 + 0.15) um x (2.00 + 0.15) um = 9.245 fF a unit. On RAMP, nfet drains
    # of 21.34 um at (0.054 + 0.30674) fF/um and pfet drains of 32 um at (0.146 + 0.19771) fF/um,
    # 18.697 fF, with no diffusion areas in a schematic
    set capacitance [thrsize::bench::ramp_capacitance $run_netlist typical]
    list [dict get $capacitance fixed_units] [dict get $capacitance bank_units] \
        [within [dict get $capacitance fixed_ff] [expr {81 * 9.245}] 1e-6] \
        [within [dict get $capacitance bank_ff] [expr {127 * 9.245}] 1e-6] [dict get $capacitance wiring_ff] \
        [dict get $capacitance bank_wiring_ff] [within [dict get $capacitance devices_ff] 18.6969116 1e-6]
} -result {81 127 1 1 0.0 0.0 1}

test ramp-3.2 {an extracted form: continuation lines, m=2, wiring with and without suffix, at high MiM} -body {
    # 2.23 fF/um2 x 2.215 um x 2.215 um = 10.941 fF a unit, 3 fixed and 1 in the bank, 10.5 + 2 + 1 fF
    # wiring on RAMP (the last from the bank node) and 3 fF from the bank node to VSS. The reset
    # drain 0.8512 x 1.16 + 0.085204 x (8.58 - 4) + (0.054 + 0.30674) x 4 and the switch's source
    # 0.8512 x 0.12 + 0.085204 x (1.4 - 0.42) + (0.054 + 0.30674) x 0.42 give 3.15774 fF
    set capacitance [thrsize::bench::ramp_capacitance tests/cases/ramp_extracted.spice high]
    list [dict get $capacitance fixed_units] [dict get $capacitance bank_units] \
        [within [dict get $capacitance fixed_ff] [expr {3 * 2.23 * 2.215 * 2.215}] 1e-9] \
        [within [dict get $capacitance bank_ff] [expr {2.23 * 2.215 * 2.215}] 1e-9] \
        [within [dict get $capacitance wiring_ff] 13.5 1e-9] [within [dict get $capacitance bank_wiring_ff] 3.0 1e-9] \
        [within [dict get $capacitance devices_ff] 3.15774104 1e-8]
} -result {3 1 1 1 1 1 1}

test ramp-3.3 {a missing or garbled netlist, one without the cell and unknown passives fail} -body {
    list [error_of {thrsize::bench::ramp_capacitance tests/cases/no_such.spice typical}] \
        [error_of {thrsize::bench::ramp_capacitance tests/cases/ramp_garbled.spice typical}] \
        [error_of {thrsize::bench::ramp_capacitance build/netlist/vref.spice typical}] \
        [error_of {thrsize::bench::ramp_capacitance build/netlist/ramp.spice nominal}]
} -result {{no netlist tests/cases/no_such.spice} {'wide' is not a number}\
    {build/netlist/vref.spice: no subcircuit named ramp} {no MiM corner 'nominal'}}

test ramp-3.4 {SPICE numbers with their suffixes} -body {
    list [within [thrsize::bench::spice_number 10.5f] 10.5e-15 1e-24] [thrsize::bench::spice_number 2e-15] \
        [thrsize::bench::spice_number 1.5Meg] [error_of {thrsize::bench::spice_number 1..5f}]
} -result {1 2e-15 1500000.0 {'1..5f' is not a number}}

# the hand calculation against the bench
# C_T at the top code 208 x 9.245 fF and 18.697 fF on RAMP's devices, VREF 1.206844 V and the
# mirror's current give the hand figure
proc hand_log {name mirror_ua ratio} {
    set hand_s [expr {(208 * 9.245 + 18.6969116) * 1e-15 * 1.206844 / ($mirror_ua * 1e-6)}]
    set cross [format %.7e [expr {21e-9 + $ratio * $hand_s}]]
    ramp_folder $name ramp_run_tt_switched.txt [list 3.243049e-07 $cross 7.8243257877e+00 [format %.10e $mirror_ua]]
}

test ramp-4.1 {the tt log by hand} -body {
    # (1922.96 + 18.697) fF x 1.206844 V / 7.824326 uA = 299.487 ns against 324.3049 - 21 =
    # 303.30 ns, 1.27 % above. The schematic carries no wiring and no diffusion areas.
    set hand [thrsize::bench::ramp_hand tests/cases/ramp_run_tt_switched.txt $run_netlist typical $sizing]
    list [within [dict get $hand top hand_ns] 299.487 0.001] [within [dict get $hand top bench_ns] 303.3049 0.001] \
        [within [dict get $hand mirror_ratio] [expr {7.8243258 / (4 * 2.002390)}] 1e-6] [dict get $hand met]
} -result {1 1 1 1}

test ramp-4.2 {a bench 1.9 % off the hand figure is met, 2.1 % off is not, above and below} -body {
    lmap ratio {1.019 1.021 0.981 0.979} {
        set folder [hand_log hand_$ratio 7.8243257877 $ratio]
        dict get [thrsize::bench::ramp_hand [file join $folder run.log] $run_netlist typical $sizing] met
    }
} -result {1 0 1 0}

test ramp-4.3 {a mirror 4.9 % off M I is met, 5.1 % off is not, above and below} -body {
    # M I = 4 x 2.002390 uA = 8.00956 uA
    lmap factor {0.951 0.949 1.049 1.051} {
        set folder [hand_log mirror_$factor [expr {8.00956 * $factor}] 1.0]
        dict get [thrsize::bench::ramp_hand [file join $folder run.log] $run_netlist typical $sizing] met
    }
} -result {1 0 1 0}

test ramp-4.4 {a log without the mirror's current, or a garbled one, fails} -body {
    set folder [ramp_folder hand_garbled ramp_run_tt_switched.txt {7.8243257877e+00 7.82#3e+00}]
    list [error_of {thrsize::bench::ramp_hand tests/cases/core_run_tt.txt $run_netlist typical $sizing}] \
        [error_of {thrsize::bench::ramp_hand [file join $folder run.log] $run_netlist typical $sizing}]
} -match glob -result {{* prints no iramp_ua} {*: iramp_ua reads '7.82#3e+00', not a number}}

test ramp-4.5 {a sizing without the ramp's mirror fails} -body {
    error_of {thrsize::bench::ramp_hand tests/cases/ramp_run_tt.txt build/netlist/ramp.spice typical \
        [dict remove $sizing ramp_units]}
} -result {the sizing has no number ramp_units}

# the mismatch run's arithmetic

# the sizer's current at 27 C and at each calibration point, or one value at all of them
proc predicted {{at27 {}}} {
    set result {}
    foreach temperature {27 0 17.5 35 52.5 70} {
        dict set result $temperature [thrsize::size::predict_current tt 3.3 $temperature typical $::sizing_file]
    }
    if {$at27 ne ""} {
        dict set result 27 $at27
    }
    return $result
}
test ramp-5.1 {calibrated error of a straight line is zero, a bow by hand} -body {
    # line through 2.0 and 2.7 MHz at 0.01 MHz/C, 0.02 MHz above it at 35 C is 2 C
    list [thrsize::bench::calibrated_error {0 35 70} {2.0 2.35 2.7}] \
        [within [thrsize::bench::calibrated_error {0 35 70} {2.0 2.37 2.7}] 2.0 1e-9] \
        [within [thrsize::bench::calibrated_error {0 35 70} {2.0 2.33 2.7}] 2.0 1e-9]
} -result {0.0 1 1}

test ramp-5.2 {the larger distance is taken, in both orders, and a falling line works} -body {
    list [within [thrsize::bench::calibrated_error {0 17.5 35 70} {2.0 2.185 2.34 2.7}] 1.0 1e-9] \
        [within [thrsize::bench::calibrated_error {0 17.5 35 70} {2.0 2.165 2.36 2.7}] 1.0 1e-9] \
        [within [thrsize::bench::calibrated_error {0 35 70} {2.7 2.33 2.0}] 2.0 1e-9]
} -result {1 1 1}

test ramp-5.3 {a flat line, too few points, a reversed range and a garbled value fail} -body {
    list [error_of {thrsize::bench::calibrated_error {0 35 70} {2.0 2.1 2.0}}] \
        [error_of {thrsize::bench::calibrated_error {0 70} {2.0 2.7}}] \
        [error_of {thrsize::bench::calibrated_error {70 35 0} {2.0 2.3 2.7}}] \
        [error_of {thrsize::bench::calibrated_error {0 35 70} {2.0 2.3# 2.7}}]
} -result {{calibrated error of a flat frequency} {calibrated error of 2 temperatures and 2 frequencies}\
    {calibrated error from 70 C to 0 C} {calibrated error of '2.3#'}}

test ramp-5.4 {the code for 2.2 MHz by hand} -body {
    # target ramp 1 / 4.4 MHz - 10 ns = 217.27 ns, 64 x (217.27 - 150) / (250 - 150) = 43.05
    list [within [thrsize::bench::trim_code 150e-9 250e-9] 43.0545 1e-3] \
        [error_of {thrsize::bench::trim_code 250e-9 150e-9}]
} -result {1 {the middle code's ramp (150e-9 s) is no longer than code 0's (250e-9 s)}}

test ramp-5.5 {statistics by hand, least and greatest in both orders} -body {
    # mean 2, sigma sqrt((1 + 0 + 1) / 2) = 1
    list [thrsize::bench::statistics {1 2 3}] [thrsize::bench::statistics {3 2 1}] \
        [error_of {thrsize::bench::statistics 1}] [error_of {thrsize::bench::statistics {1 x}}]
} -result {{mean 2.0 sigma 1.0 least 1 greatest 3} {mean 2.0 sigma 1.0 least 1 greatest 3}\
    {statistics of 1 values} {statistics of 'x'}}

test ramp-5.6 {a mismatch log by hand} -body {
    # f at code 64: 1 / (2 (266.1756 - 21 + 10) ns) = 1.95943 MHz
    set sample [thrsize::bench::mc_sample tests/cases/ramp_mc_tt.txt [predicted]]
    list [within [dict get $sample f_mid_mhz] 1.95943 1e-5] [dict get $sample code] \
        [within [dict get $sample code_solved] 43.8494 1e-3] [expr {[dict get $sample err_0_70_c] < 0.5}] \
        [llength [dict get $sample f_cal_mhz]]
} -result {1 44 1 1 5}

test ramp-5.7 {a core 29 % off the sizing passes, 31 % off fails, above and below} -body {
    # 2.002399 uA against 1.55 uA is 29.2 % off, against 1.528 uA 31.0 %, 2.82 uA 29.0 %, 2.91 uA 31.2 %
    list [dict exists [thrsize::bench::mc_sample tests/cases/ramp_mc_tt.txt [predicted 1.55]] code] \
        [error_of {thrsize::bench::mc_sample tests/cases/ramp_mc_tt.txt [predicted 1.528]}] \
        [dict exists [thrsize::bench::mc_sample tests/cases/ramp_mc_tt.txt [predicted 2.82]] code] \
        [error_of {thrsize::bench::mc_sample tests/cases/ramp_mc_tt.txt [predicted 2.91]}]
} -result {1 {tests/cases/ramp_mc_tt.txt: iptat_ua is 2.002399e+00 uA, 31.0 % from the sizing's 1.528 uA} 1\
    {tests/cases/ramp_mc_tt.txt: iptat_ua is 2.002399e+00 uA, 31.2 % from the sizing's 2.91 uA}}

test ramp-5.10 {a dead core at one calibration point fails, as does a missing prediction} -body {
    set folder [ramp_folder mc_dead ramp_mc_tt.txt [list [lindex [regexp -inline -line {^iptat_35c_ua\s+=\s+(\S+)} \
        [slurp tests/cases/ramp_mc_tt.txt]] 1] 8.109209e-06]]
    set short [predicted]
    dict unset short 52.5
    list [error_of {thrsize::bench::mc_sample [file join $folder run.log] [predicted]}] \
        [error_of {thrsize::bench::mc_sample tests/cases/ramp_mc_tt.txt $short}]
} -match glob -result {{*/mc_dead/run.log: iptat_35c_ua is 8.109209e-06 uA, 100.0 % from the sizing's *} {no predicted current at 52.5 C}}

test ramp-5.8 {a deck whose code disagrees with its ramp times fails, as does a missing measure} -body {
    set folder [ramp_folder mc_code ramp_mc_tt.txt {{code = 4.4} {code = 4.5}}]
    set short [ramp_folder mc_short ramp_mc_tt.txt {tcross_35c_s tcross_36c_s}]
    list [error_of {thrsize::bench::mc_sample [file join $folder run.log] [predicted]}] \
        [error_of {thrsize::bench::mc_sample [file join $short run.log] [predicted]}]
} -match glob -result {{*: the deck trimmed to code 4.5*e+01, not 44} {* prints no tcross_35c_s}}

test ramp-5.9 {the record's summary names every figure} -body {
    set sample [thrsize::bench::mc_sample tests/cases/ramp_mc_tt.txt [predicted]]
    set other [dict replace $sample f_mid_mhz 2.0 err_0_70_c 0.3]
    lmap line [thrsize::bench::mc_summary [list $sample $other]] {lindex $line 0}
} -result {f_mid_mhz code_solved vref_v f_trim_mhz err_0_70_c iptat_ua}

# the decks
test ramp-6.1 {the bench copies of a mirror unit have the sizing's W and L} -body {
    lmap deck {ramp ramp_mc} {
        regexp -line {^xcopy\s.*\sw=(\S+)\s+l=(\S+)} [slurp benches/$deck.sp] -> width length
        expr {$width == [dict get $sizing mirror_w] && $length == [dict get $sizing mirror_l]}
    }
} -result {1 1}

test ramp-6.2 {the mismatch deck measures at the calibration points that the record reads} -body {
    set text [slurp benches/ramp_mc.sp]
    lmap {temperature name} $thrsize::bench::calibration {
        regexp "option temp=$temperature\ntran \\S+ \\S+ 0 1n\nmeas tran iptat_${name}_ua avg v\\(icore\\) from=0 to=20n\nmeas tran tcross_${name}_s when" $text
    }
} -result {1 1 1 1 1}

# the runner's options, refused before anything runs
test ramp-7.1 {an unknown netlist, too few samples, an unknown step and a partial record are refused} -body {
    lmap arguments {{-netlist layout} {-samples 1} {-steps {hand drc}} {-steps leak -record build/tests/ramp/partial.txt}} {
        list [catch {exec tclsh scripts/ramp_runs.tcl {*}$arguments 2>@1} output] [lindex [split $output \n] 0]
    }
} -result {{1 {ramp runs: -netlist 'layout', expected extracted or schematic}}\
    {1 {ramp runs: -samples '1' is not a whole number of at least 2}} {1 {ramp runs: unknown step 'drc'}}\
    {1 {ramp runs: a record needs every step}}}

# the trim bank's steps
test ramp-8.1 {ramp times of every code are read, a missing, garbled or dead code fails} -body {
    set dir [file join $work codes]
    file mkdir $dir
    set garbled [file join $dir garbled.txt]
    set handle [open $garbled w]
    puts $handle "ramp_ns_0 = 100\nramp_ns_1 = 1#4"
    close $handle
    set dead [file join $dir dead.txt]
    set handle [open $dead w]
    puts $handle "ramp_ns_0 = 100\nramp_ns_1 = 0"
    close $handle
    list [thrsize::bench::ramp_codes_read tests/cases/ramp_codes_log.txt 4] \
        [error_of {thrsize::bench::ramp_codes_read tests/cases/ramp_codes_log.txt 5}] \
        [error_of {thrsize::bench::ramp_codes_read $garbled 2}] [error_of {thrsize::bench::ramp_codes_read $dead 2}] \
        [error_of {thrsize::bench::ramp_codes_read tests/cases/no_such_codes.txt 2}]
} -match glob -result {{100 104 103 110} {tests/cases/ramp_codes_log.txt prints no ramp_ns_4}\
    {*: ramp_ns_1 reads '1#4', not a number} {*: ramp_ns_1 is 0, no ramp} {no run output tests/cases/no_such_codes.txt}}

test ramp-8.2 {steps and gaps by hand, a step down found, in both orders} -body {
    # steps 4, -1, 7, mean 10 / 3; sorted 100 103 104 110, gaps 3 / 110, 1 / 113, 6 / 114 of
    # the half period with 10 ns
    set up [thrsize::bench::ramp_codes_steps {100 104 103 110} 10]
    set down [thrsize::bench::ramp_codes_steps {110 103 104 100} 10]
    list [dict get $up least_ns] [dict get $up least_code] [dict get $up greatest_ns] [dict get $up greatest_code] \
        [within [dict get $up gap_pct] [expr {600.0 / 114}] 1e-9] [dict get $up gap_at_ns] \
        [within [dict get $up residual_pct] [expr {300.0 / 114}] 1e-9] [within [dict get $up mean_ns] [expr {10.0 / 3}] 1e-9] \
        [dict get $down least_ns] [dict get $down greatest_ns] [within [dict get $down gap_pct] [expr {600.0 / 114}] 1e-9]
} -result {-1 1 7 2 1 104 1 1 -7 1 1}

test ramp-8.3 {a single code has no step} -body {
    error_of {thrsize::bench::ramp_codes_steps {100} 10}
} -result {1 codes, at least 2 are needed}

test ramp-8.4 {the recorded code sweep leaves no gap over twice the residual} -body {
    set times {}
    set handle [open tests/cases/ramp_codes.txt]
    foreach line [split [read $handle] \n] {
        if {[regexp {^code \d+: ramp_ns = (\S+)$} $line -> value]} {
            lappend times $value
        }
    }
    close $handle
    expr {[llength $times] == 128 && [dict get [thrsize::bench::ramp_codes_steps $times 10] gap_pct] <= 1.4}
} -result 1

# design-run plumbing
test ramp-9.1 {a record names the checked-out commit} -body {
    string match "[string trim [exec git rev-parse --short HEAD]]*" [thrsize::bench::run_commit]
} -result 1

test ramp-9.2 {a design run on an unknown kind of netlist is refused before it runs} -body {
    error_of {thrsize::bench::design_sim layout signoff/wake33_runs.toml ramp_codes}
} -result {netlist 'layout', expected extracted or schematic}

cleanupTests
