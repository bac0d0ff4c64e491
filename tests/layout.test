# thrsize layout: cells drawn in Magic

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root thrsize]
package require thrsize
source [file join [file dirname [info script]] helpers.tcl]

# The writer's own procedures, for the tests that need no Magic
source [file join $root thrsize layout_draw.tcl]

set sizing [file join $root build sizing wake33.tcl]
set work [file join $root build tests layout]
file delete -force $work
file mkdir $work

# Exit status and output of a command, without the Tcl note on a failed child
proc status {args} {
    set failed [catch {exec {*}$args 2>@1} output options]
    if {!$failed} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list error $output]
}

# ptat_core drawn once, shared by the tests below
proc core {} {
    set directory [file join $::work core]
    if {![file isfile [file join $directory ptat_core.gds]]} {
        thrsize::layout::run -cell ptat_core -sizing $::sizing -out $directory
    }
    file join $directory ptat_core.gds
}

# Cell names, top cells and the texts of the top cell, one list a line
proc gds_contents {file} {
    set script {
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
print(" ".join(sorted(cell.name for cell in layout.each_cell())))
print(" ".join(cell.name for cell in layout.top_cells()))
top = layout.top_cell()
texts = set()
for index in layout.layer_indexes():
    for shape in top.shapes(index).each(db.Shapes.STexts):
        texts.add(shape.text_string)
print(" ".join(sorted(texts)))
}
    split [exec $::env(PYTHON_EXE) - $file << $script] \n
}

proc gds_files {directory} {
    lsort [lmap file [glob -nocomplain -directory $directory *.gds] {file tail $file}]
}

# Drawn cells

test layout-1.1 {pnp_array has a closed guard ring} -body {
    set directory [file join $work pnp]
    thrsize::layout::run -cell pnp_array -sizing $sizing -out $directory
    status $env(PYTHON_EXE) [file join $root thrsize check_guard_ring.py] \
        [file join $directory pnp_array.gds] --cell pnp_array
} -result {0 {guard ring: closed around 9 devices}}

test layout-1.2 {ptat_core GDS holds ptat_core over pnp_array} -body {
    lassign [gds_contents [core]] cells tops
    list [expr {"ptat_core" in $cells}] [expr {"pnp_array" in $cells}] $tops
} -result {1 1 ptat_core}

test layout-1.3 {every port of ptat_core is a label in its top cell} -body {
    set texts [lindex [gds_contents [core]] 2]
    set ports [dict get [thrsize::cells::ptat_core [thrsize::size::load $sizing]] ports]
    set missing {}
    foreach port $ports {
        if {$port ni $texts} {
            lappend missing $port
        }
    }
    list $ports $missing
} -result {{VDD VSS PWRUP PG} {}}

test layout-1.4 {vref's Q3, a grid of one, sits in a closed guard ring} -body {
    set directory [file join $work vref]
    thrsize::layout::run -cell vref -sizing $sizing -out $directory
    status $env(PYTHON_EXE) [file join $root thrsize check_guard_ring.py] \
        [file join $directory vref.gds] --cell vref
} -result {0 {guard ring: closed around 1 devices}}

test layout-1.5 {every port of ramp is a label in its top cell} -body {
    set directory [file join $work ramp]
    thrsize::layout::run -cell ramp -sizing $sizing -out $directory
    set texts [lindex [gds_contents [file join $directory ramp.gds]] 2]
    set ports [dict get [thrsize::cells::ramp [thrsize::size::load $sizing]] ports]
    lmap port $ports {expr {$port in $texts ? [continue] : $port}}
} -result {}

# Magic stops silently without a usable HOME

test layout-2.1 {drawing works with HOME unset} -setup {
    set saved [save_home]
    unset -nocomplain env(HOME)
} -body {
    set directory [file join $work unset]
    thrsize::layout::run -cell pnp_array -sizing $sizing -out $directory
    list [expr {[file size [file join $directory pnp_array.gds]] > 0}] [info exists env(HOME)]
} -cleanup {
    restore_home $saved
} -result {1 0}

test layout-2.2 {drawing works with an empty HOME} -setup {
    set saved [save_home]
    set env(HOME) ""
} -body {
    set directory [file join $work empty]
    thrsize::layout::run -cell pnp_array -sizing $sizing -out $directory
    list [expr {[file size [file join $directory pnp_array.gds]] > 0}] $env(HOME)
} -cleanup {
    restore_home $saved
} -result {1 {}}

# Bad input

test layout-3.1 {an unknown cell fails} -body {
    thrsize::layout::run -cell nocell -sizing $sizing -out [file join $work nocell]
} -returnCodes error -result {thrsize layout: no cell 'nocell' in thrsize/cells}

test layout-3.2 {an unknown cell leaves no GDS} -body {
    catch {thrsize::layout::run -cell nocell -sizing $sizing -out [file join $work nocell]}
    gds_files [file join $work nocell]
} -result {}

test layout-3.3 {a missing sizing file fails} -body {
    thrsize::layout::run -cell pnp_array -sizing [file join $work nofile.tcl] -out [file join $work nosizing]
} -returnCodes error -match glob -result {thrsize layout: cannot read sizing '*nofile.tcl'}

test layout-3.4 {a missing sizing file leaves no GDS} -body {
    catch {thrsize::layout::run -cell pnp_array -sizing [file join $work nofile.tcl] -out [file join $work nosizing]}
    gds_files [file join $work nosizing]
} -result {}

test layout-3.5 {a missing -cell fails} -body {
    thrsize::layout::run -sizing $sizing -out [file join $work nocellname]
} -returnCodes error -result {thrsize layout: -cell is required}

test layout-3.6 {a missing -cell leaves no GDS} -body {
    catch {thrsize::layout::run -sizing $sizing -out [file join $work nocellname]}
    gds_files [file join $work nocellname]
} -result {}

# The sizing with a switch narrower than the kit's generator draws
proc narrow_sizing {} {
    set narrow [file join $::work narrow.tcl]
    set text [slurp $::sizing]
    if {[regsub -line {^(\s*switch_w )\S+} $text {\10.2} text] != 1} {
        error "no single switch_w line in $::sizing"
    }
    spill $narrow $text
    return $narrow
}

# The kit's generator raises a width below its minimum, so the writer must
# refuse the size rather than draw a wider switch than the sizing asked for
test layout-3.7 {a size that the generator would clamp fails} -setup {
    set narrow [narrow_sizing]
} -body {
    set directory [file join $work narrow]
    set failed [catch {thrsize::layout::run -cell ptat_core -sizing $narrow -out $directory} message]
    list $failed [string match {*generator turns w 0.2 into 0.42*} $message] \
        [expr {"ptat_core.gds" in [gds_files $directory]}]
} -result {1 1 0}

test layout-3.8 {a failed draw leaves no older drawing of the cell} -setup {
    set narrow [narrow_sizing]
    set directory [file join $work stale]
    file mkdir $directory
    spill [file join $directory ptat_core.gds] "older drawing\n"
    spill [file join $directory ptat_core.mag] "older drawing\n"
} -body {
    set failed [catch {thrsize::layout::run -cell ptat_core -sizing $narrow -out $directory} message]
    list $failed [string match {*generator turns w 0.2 into 0.42*} $message] \
        [file exists [file join $directory ptat_core.gds]] [file exists [file join $directory ptat_core.mag]]
} -result {1 1 0 0}

# The sense node runs between supply tracks

# ptat_core as drawn above, extracted by signoff with its coupling capacitors
proc extracted_core {} {
    set directory [file join $::work extracted]
    set deck [file join $directory ptat_core.spice]
    if {![file isfile $deck]} {
        file mkdir $directory
        set config [file join $directory core.toml]
        spill $config [join [list \
            {include = "signoff/wake33.limits.toml"} \
            {name = "layout_test"} \
            {[library]} \
            {cells = ["pnp_array", "ptat_core"]} \
            "layout = \"[file dirname [core]]/{cell}.gds\"" \
            {schematic = "build/netlist/{cell}.spice"}] \n]\n
        exec signoff extract $config ptat_core --to $directory --out [file join $directory log] 2>@1
    }
    return $deck
}

# Capacitance in fF between two groups of nets, given as patterns, summed over
# every capacitor with one end in each group
proc coupling {deck firsts seconds} {
    set total 0.0
    foreach line [split [slurp $deck] \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            continue
        }
        foreach {one other} [list $a $b $b $a] {
            if {[matches $one $firsts] && [matches $other $seconds]} {
                set total [expr {$total + 1e15 * $value}]
                break
            }
        }
    }
    return $total
}

proc matches {net patterns} {
    foreach pattern $patterns {
        if {[string match -nocase $pattern $net]} {
            return 1
        }
    }
    return 0
}

test layout-4.1 {the sense string couples less than 2 fF to each net of the OTA and the mirror} -body {
    set deck [extracted_core]
    set over {}
    foreach net {EA EB EC Y X T PG} {
        set value [coupling $deck {VS RS_n*} $net]
        if {$value >= 2.0} {
            lappend over $net [format %.2f $value]
        }
    }
    # VS to its shields shows that the deck carries coupling at all
    list $over [expr {[coupling $deck VS VSS] > 10.0}] [expr {[coupling $deck VS VDD] > 10.0}]
} -result {{} 1 1}

# ramp as drawn in layout-1.5, extracted the same way
proc extracted_ramp {} {
    set directory [file join $::work extracted_ramp]
    set deck [file join $directory ramp.spice]
    if {![file isfile $deck]} {
        set drawn [file join $::work ramp ramp.gds]
        if {![file isfile $drawn]} {
            thrsize::layout::run -cell ramp -sizing $::sizing -out [file dirname $drawn]
        }
        file mkdir $directory
        set config [file join $directory ramp.toml]
        spill $config [join [list \
            {include = "signoff/wake33.limits.toml"} \
            {name = "layout_test"} \
            {[library]} \
            {cells = ["ramp"]} \
            "layout = \"[file dirname $drawn]/{cell}.gds\"" \
            {schematic = "build/netlist/{cell}.spice"}] \n]\n
        exec signoff extract $config ramp --to $directory --out [file join $directory log] 2>@1
    }
    return $deck
}

# Routed through the channels, B0 alone carried 29 fF
test layout-4.6 {each bank node of ramp carries less than 2 fF and 1 fF a unit of wiring} -body {
    set deck [extracted_ramp]
    set sizing_dict [thrsize::size::load $sizing]
    set over {}
    for {set bit 0} {$bit < [dict get $sizing_dict trim_bits]} {incr bit} {
        set value [coupling $deck B$bit *]
        if {$value >= 2.0 + (1 << $bit)} {
            lappend over B$bit [format %.2f $value]
        }
    }
    list $over [expr {[coupling $deck B0 VSS] > 0.5}]
} -result {{} 1}

test layout-4.2 {a shielded net moves between the supplies and the rest keep their order} -body {
    list [thrsize::layout::shield_order {EA VSS EB VS Y VDD} {VDD VSS} VS] \
        [thrsize::layout::shield_order {VS PG EA VDD} {VDD VSS} VS] \
        [thrsize::layout::shield_order {EA EB Y VSS} {VDD VSS} VS]
} -result {{EA EB VDD VS VSS Y} {VDD VS PG EA} {EA EB Y VSS}}

test layout-4.3 {supplies join only the channels where a shielded net runs} -body {
    thrsize::layout::shield_channels {0 {EA VSS VS} 1 {EA EB} 2 {VS PG}} {VDD VSS} VS
} -result {0 {EA VDD VS VSS} 1 {EA EB} 2 {VDD VS VSS PG}}

test layout-4.4 {the supplies are the bulk nets, in the order of the devices} -body {
    set devices [dict create \
        MP {pins {d A g B s VDD b VDD}} \
        XARR {pins {E1 EA VSS VSS}} \
        MN {pins {d A g B s VSS b VSS}} \
        R1 {pins {p A m B b VSS}}]
    thrsize::layout::supply_nets $devices
} -result {VDD VSS}

test layout-4.5 {a supply track beside a shielded net with nothing to join it fails} -setup {
    set thrsize::layout::dry 1
    set thrsize::layout::terminals [list \
        {net VS x 0.0 y 0.0 layer m2 route 0.0} \
        {net VS x 0.0 y 10.0 layer m2 route 0.0}]
    set thrsize::layout::joints {}
} -body {
    thrsize::layout::route {VS {0 1}} {0 0 1 1} {0 {VS 1.0 VSS 1.7} 1 {VS 11.0}} {VS 20.0} {VDD VSS} VS
} -cleanup {
    set thrsize::layout::dry 0
    set thrsize::layout::terminals {}
} -returnCodes error -result {the VSS track beside VS in channel 0 reaches no VSS terminal}

test layout-4.6 {lead nets take the first tracks of a channel, in their given order} -body {
    thrsize::layout::shield_channels {0 {EA VSS VS C A} 1 {EA EB}} {VDD VSS} VS {A C EB}
} -result {0 {A C EA VDD VS VSS} 1 {EB EA}}

# Lead nets A to F, X not: B keeps 2 um clear of A and shares its slot, D comes
# 0.5 um after B and does not, C overlaps both, E runs on to a trunk from channel
# 1, so F after it takes the next slot, and X stacks above the lead slots
test layout-4.7 {lead nets share a slot only where their spans keep clear} -setup {
    set thrsize::layout::terminals {}
    foreach {net route} {A 0.0 A 10.0 B 12.0 B 20.0 C 10.5 C 30.0 D 20.5 D 25.0 X 5.0 X 6.0
            E 35.0 E 1.0 F 50.0 F 55.0} {
        lappend thrsize::layout::terminals [dict create net $net x $route y 0.0 layer m1 route $route]
    }
} -body {
    set plan {A {0 1} B {2 3} C {4 5} D {6 7} X {8 9} E {10 11} F {12 13}}
    set band_of {0 0 1 0 2 0 3 0 4 0 5 0 6 0 7 0 8 0 9 0 10 0 11 1 12 0 13 0}
    thrsize::layout::channel_slots {0 {A B C D X E F} 1 {E}} $plan $band_of {A B C D E F}
} -cleanup {
    set thrsize::layout::terminals {}
} -result {0 {A 0 B 0 C 1 D 2 E 0 F 1 X 3} 1 {E 0}}

test layout-4.8 {a row aligns at the bottom or the top only} -body {
    thrsize::layout::measure_line {} {} {} middle
} -returnCodes error -result {a row aligns at the bottom or the top, not 'middle'}

# MiM arrays, measured without Magic

proc unit {name top bottom args} {
    dict create name $name kind cap w 1.97 l 1.97 pins [list c0 $top c1 $bottom] {*}$args
}

proc by_name {args} {
    set devices [dict create]
    foreach device $args {
        dict set devices [dict get $device name] $device
    }
    return $devices
}

# Dummies round F1 on VSS, A1 on B0, and A2 and A3 on B1
set small [by_name \
    {*}[lmap index {1 2 3 4 5 6 7 8} {unit X$index VSS VSS dummy 1}] \
    [unit F1 RAMP VSS] [unit A1 RAMP B0] [unit A2 RAMP B1] [unit A3 RAMP B1] \
    [dict create name M1 kind nfet w 1.0 l 0.5 nf 1 pins {d A g B s VSS b VSS}]]
set rows {{X1 X2 X3 X4} {X5 F1 A1 X6} {X7 A2 A3 X8}}

test layout-5.1 {a 3 x 4 array: units, ties, straps, vias and a terminal for each net} -body {
    set item [thrsize::layout::measure_array $rows $small]
    set terminals [dict get $item terminals]
    list [llength [dict get $item units]] [llength [dict get $item ties]] \
        [llength [dict get $item straps]] [llength [dict get $item vias]] \
        [lindex $terminals 0 0] [lsort -unique [lmap entry $terminals {lindex $entry 0}]]
} -result {12 8 5 7 RAMP {B0 B1 RAMP VSS}}

# 2 margins of 1.2 um and 4 pitches of 1.97 + 2 x 0.14 + 1.2 um, less one gap
test layout-5.2 {a 3 x 4 array is 15.0 um wide, with its first row on top} -body {
    set item [thrsize::layout::measure_array $rows $small]
    set boxes [dict create]
    foreach unit [dict get $item units] {
        dict set boxes [dict get $unit name] [dict get $unit box]
    }
    list [format %.3f [dict get $item width]] \
        [expr {[lindex [dict get $boxes X1] 1] > [lindex [dict get $boxes F1] 1]}] \
        [expr {[lindex [dict get $boxes F1] 1] > [lindex [dict get $boxes A2] 1]}]
} -result {15.000 1 1}

test layout-5.3 {a ragged array is refused} -body {
    thrsize::layout::measure_array {{X1 X2 X3 X4} {X5 F1 A1}} $small
} -returnCodes error -result {an array must be rectangular, not rows of 4 and 3 units}

test layout-5.4 {a device other than a MiM unit is refused} -body {
    thrsize::layout::measure_array {{X1 X2} {M1 F1}} $small
} -returnCodes error -result {M1: an array holds only MiM units}

test layout-5.5 {a unit whose top plate is on another net is refused} -body {
    dict set small A1 pins {c0 B0 c1 RAMP}
    thrsize::layout::measure_array $rows $small
} -cleanup {
    dict set small A1 pins {c0 RAMP c1 B0}
} -returnCodes error -result {A1: top plate on B0, other units on RAMP}

test layout-5.6 {a dummy with its plates on two nets is refused} -body {
    dict set small X6 pins {c0 RAMP c1 VSS}
    thrsize::layout::measure_array $rows $small
} -cleanup {
    dict set small X6 pins {c0 VSS c1 VSS}
} -returnCodes error -result {X6: a dummy must have both plates on one net}

test layout-5.7 {a unit of another size is refused} -body {
    dict set small A3 w 2.0
    thrsize::layout::measure_array $rows $small
} -cleanup {
    dict set small A3 w 1.97
} -returnCodes error -result {A3: a unit of 2.0 x 1.97 um among units of 1.97 x 1.97 um}

# One column has four metal2 tracks, one of them for the top plates
test layout-5.8 {a column of five bottom nets runs out of tracks} -body {
    set column [by_name {*}[lmap bit {0 1 2 3 4} {unit C$bit RAMP B$bit}]]
    thrsize::layout::measure_array {C0 C1 C2 C3 C4} $column
} -returnCodes error -result {no free metal2 track under the array for B3}

# Devices at the pads: the refusals come before any device is generated
test layout-5.9 {devices for a net with no bottom plate in the array are refused} -body {
    thrsize::layout::measure_array $rows $small {B7 M1}
} -returnCodes error -result {B7: no bottom plate of the array is on it}

test layout-5.10 {a device with no pin on the net of its pad is refused} -body {
    thrsize::layout::measure_array $rows $small {B0 M1}
} -returnCodes error -result {M1: no pin on B0, whose pad it stands on}

test layout-5.11 {an unknown device at a pad is refused} -body {
    thrsize::layout::measure_array $rows $small {B1 {M9}}
} -returnCodes error -result {M9: no such device for the pad of B1}

# A2 and A3 of B1 in different columns leave B1 no track under both
test layout-5.12 {devices at a net whose plates share no track are refused} -body {
    dict set small M1 pins {d B1 g B s VSS b VSS}
    thrsize::layout::measure_array {{X1 X2 X3 X4} {X5 A2 F1 X6} {X7 A1 A3 X8}} $small {B1 M1}
} -cleanup {
    dict set small M1 pins {d A g B s VSS b VSS}
} -returnCodes error -result {B1: its plates share no metal2 track, so its devices have no single pad}

# Magic logs

test layout-6.1 {a Magic log with a nameless label counts as a failed draw} -body {
    thrsize::layout::log_errors "Loading cell\nCan't have null label name.\nWriting GDS"
} -result {{Can't have null label name.}}

test layout-6.2 {a clean Magic log holds no failure} -body {
    thrsize::layout::log_errors "Loading cell\nGenerating output for cell vref\n"
} -result {}

# Generated cells whose parameters share Magic's hash

# A cell of our own drawn in Magic, from a script that defines it first
proc draw_own {name body directory} {
    file mkdir $directory
    set script [file join $directory $name.tcl]
    spill $script [string map [list @path@ [list [file join $::root thrsize]] @name@ $name \
        @body@ [list $body] @sizing@ [list $::sizing] @out@ [list $directory]] {
set auto_path [linsert $auto_path 0 @path@]
package require thrsize
proc thrsize::cells::@name@ {sizing} @body@
if {[catch {thrsize layout -cell @name@ -sizing @sizing@ -out @out@} message]} {
    puts stderr $message
    exit 1
}
exit 0
}]
    set pdk $thrsize::kit::pdk
    set magicrc [file join $::env(PDK_ROOT) $pdk libs.tech magic $pdk.magicrc]
    set home [thrsize::tool_home [file join $directory .home]]
    set previous [pwd]
    cd $directory
    set result [status env HOME=$home magic -dnull -noconsole -rcfile $magicrc $script < /dev/null]
    cd $previous
    return $result
}

# Magic's hash gives both sizes the name sky130_fd_pr__pfet_g5v0d10v5_N6X67R
test layout-6.3 {a W 2 and a W 3 pfet whose Magic hashes agree are each drawn with their pins} -body {
    set directory [file join $work collision]
    lassign [draw_own collision {
        dict create name collision ports {VDD A B G} \
            devices [list \
                [thrsize::cells::pmos MW2 {d A g G s VDD b VDD} 2.0 0.5] \
                [thrsize::cells::pmos MW3 {d B g G s VDD b VDD} 3.0 0.5]] \
            placement {{row pair {MW2 MW3}}}
    } $directory] code output
    set widths {}
    foreach file [lsort [glob -nocomplain -directory $directory sky130_fd_pr__pfet_*.mag]] {
        set geometry [thrsize::layout::read_mag $file]
        thrsize::layout::mos_pins $geometry
        lassign [thrsize::layout::bounds [dict get $geometry layers mvpdiff]] x0 y0 x1 y1
        lappend widths [format %.1f [expr {$y1 - $y0}]]
    }
    list $code [lsort -real $widths] [file isfile [file join $directory collision.gds]]
} -result {0 {2.0 3.0} 1}

test layout-6.4 {generated cells are named after their parameters, one name a size} -body {
    list [thrsize::layout::cell_name sky130_fd_pr__pfet_g5v0d10v5 {w 2.0 l 0.5 nf 1 guard 1}] \
        [thrsize::layout::cell_name sky130_fd_pr__pfet_g5v0d10v5 {w 3.0 l 0.5 nf 1 guard 1 glc 0}] \
        [thrsize::layout::cell_name sky130_fd_pr__res_xhigh_po_0p35 {w 0.35 l 12.25 nx 1 guard 1}]
} -result {sky130_fd_pr__pfet_g5v0d10v5_w2_l0p5_nf1_guard1 sky130_fd_pr__pfet_g5v0d10v5_w3_l0p5_nf1_guard1_glc0 sky130_fd_pr__res_xhigh_po_0p35_w0p35_l12p25_nx1_guard1}

# Wells of PMOS rows

# Merged polygons of one GDS layer over the whole cell, as their point counts
proc layer_polygons {file layer datatype} {
    set script {
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
region = db.Region(top.begin_shapes_rec(layout.layer(int(sys.argv[2]), int(sys.argv[3])))).merged()
print(" ".join(str(polygon.num_points()) for polygon in region.each()))
}
    exec $::env(PYTHON_EXE) - $file $layer $datatype << $script
}

# Without the fill the W 1 device left a notch 1.18 um wide between the wells of the W 3 devices
test layout-6.5 {a short PMOS between taller ones on one ring shares a rectangular well} -body {
    set directory [file join $work notch]
    lassign [draw_own notch {
        dict create name notch ports {VDD A G} \
            devices [list \
                [thrsize::cells::pmos MW1 {d A g G s VDD b VDD} 3.0 0.5] \
                [thrsize::cells::pmos MW2 {d A g G s VDD b VDD} 1.0 0.5] \
                [thrsize::cells::pmos MW3 {d A g G s VDD b VDD} 3.0 0.5]] \
            placement {{row tall {MW1 MW2 MW3}}}
    } $directory] code output
    list $code [layer_polygons [file join $directory notch.gds] 64 20]
} -result {0 4}

test layout-6.6 {PMOS on two bulks keep a well each} -body {
    set directory [file join $work wells]
    lassign [draw_own wells {
        dict create name wells ports {VDD T A G} \
            devices [list \
                [thrsize::cells::pmos MW1 {d A g G s VDD b VDD} 3.0 0.5] \
                [thrsize::cells::pmos MW2 {d A g G s T b T} 1.0 0.5] \
                [thrsize::cells::pmos MW3 {d A g G s T b T} 3.0 0.5]] \
            placement {{row tall {MW1 MW2 MW3}}}
    } $directory] code output
    list $code [layer_polygons [file join $directory wells.gds] 64 20]
} -result {0 {4 4}}

# Placement: every device exactly once

proc placed_cell {placement} {
    dict create name small placement $placement devices [lmap name {M1 M2 M3} {dict create name $name}]
}

test layout-7.1 {the comparator places each of its devices exactly once} -body {
    set cell [thrsize::cells::comparator [thrsize::size::load $sizing]]
    thrsize::layout::check_placement $cell
    set names [lmap device [dict get $cell devices] {dict get $device name}]
    set placed [thrsize::layout::placed [dict get $cell placement]]
    list [expr {[llength $placed] == [llength $names]}] [expr {[lsort $placed] eq [lsort $names]}] \
        [expr {[llength [lsort -unique $placed]] == [llength $placed]}]
} -result {1 1 1}

test layout-7.2 {a placement that leaves a device out fails} -body {
    thrsize::layout::check_placement [placed_cell {{row a {M1 M3}}}]
} -returnCodes error -result {small: devices not placed: M2}

test layout-7.3 {a device placed in two rows fails} -body {
    thrsize::layout::check_placement [placed_cell {{row a {M1 M2}} {row b {M3 M1}}}]
} -returnCodes error -result {small: device M1 is placed twice}

test layout-7.4 {a device placed twice in one row fails} -body {
    thrsize::layout::check_placement [placed_cell {{row a {M1 M2 M3 M2}}}]
} -returnCodes error -result {small: device M2 is placed twice}

test layout-7.5 {a placement that names an unknown device fails} -body {
    thrsize::layout::check_placement [placed_cell {{row a {M1 M2 M3 M4}}}]
} -returnCodes error -result {small: placement names unknown device M4}

test layout-7.6 {an unknown placement item fails} -body {
    thrsize::layout::check_placement [placed_cell {{column a {M1 M2 M3}}}]
} -returnCodes error -result {unknown placement item 'column'}

test layout-7.7 {units, the devices at an array's pads, blocks and grids all count as placed} -body {
    thrsize::layout::placed {{array ct {{C1 C2} {C3 C4}} devices {B0 {M1 M2}}} {block pnp XARR} {grid q {{Q1}} ring VSS} {string r {R1 R2}}}
} -result {C1 C2 C3 C4 M1 M2 XARR Q1 R1 R2}

test layout-7.8 {a cell that leaves a device out is not drawn} -body {
    set directory [file join $work unplaced]
    lassign [draw_own unplaced {
        dict create name unplaced ports {VDD A G} \
            devices [list \
                [thrsize::cells::pmos MW1 {d A g G s VDD b VDD} 1.0 0.5] \
                [thrsize::cells::pmos MW2 {d A g G s VDD b VDD} 1.0 0.5]] \
            placement {{row r {MW1}}}
    } $directory] code output
    list $code [string match {*unplaced: devices not placed: MW2*} $output] [file exists [file join $directory unplaced.gds]]
} -result {1 1 0}

cleanupTests
