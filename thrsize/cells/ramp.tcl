# Ramp: the cascoded charging mirror, C_T with its binary-weighted trim bank,
# the reset switch and the power-down clamps

proc thrsize::cells::ramp {sizing} {
    set devices {}
    dict with sizing {}

    # mirror copies on PG with the cascode bias unit in the middle, dummies at the ends
    set dummy {d VDD g VDD s VDD b VDD}
    set half [expr {$ramp_units / 2}]
    lappend devices [pmos MRX1 $dummy $mirror_w $mirror_l dummy 1]
    set mirror MRX1
    set cascodes {}
    for {set i 1} {$i <= $ramp_units} {incr i} {
        if {$i == $half + 1} {
            lappend devices [pmos MB {d VC g PG s VDD b VDD} $mirror_w $mirror_l]
            lappend mirror MB
        }
        lappend devices [pmos MR$i {d RC g PG s VDD b VDD} $mirror_w $mirror_l]
        lappend mirror MR$i
    }
    lappend devices [pmos MRX2 $dummy $mirror_w $mirror_l dummy 1]
    lappend mirror MRX2

    # One cascode a mirror unit keeps the reset edge on RAMP off PG. Its gate sits
    # on a diode fed by the bias unit.
    lappend devices [pmos MCX1 $dummy $cascode_w $cascode_l dummy 1]
    set cascodes MCX1
    for {set i 1} {$i <= $ramp_units} {incr i} {
        lappend devices [pmos MC$i {d RAMP g VC s RC b VDD} $cascode_w $cascode_l]
        lappend cascodes MC$i
    }
    lappend devices [pmos MCX2 $dummy $cascode_w $cascode_l dummy 1]
    lappend cascodes MCX2
    lappend devices [nmos MNB {d VC g VC s VSS b VSS} $bias_w $bias_l]

    # reset across C_T
    lappend devices [nmos MRS {d RAMP g RST s VSS b VSS} $reset_w $reset_l]

    # Power-down. PDB comes from a local inverter. MNP holds the whole supply
    # with PWRUP low and MND up to VREF while running, so both take hold_l.
    lappend devices [pmos MPP {d PDB g PWRUP s VDD b VDD} $switch_w $switch_l]
    lappend devices [nmos MNP {d PDB g PWRUP s VSS b VSS} $switch_w $hold_l]
    lappend devices [nmos MNC {d VC g PDB s VSS b VSS} $switch_w $switch_l]
    lappend devices [nmos MND {d RAMP g PDB s VSS b VSS} $switch_w $hold_l]

    # Trim switches join each bank to RAMP, widths in proportion to the bank down to
    # the kit's least. With the switches on the VSS side, an off bank stayed on RAMP
    # through its node's own capacitance, so the small bits weighed far less than their
    # units and the step at code 32 was five units.
    set switches {}
    for {set bit 0} {$bit < $trim_bits} {incr bit} {
        set width [expr {max(0.42, $trim_switch_w * (1 << $bit) / double(1 << ($trim_bits - 1)))}]
        lappend devices [nmos MT$bit [list d B$bit g TRIM$bit s RAMP b VSS] [format %.2f $width] $trim_switch_l]
        lappend switches MT$bit
    }

    # An off bank's plate would float, so PDB ties each to VSS in power-down. The
    # clamps see the ramp while their bit is on, so they take hold_l too.
    set clamps {}
    for {set bit 0} {$bit < $trim_bits} {incr bit} {
        lappend devices [nmos MZ$bit [list d VSS g PDB s B$bit b VSS] 0.42 $hold_l]
        lappend clamps MZ$bit
    }

    # MiM units, top plates on VSS: the fixed part and the bank bit by bit
    set fixed {}
    for {set i 1} {$i <= $ct_fixed_units} {incr i} {
        lappend devices [capacitor CF$i {c0 VSS c1 RAMP} $mim_w $mim_l]
        lappend fixed CF$i
    }
    set banks {}
    for {set bit 0} {$bit < $trim_bits} {incr bit} {
        set bank {}
        for {set i 1} {$i <= (1 << $bit)} {incr i} {
            lappend devices [capacitor CB${bit}_$i [list c0 VSS c1 B$bit] $mim_w $mim_l]
            lappend bank CB${bit}_$i
        }
        lappend banks $bank
    }
    set array [ct_array $fixed $banks $mim_columns]
    set count 0
    foreach row $array {
        foreach name $row {
            if {$name eq ""} {
                incr count
                lappend devices [capacitor CX$count {c0 VSS c1 VSS} $mim_w $mim_l dummy 1]
            }
        }
    }
    set count 0
    set array [lmap row $array {
        lmap name $row {
            if {$name ne ""} {
                set name
            } else {
                incr count
                string cat CX $count
            }
        }
    }]

    # Each bank's clamp and switch stand over its pad at the top of the array,
    # so that a bank node is its plates and a short wire. Routed through the
    # channels, the bank nets ran side by side across the cell and each carried
    # two to ten units of wiring. Drain and source are named so that the clamp
    # below reaches its bank on its right and the switch on its left, which
    # keeps the risers of both clear of each other.
    set stacks {}
    foreach switch $switches clamp $clamps {
        lappend stacks B[string range $switch 2 end] [list $clamp $switch]
    }

    set trims [lmap bit [lsort -integer [lmap name $switches {string range $name 2 end}]] {string cat TRIM $bit}]
    dict create \
        name ramp \
        ports [list VDD VSS PWRUP PG RST {*}$trims RAMP] \
        devices $devices \
        shielded {PG VC RAMP} \
        placement [list \
            [list array ct $array devices $stacks] \
            [list row nmos {MNB MNC MNP MND MRS}] \
            [list row cascode [list {*}$cascodes MPP]] \
            [list row mirror $mirror]]
}

# Rows of unit names inside a ring of dummies (empty names). A bit of at least
# 2^m units, for the largest 2^m within the columns, takes whole rows of 2^m
# below the top row, where the smaller bits share one row. Bit 0 leads the top
# row and the largest of the smaller bits follows it, which leaves the bits to
# its right room for their switches over their own plates. A dummy before bit 0
# keeps its switch clear of the track that the dummies of the left side need.
# The fixed units fill the rest of each row and then rows of their own,
# right-aligned.
proc thrsize::cells::ct_array {fixed banks columns} {
    set width 1
    while {2 * $width <= $columns && 2 * $width <= [llength [lindex $banks end]]} {
        set width [expr {2 * $width}]
    }
    set small {}
    set large {}
    foreach bank $banks {
        if {[llength $bank] < $width} {
            lappend small $bank
        } else {
            lappend large $bank
        }
    }
    if {[llength $small] > 2} {
        set small [list [lindex $small 0] [lindex $small end] {*}[lrange $small 1 end-1]]
    }

    set rows [list [concat {*}$small]]
    if {[llength [lindex $rows 0]] < $columns} {
        lset rows 0 [list "" {*}[lindex $rows 0]]
    }
    foreach bank $large {
        for {set start 0} {$start < [llength $bank]} {incr start $width} {
            lappend rows [lrange $bank $start [expr {$start + $width - 1}]]
        }
    }
    set rows [lmap row $rows {
        set room [expr {$columns - [llength $row]}]
        set row [concat $row [lrange $fixed 0 [expr {$room - 1}]]]
        set fixed [lrange $fixed $room end]
        concat $row [lrepeat [expr {$columns - [llength $row]}] ""]
    }]
    while {[llength $fixed]} {
        set row [lrange $fixed 0 [expr {$columns - 1}]]
        set fixed [lrange $fixed $columns end]
        lappend rows [concat [lrepeat [expr {$columns - [llength $row]}] ""] $row]
    }

    set edge [lrepeat [expr {$columns + 2}] ""]
    list $edge {*}[lmap row $rows {list "" {*}$row ""}] $edge
}
