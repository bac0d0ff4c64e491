# Device constructors shared by the cells

proc thrsize::cells::pmos {name pins w l args} {
    dict create name $name kind pfet w $w l $l nf 1 pins $pins {*}$args
}

proc thrsize::cells::nmos {name pins w l args} {
    dict create name $name kind nfet w $w l $l nf 1 pins $pins {*}$args
}

proc thrsize::cells::resistor {name pins l args} {
    dict create name $name kind res l $l pins $pins {*}$args
}

proc thrsize::cells::capacitor {name pins w l args} {
    dict create name $name kind cap w $w l $l pins $pins {*}$args
}

# A resistor of equal unit strips in series from one net to another, with a
# dummy strip at each end. Returns its devices and its placement entry.
proc thrsize::cells::unit_string {string from to units length} {
    set prefix [string toupper $string]
    set dummy {p VSS m VSS b VSS}
    set devices [list [resistor ${prefix}_X1 $dummy $length dummy 1]]
    set members [list ${prefix}_X1]
    set net $from
    for {set i 1} {$i <= $units} {incr i} {
        set next [expr {$i == $units ? $to : "${prefix}_n$i"}]
        lappend devices [resistor ${prefix}_$i [list p $net m $next b VSS] $length]
        lappend members ${prefix}_$i
        set net $next
    }
    lappend devices [resistor ${prefix}_X2 $dummy $length dummy 1]
    lappend members ${prefix}_X2
    dict create devices $devices placement [list string $string $members]
}

# A long resistor as several strings of at most `most` strips, in series
proc thrsize::cells::folded_string {string from to units length most} {
    set count [expr {($units + $most - 1) / $most}]
    set devices {}
    set placement {}
    set net $from
    set left $units
    for {set part 1} {$part <= $count} {incr part} {
        set share [expr {$left / ($count - $part + 1)}]
        set next [expr {$part == $count ? $to : "[string toupper $string]_j$part"}]
        set built [unit_string $string$part $net $next $share $length]
        lappend devices {*}[dict get $built devices]
        lappend placement [dict get $built placement]
        set net $next
        incr left -$share
    }
    dict create devices $devices placement $placement
}
