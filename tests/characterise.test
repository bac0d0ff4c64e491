package require tcltest 2.5
namespace import tcltest::*
file mkdir build/test
configure -tmpdir build/test {*}$argv

lappend auto_path thrsize
package require thrsize
source [file join [file dirname [info script]] helpers.tcl]

set deck benches/mos_char.sp
set fit [list $env(PYTHON_EXE) scripts/fit_mos.py]

# Table of mos_char.sp's layout (VGS, VDS, -VSB, then each column's current) from a
# known model: VGS 0 to 3.6 V, VDS 0.25 to 3 V, VSB 0 to 2 V, both kinds alike
proc synthetic {file vth0 kp theta gamma} {
    set geometry {0.42 20 1 20 2 8 4 8 1.6 4 4 1}
    set lines {}
    foreach vsb {0 1 2} {
        foreach vds {0.25 0.5 1 2 3} {
            for {set step 0} {$step <= 72} {incr step} {
                set vgs [expr {0.05 * $step}]
                set vth [expr {$vth0 + $gamma * (sqrt(0.8 + $vsb) - sqrt(0.8))}]
                set vov [expr {$vgs - $vth}]
                set row [list $vgs $vds [expr {-$vsb}]]
                foreach kind {nfet pfet} {
                    foreach {width length} $geometry {
                        if {$vov <= 0} {
                            lappend row 1e-13
                            continue
                        }
                        set v [expr {min($vds, $vov)}]
                        lappend row [expr {$kp * $width / $length * ($vov - $v / 2.0) * $v / (1 + $theta * $vov)}]
                    }
                }
                lappend lines [join $row " "]
            }
        }
    }
    spill $file [join $lines \n]\n
}

# Fitted figures of one kind from the fit's printout
proc fitted {text kind} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $kind} {
            return [lindex $line 1]
        }
    }
    error "no $kind in '$text'"
}

test characterise-1.1 {the fit finds a known model again} -body {
    set table [file join [temporaryDirectory] synthetic.txt]
    synthetic $table 0.85 40e-6 0.06 0.7
    set printed [exec {*}$fit $deck $table]
    set result {}
    foreach kind {nfet pfet} {
        set card [fitted $printed $kind]
        foreach {key value} {vth0 0.85 kp 40e-6 theta 0.06 gamma 0.7} {
            lappend result [within [dict get $card $key] $value [expr {1e-3 * $value}]]
        }
    }
    list [lindex [split $printed \n] 0] $result
} -result {{phi 0.8} {1 1 1 1 1 1 1 1}} -cleanup {
    file delete $table
}

test characterise-1.2 {a missing, garbled or short table fails} -body {
    set garbled [file join [temporaryDirectory] garbled.txt]
    spill $garbled "0 0.25 0 1e-9 x\n"
    set short [file join [temporaryDirectory] short.txt]
    spill $short "0 0.25 0 1e-9 1e-9\n"
    set result {}
    foreach table [list tests/cases/no_such_table.txt $garbled $short] {
        lappend result [catch {exec {*}$fit $deck $table 2>@1} message] [string match "fit_mos: *" $message]
    }
    set result
} -result {1 1 1 1 1 1} -cleanup {
    file delete $garbled $short
}

test characterise-1.3 {a deck without its table line, or a column with no device, fails} -body {
    set table [file join [temporaryDirectory] synthetic.txt]
    synthetic $table 0.85 40e-6 0.06 0.7
    set text [slurp $deck]
    set bare [file join [temporaryDirectory] bare.sp]
    spill $bare [regsub -line {^\s*wrdata.*$} $text {}]
    set stray [file join [temporaryDirectory] stray.sp]
    spill $stray [string map {{i(vp6)} {i(vq6)}} $text]
    list [catch {exec {*}$fit $bare $table 2>@1} first] $first \
        [catch {exec {*}$fit $stray $table 2>@1} second] $second
} -match glob -result {1 {fit_mos: */bare.sp has no wrdata line*} 1 {fit_mos: */stray.sp: no device behind column i(vq6)*}} -cleanup {
    file delete $table $bare $stray
}

# The fit of kit.tcl against a fresh characterisation on the kit's models
set characterised [file join [temporaryDirectory] characterise]
exec [info nameofexecutable] scripts/characterise_mos.tcl $characterised

test characterise-2.1 {kit.tcl holds the fit of make characterise at every locked corner} -body {
    set fresh [slurp [file join $characterised mos_fit.tcl]]
    set result {}
    foreach {key card} $fresh {
        foreach kind {nfet pfet} {
            set kit [dict get $thrsize::kit::mos_fit $key $kind]
            foreach name {vth0 kp theta gamma} {
                set value [dict get $card $kind $name]
                if {![within [dict get $kit $name] $value [expr {1e-4 * abs($value)}]]} {
                    lappend result "$key $kind $name: kit [dict get $kit $name], fit $value"
                }
            }
        }
    }
    list [dict keys $fresh] $result
} -result {{{tt 27} {ss -40} {ff 125}} {}}

test characterise-2.2 {kit.tcl holds the temperature law of make characterise} -body {
    set fresh [slurp [file join $characterised mos_temperature.tcl]]
    set result {}
    foreach kind {nfet pfet} {
        foreach name {vth0_per_k kp_exponent} {
            set value [dict get $fresh $kind $name]
            set kit [dict get $thrsize::kit::mos_temperature $kind $name]
            if {![within $kit $value [expr {1e-4 * abs($value)}]]} {
                lappend result "$kind $name: kit $kit, fit $value"
            }
        }
    }
    list [dict keys $fresh] $result
} -result {{nfet pfet} {}}

file delete -force $characterised

cleanupTests
