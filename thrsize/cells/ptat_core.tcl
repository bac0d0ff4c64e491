# PTAT core: PNP pair, R1 and the optional CTAT legs, two-stage OTA, PMOS mirror,
# start-up and power-down

proc thrsize::cells::ptat_core {sizing} {
    set devices {}
    dict with sizing {}

    # PMOS mirror, ABCBA with a dummy at each end
    set mirror {d VDD g VDD s VDD b VDD}
    lappend devices [pmos MPX1 $mirror $mirror_w $mirror_l dummy 1]
    lappend devices [pmos MP1A {d EA g PG s VDD b VDD} $mirror_w $mirror_l]
    lappend devices [pmos MP2A {d EB g PG s VDD b VDD} $mirror_w $mirror_l]
    lappend devices [pmos MP3 {d VS g PG s VDD b VDD} $mirror_w $mirror_l]
    lappend devices [pmos MP2B {d EB g PG s VDD b VDD} $mirror_w $mirror_l]
    lappend devices [pmos MP1B {d EA g PG s VDD b VDD} $mirror_w $mirror_l]
    lappend devices [pmos MPX2 $mirror $mirror_w $mirror_l dummy 1]

    # OTA first stage, input pair as ABBA
    lappend devices [pmos MTAIL {d T g PDB s VDD b VDD} $tail_w $tail_l]
    lappend devices [pmos MIN1A {d Y g EA s T b VDD} $pair_w $pair_l]
    lappend devices [pmos MIN2A {d X g EB s T b VDD} $pair_w $pair_l]
    lappend devices [pmos MIN2B {d X g EB s T b VDD} $pair_w $pair_l]
    lappend devices [pmos MIN1B {d Y g EA s T b VDD} $pair_w $pair_l]
    lappend devices [nmos MNL1 {d Y g Y s VSS b VSS} $load_w $load_l]
    lappend devices [nmos MNL2 {d X g Y s VSS b VSS} $load_w $load_l]

    # OTA second stage into the mirror diode. The other cells' mirror gates load PG
    # with about 1 pF, which brings PG's pole down near the loop's crossover, so the
    # compensation on X is sized for that load and not for the core's own.
    lappend devices [nmos MN2 {d PG g X s VSS b VSS} $stage2_w $stage2_l]
    lappend devices [pmos MPDA {d PG g PG s VDD b VDD} $mirror_w $mirror_l]
    lappend devices [pmos MPDB {d PG g PG s VDD b VDD} $mirror_w $mirror_l]
    set compensation {}
    for {set i 1} {$i <= $comp_units} {incr i} {
        lappend devices [pmos MCC$i {d VDD g X s VDD b VDD} $comp_w $comp_l]
        lappend compensation MCC$i
    }

    # start-up: the kick pulls the OTA diode low until the sense copy clears the threshold
    lappend devices [nmos MS {d SU g VS s VSS b VSS} $sense_w $sense_l]
    lappend devices [pmos MPU {d SU g PDB s VDD b VDD} $pullup_w $pullup_l]
    lappend devices [nmos MNK {d Y g SU s VSS b VSS} $kick_w $kick_l]

    # Power-down. With PWRUP low, MNI is the one switch that is off with the whole
    # supply across it (PDB at VDD), so it takes the longer hold_l against leakage.
    # The others are on and hold no voltage.
    lappend devices [pmos MPI {d PDB g PWRUP s VDD b VDD} $switch_w $switch_l]
    lappend devices [nmos MNI {d PDB g PWRUP s VSS b VSS} $switch_w $hold_l]
    lappend devices [pmos MPG {d PG g PWRUP s VDD b VDD} $switch_w $switch_l]
    lappend devices [nmos MNX {d X g PDB s VSS b VSS} $switch_w $switch_l]
    lappend devices [nmos MNS {d SU g PDB s VSS b VSS} $switch_w $switch_l]

    # resistors as unit strips, dummies at the ends of each string
    set strings {}
    foreach {string from to units length} [list \
            r1 EB EC $r1_units $r1_l \
            r3a EA VSS $r3_units $r3_l \
            r3b EB VSS $r3_units $r3_l \
            rs VS VSS $rs_units $r3_l] {
        if {$units == 0} {
            continue
        }
        set built [unit_string $string $from $to $units $length]
        lappend devices {*}[dict get $built devices]
        lappend strings [dict get $built placement]
    }

    lappend devices [dict create name XARR kind cell cell pnp_array pins {E1 EA E8 EC VSS VSS}]

    # VS falls by about 1.3 V after the kick, so it is routed between supply
    # tracks, away from EB, Y and PG
    dict create \
        name ptat_core \
        ports {VDD VSS PWRUP PG} \
        devices $devices \
        shielded {VS} \
        placement [list \
            {block pnp XARR} \
            {*}$strings \
            {row nmos {MNL1 MNL2 MN2 MS MNK MNI MNX MNS}} \
            [list row ota [list MTAIL MIN1A MIN2A MIN2B MIN1B MPDA MPDB {*}$compensation]] \
            {row mirror {MPX1 MP1A MP2A MP3 MP2B MP1B MPX2 MPU MPI MPG}}]
}
