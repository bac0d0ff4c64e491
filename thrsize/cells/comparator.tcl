# Comparator, reset pulse and toggle stage

proc thrsize::cells::comparator {sizing} {
    set devices {}
    dict with sizing {}
    set n $logic_w
    set l $logic_l

    # Power-down. PD is high with PWRUP low, and MND then holds the whole supply.
    lappend devices [pmos MPD {d PD g PWRUP s VDD b VDD} [expr {2 * $n}] $l]
    lappend devices [nmos MND {d PD g PWRUP s VSS b VSS} [expr {2 * $n}] $hold_l]

    # tail copies on PG, dummies at the ends
    set dummy {d VDD g VDD s VDD b VDD}
    lappend devices [pmos MTX1 $dummy $cmp_tail_w $cmp_tail_l dummy 1]
    set tail MTX1
    for {set i 1} {$i <= $cmp_tail_units} {incr i} {
        lappend devices [pmos MT$i {d T g PG s VDD b VDD} $cmp_tail_w $cmp_tail_l]
        lappend tail MT$i
    }
    lappend devices [pmos MTX2 $dummy $cmp_tail_w $cmp_tail_l dummy 1]
    lappend tail MTX2

    # PMOS pair as ABBA in its own well on T. With the wells on VDD the body
    # effect took most of the tail's headroom at slow_cold.
    set pair {d T g T s T b T}
    lappend devices [pmos MIX1 $pair $cmp_pair_w $cmp_pair_l dummy 1]
    lappend devices [pmos MI1A {d A g RAMP s T b T} $cmp_pair_w $cmp_pair_l]
    lappend devices [pmos MI2A {d B g VREF s T b T} $cmp_pair_w $cmp_pair_l]
    lappend devices [pmos MI2B {d B g VREF s T b T} $cmp_pair_w $cmp_pair_l]
    lappend devices [pmos MI1B {d A g RAMP s T b T} $cmp_pair_w $cmp_pair_l]
    lappend devices [pmos MIX2 $pair $cmp_pair_w $cmp_pair_l dummy 1]

    # The diode sits on the VREF side, so T stays at VREF plus one VSG while the
    # ramp runs and resets. On the ramp side, T followed RAMP and kicked VREF.
    lappend devices [nmos MLB {d B g B s VSS b VSS} $cmp_load_w $cmp_load_l]
    lappend devices [nmos MLA {d A g B s VSS b VSS} $cmp_load_w $cmp_load_l]

    # VREF has only some tens of femtofarads of its own, and the pair's gate charge
    # moved it by 5 mV as the ramp crossed. Gate capacitors on VREF hold the kick
    # under 1 mV at every corner of the extracted loop.
    set filters {}
    for {set i 1} {$i <= $cmp_filter_units} {incr i} {
        lappend devices [nmos MCF$i {d VSS g VREF s VSS b VSS} $cmp_filter_w $cmp_filter_l]
        lappend filters MCF$i
    }

    # Second stage against its own copies on PG. The sink is weaker than the
    # loads, so C trips with A well above B, near where A already is at the
    # crossing, rather than after A has come down to B. It must still hold C
    # well under the CB trip with A at rest, which is lowest at fast_hot with
    # VREF at the bottom of its range.
    set sink {}
    for {set i 1} {$i <= $cmp_sink_units} {incr i} {
        lappend devices [nmos MN2$i {d C g A s VSS b VSS} $cmp_sink_w $cmp_sink_l]
        lappend sink MN2$i
    }
    lappend devices [pmos MSX1 $dummy $cmp_stage_w $cmp_tail_l dummy 1]
    set stage MSX1
    for {set i 1} {$i <= $cmp_stage_units} {incr i} {
        lappend devices [pmos MS$i {d C g PG s VDD b VDD} $cmp_stage_w $cmp_tail_l]
        lappend stage MS$i
    }
    lappend devices [pmos MSX2 $dummy $cmp_stage_w $cmp_tail_l dummy 1]
    lappend stage MSX2

    # PG is at VDD in power-down, so A and C are held low here
    lappend devices [nmos MCA {d A g PD s VSS b VSS} $n $l]
    lappend devices [nmos MCC {d C g PD s VSS b VSS} $n $l]

    # CMP is high while RAMP is above VREF. CB trips low, so that C rises only
    # part of the way at the stage's current.
    lappend devices {*}[inverter CB C CB $cb_p_w $cb_n_w $l]
    lappend devices {*}[inverter CM CB CMP [expr {4 * $n}] [expr {2 * $n}] $l]

    # Reset pulse. Q rises with CMP, falls when D follows it through the delay
    # chain and rises again from its own end for as long as CMP stays high.
    lappend devices {*}[nor N1 {CMP Q} N1 $n $l]
    lappend devices {*}[nor NQ {D PD N1} Q $pulse_w $l]
    set net Q
    set pulse {N1 NQ}
    set lead {C A CB CMP N1 Q RSTB RST}
    for {set i 1} {$i <= $delay_stages} {incr i} {
        set next [expr {$i == $delay_stages ? "D" : "D$i"}]
        lappend devices {*}[inverter DL$i $net $next [expr {2 * $delay_w}] $delay_w $delay_l]
        lappend pulse DL$i
        lappend lead $next
        set net $next
    }

    # reset driver
    lappend devices {*}[inverter RB Q RSTB [expr {2 * $pulse_w}] $pulse_w $l]
    lappend devices {*}[inverter RD RSTB RST [expr {2 * $driver_w}] $driver_w $l]

    # Toggle on each reset, a NAND flip-flop with QB fed back to D and PWRUP
    # as its clear. OSC is held low in power-down.
    lappend devices {*}[nand F1 {F4 F2} F1 $n $l]
    lappend devices {*}[nand F2 {F1 PWRUP RST} F2 $n $l]
    lappend devices {*}[nand F3 {F2 RST F4} F3 $n $l]
    lappend devices {*}[nand F4 {F3 PWRUP QB} F4 $n $l]
    lappend devices {*}[nand FQ {F2 QB} QQ $n $l]
    lappend devices {*}[nand FB {QQ PWRUP F3} QB $n $l]
    lappend devices {*}[inverter OI QB OSC [expr {4 * $n}] [expr {2 * $n}] $l]

    # The fast path runs along one row in the order of the signal, top-aligned so
    # that the short devices reach the channel directly, each gate's devices side
    # by side. The toggle follows with the gates on RST first. The VREF capacitors
    # sit beside the pair, since a VREF track out to the trunks ran over the toggle
    # and took its switching into VREF.
    set gates [list CB CM N1 NQ RB RD {*}[lrange $pulse 2 end] F3 F2 F1 F4 FQ FB OI]
    set fast [list {*}$tail {*}$filters MIX1 MI1A MI2A MI2B MI1B MIX2 MLB MLA MCA {*}$sink MCC {*}$stage \
        {*}[interleave $devices $gates P]]
    set placement [list \
        [list row fast $fast align top] \
        [list row power {MND MPD}]]

    dict create \
        name comparator \
        ports {VDD VSS PWRUP PG VREF RAMP RST OSC} \
        devices $devices \
        shielded {PG VREF RAMP} \
        lead $lead \
        placement $placement
}

# Devices of a side (N or P) of the named gates, gate by gate in input order
proc thrsize::cells::gate_devices {devices side gates} {
    set names [lmap device $devices {dict get $device name}]
    set result {}
    foreach gate $gates {
        set found [lsearch -all -inline -regexp $names "^M$side$gate\\d*\$"]
        if {![llength $found]} {
            error "no devices of gate $gate"
        }
        lappend result {*}$found
    }
    return $result
}

# Devices of the named gates, each gate's two sides side by side, starting each
# gate with the side that the gate before it ended on
proc thrsize::cells::interleave {devices gates side} {
    set result {}
    foreach gate $gates {
        set other [expr {$side eq "P" ? "N" : "P"}]
        lappend result {*}[gate_devices $devices $side [list $gate]] {*}[gate_devices $devices $other [list $gate]]
        set side $other
    }
    return $result
}

# Static CMOS gates. The pull-up or pull-down stack runs from the supply to
# the output in the order of the inputs.
proc thrsize::cells::inverter {name in out pw nw l} {
    list \
        [pmos MP$name [list d $out g $in s VDD b VDD] $pw $l] \
        [nmos MN$name [list d $out g $in s VSS b VSS] $nw $l]
}

proc thrsize::cells::nor {name inputs out nw l} {
    set count [llength $inputs]
    set pw [expr {2 * $count * $nw}]
    set devices {}
    set net VDD
    set index 0
    foreach input $inputs {
        incr index
        set next [expr {$index == $count ? $out : "${name}_p$index"}]
        lappend devices [pmos MP$name$index [list d $next g $input s $net b VDD] $pw $l]
        lappend devices [nmos MN$name$index [list d $out g $input s VSS b VSS] $nw $l]
        set net $next
    }
    return $devices
}

proc thrsize::cells::nand {name inputs out nw l} {
    set count [llength $inputs]
    set pw [expr {2 * $nw}]
    set devices {}
    set net VSS
    set index 0
    foreach input $inputs {
        incr index
        set next [expr {$index == $count ? $out : "${name}_n$index"}]
        lappend devices [pmos MP$name$index [list d $out g $input s VDD b VDD] $pw $l]
        lappend devices [nmos MN$name$index [list d $next g $input s $net b VSS] [expr {$count * $nw}] $l]
        set net $next
    }
    return $devices
}
