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
        lappend devices [nmos MT$bit [list d RAMP g TRIM$bit s B$bit b VSS] [format %.2f $width] $trim_switch_l]
        lappend switches MT$bit
    }

    # An off bank's plate would float, so PDB ties each to VSS in power-down. The
    # clamps see the ramp while their bit is on, so they take hold_l too.
    set clamps {}
    for {set bit 0} {$bit < $trim_bits} {incr bit} {
        lappend devices [nmos MZ$bit [list d B$bit g PDB s VSS b VSS] 0.42 $hold_l]
        lappend clamps MZ$bit
    }

    # MiM units, top plates on VSS: the fixed part, then the bank from its top bit down
    set units {}
    for {set i 1} {$i <= $ct_fixed_units} {incr i} {
        lappend devices [capacitor CF$i {c0 VSS c1 RAMP} $mim_w $mim_l]
        lappend units CF$i
    }
    for {set bit [expr {$trim_bits - 1}]} {$bit >= 0} {incr bit -1} {
        for {set i 1} {$i <= (1 << $bit)} {incr i} {
            lappend devices [capacitor CB${bit}_$i [list c0 VSS c1 B$bit] $mim_w $mim_l]
            lappend units CB${bit}_$i
        }
    }
    set array [mim_array $units $mim_columns]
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

    set trims [lmap bit [lsort -integer [lmap name $switches {string range $name 2 end}]] {string cat TRIM $bit}]
    dict create \
        name ramp \
        ports [list VDD VSS PWRUP PG RST {*}$trims RAMP] \
        devices $devices \
        shielded {PG VC RAMP} \
        placement [list \
            [list array ct $array] \
            [list row nmos [list MNB MNC MNP MND MRS {*}$switches]] \
            [list row clamps $clamps] \
            [list row cascode [list {*}$cascodes MPP]] \
            [list row mirror $mirror]]
}

# Rows of unit names, the first units in the middle rows and the rest in rows
# that alternate above and below, inside a ring of dummies (empty names)
proc thrsize::cells::mim_array {units columns} {
    set count [expr {([llength $units] + $columns - 1) / $columns}]
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        set offset [expr {($i + 1) / 2}]
        lappend order [expr {$count / 2 + ($i % 2 ? -$offset : $offset)}]
    }
    set rows [lrepeat $count {}]
    set next 0
    foreach index $order {
        set row [lrange $units $next [expr {$next + $columns - 1}]]
        incr next $columns
        while {[llength $row] < $columns} {
            lappend row ""
        }
        lset rows $index [list "" {*}$row ""]
    }
    set edge [lrepeat [expr {$columns + 2}] ""]
    list $edge {*}$rows $edge
}
