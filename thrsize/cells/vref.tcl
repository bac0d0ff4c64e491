# Reference: a mirror copy of I into VREF, R_A in series with Q3, and R_B to VSS

proc thrsize::cells::vref {sizing} {
    set devices {}
    dict with sizing {}

    # mirror copies on PG, dummies at the ends
    set dummy {d VDD g VDD s VDD b VDD}
    lappend devices [pmos MVX1 $dummy $mirror_w $mirror_l dummy 1]
    set row MVX1
    for {set i 1} {$i <= $vref_units} {incr i} {
        lappend devices [pmos MV$i {d VREF g PG s VDD b VDD} $mirror_w $mirror_l]
        lappend row MV$i
    }
    lappend devices [pmos MVX2 $dummy $mirror_w $mirror_l dummy 1]
    lappend row MVX2

    # R_A and R_B in the core's unit strips
    set strings {}
    foreach {string from to units} [list ra VREF QE $ra_units rb VREF VSS $rb_units] {
        set built [folded_string $string $from $to $units $r1_l $string_units]
        lappend devices {*}[dict get $built devices]
        lappend strings {*}[dict get $built placement]
    }

    lappend devices [dict create name Q3 kind pnp pins {c VSS b VSS e QE}]

    # PG is held at VDD in power-down, so the mirror is off and R_B takes VREF to VSS
    dict create \
        name vref \
        ports {VDD VSS PG VREF} \
        devices $devices \
        shielded {VREF} \
        placement [list \
            {grid pnp {{Q3}} ring VSS} \
            {*}$strings \
            [list row mirror $row]]
}
