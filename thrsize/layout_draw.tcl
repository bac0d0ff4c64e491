# Layout writer, the part that runs inside Magic

namespace eval thrsize::layout {
    # Routing and spacing, um. In a MiM array, metal3 of another net keeps
    # 1.34 um from a capm (Magic's capm.11), which sets the gap between plates
    # and the height of the pads, and the tab under each plate takes via cuts
    # 0.14 um clear of its capm.
    variable rules {
        wire           0.2
        track          0.4
        track_pitch    0.7
        track_overhang 0.25
        trunk          0.4
        trunk_pitch    0.8
        m2_space       0.14
        via2_pitch     0.5
        jog            0.45
        margin         0.5
        lead_space     0.6
        band_gap       3.0
        item_gap       3.0
        device_gap     3.0
        ring_space     1.0
        ring_gap       0.8
        ring_width     0.41
        ring_contact   0.17
        strap          0.6
        emitter_offset 1.0
        jumper         0.3
        mim_surround   0.14
        mim_tab        0.45
        mim_cut        0.25
        mim_gap        1.2
        mim_contact    0.32
        mim_inset      0.1
        mim_cover      0.005
        mim_margin     1.2
        mim_strap      0.3
        mim_pad        1.6
        mim_landing    0.8
        via2_reach     0.19
    }

    # Layers of a generated cell that carry local interconnect or metal1
    variable li_layers {locali viali polycont ndiffc pdiffc mvndiffc mvpdiffc
        psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont xpolycontact}
    variable m1_layers {metal1 viali}

    # Kinds whose neighbours on one bulk net share a side of the guard ring.
    # The well of a PMOS must run on unbroken. NMOS rings stay apart, because
    # their drains would come closer than the HV implant spacing.
    variable shared_rings {pfet res}

    # Cut sizes that the kit's via procedures accept
    variable cuts {
        mcon {0.17 mcon_draw}
        via1 {0.26 via1_draw}
        via2 {0.28 via2_draw}
        via3 {0.32 via3_draw}
    }
    variable metals {li m1 m2 m3 m4}

    variable generated [dict create]
    variable drawn [dict create]
    variable outdir ""
    variable dry 0
    variable terminals {}
    variable joints {}
}

# Placement items and the channel router
source [file join [file dirname [info script]] layout_place.tcl]
source [file join [file dirname [info script]] layout_route.tcl]

proc thrsize::layout::rule {key} {
    variable rules
    dict get $rules $key
}

# Geometry

proc thrsize::layout::ongrid {value} {
    expr {round($value / 0.005) * 0.005}
}

proc thrsize::layout::um {value} {
    format %.3fum [ongrid $value]
}

proc thrsize::layout::setbox {x0 y0 x1 y1} {
    if {$x0 > $x1} {
        lassign [list $x1 $x0] x0 x1
    }
    if {$y0 > $y1} {
        lassign [list $y1 $y0] y0 y1
    }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
}

proc thrsize::layout::rect {layer x0 y0 x1 y1} {
    variable dry
    if {$dry} {
        return
    }
    setbox $x0 $y0 $x1 $y1
    paint $layer
}

proc thrsize::layout::via {cut x y} {
    variable cuts
    variable dry
    if {$dry} {
        return
    }
    lassign [dict get $cuts $cut] size procedure
    set half [expr {$size / 2.0}]
    set x [ongrid $x]
    set y [ongrid $y]
    setbox [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::$procedure
}

proc thrsize::layout::stack {from to x y} {
    variable metals
    set cuts {mcon via1 via2 via3}
    set top [lsearch $metals $to]
    for {set level [lsearch $metals $from]} {$level < $top} {incr level} {
        via [lindex $cuts $level] $x $y
    }
}

proc thrsize::layout::bounds {rects} {
    lassign [lindex $rects 0] left bottom right top
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set left [expr {min($left, $x0)}]
        set bottom [expr {min($bottom, $y0)}]
        set right [expr {max($right, $x1)}]
        set top [expr {max($top, $y1)}]
    }
    list $left $bottom $right $top
}

proc thrsize::layout::shift {rect dx dy} {
    lassign $rect x0 y0 x1 y1
    list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
}

proc thrsize::layout::centre {rect} {
    lassign $rect x0 y0 x1 y1
    list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
}

proc thrsize::layout::area {rect} {
    lassign $rect x0 y0 x1 y1
    expr {($x1 - $x0) * ($y1 - $y0)}
}

# Distance between two rectangles, zero where they touch or overlap
proc thrsize::layout::distance {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0.0, max($bx0 - $ax1, $ax0 - $bx1))}]
    set dy [expr {max(0.0, max($by0 - $ay1, $ay0 - $by1))}]
    expr {hypot($dx, $dy)}
}

# Generated cells, read back from their .mag files

proc thrsize::layout::read_mag {file} {
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle

    set scale 0.01
    set layer ""
    set raw [dict create]
    set fixed {}
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            dict lappend raw $layer [list $x0 $y0 $x1 $y1]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            set fixed [list $x0 $y0 $x1 $y1]
        }
    }

    set layers [dict create]
    set painted {}
    dict for {layer rects} $raw {
        foreach rect $rects {
            set scaled {}
            foreach value $rect {
                lappend scaled [expr {$value * $scale}]
            }
            dict lappend layers $layer $scaled
            if {$layer ne "checkpaint"} {
                lappend painted $scaled
            }
        }
    }
    if {![llength $painted]} {
        error "no geometry in $file"
    }
    set geometry [dict create file $file layers $layers bbox [bounds $painted]]
    if {[llength $fixed]} {
        set scaled {}
        foreach value $fixed {
            lappend scaled [expr {$value * $scale}]
        }
        dict set geometry fixed $scaled
    }
    return $geometry
}

proc thrsize::layout::shapes {geometry layers} {
    set rects {}
    foreach layer $layers {
        if {[dict exists $geometry layers $layer]} {
            lappend rects {*}[dict get $geometry layers $layer]
        }
    }
    return $rects
}

# Bounding boxes of the connected pieces of a set of rectangles
proc thrsize::layout::components {rects} {
    set count [llength $rects]
    set root {}
    for {set i 0} {$i < $count} {incr i} {
        lappend root $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] bx0 by0 bx1 by1
            if {$ax0 > $bx1 || $bx0 > $ax1 || $ay0 > $by1 || $by0 > $ay1} {
                continue
            }
            set a $i
            while {[lindex $root $a] != $a} {
                set a [lindex $root $a]
            }
            set b $j
            while {[lindex $root $b] != $b} {
                set b [lindex $root $b]
            }
            lset root $a $b
        }
    }

    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set a $i
        while {[lindex $root $a] != $a} {
            set a [lindex $root $a]
        }
        dict lappend groups $a [lindex $rects $i]
    }
    set pieces {}
    dict for {key members} $groups {
        lappend pieces [bounds $members]
    }
    return $pieces
}

# Pieces sorted by their centre along x (index 0) or y (index 1)
proc thrsize::layout::sorted {pieces axis} {
    set keyed {}
    foreach piece $pieces {
        lappend keyed [list [lindex [centre $piece] $axis] $piece]
    }
    set result {}
    foreach pair [lsort -real -index 0 $keyed] {
        lappend result [lindex $pair 1]
    }
    return $result
}

proc thrsize::layout::metal1_pieces {geometry} {
    variable m1_layers
    components [shapes $geometry $m1_layers]
}

# The guard ring is the widest piece of local interconnect
proc thrsize::layout::ring_of {geometry} {
    variable li_layers
    set ring {}
    foreach piece [components [shapes $geometry $li_layers]] {
        if {$ring eq "" || [area $piece] > [area $ring]} {
            set ring $piece
        }
    }
    return $ring
}

# Drain, gate and source of a one-finger MOS, from its metal1
proc thrsize::layout::mos_pins {geometry} {
    set pieces [sorted [metal1_pieces $geometry] 1]
    if {[llength $pieces] != 4} {
        error "[dict get $geometry file]: expected 4 pieces of metal1, found [llength $pieces]"
    }
    lassign [sorted [lrange $pieces 1 2] 0] drain source
    dict create d [centre $drain] g [centre [lindex $pieces 3]] s [centre $source]
}

# Lower and upper end of a resistor strip
proc thrsize::layout::res_ends {geometry} {
    set pieces [sorted [metal1_pieces $geometry] 1]
    if {[llength $pieces] != 2} {
        error "[dict get $geometry file]: expected 2 pieces of metal1, found [llength $pieces]"
    }
    return $pieces
}

# Name of a generated cell, made from the parameters that the writer sets
proc thrsize::layout::cell_name {gencell params} {
    set parts {}
    foreach {key value} $params {
        if {[string is double -strict $value]} {
            set value [format %.12g $value]
        }
        lappend parts $key[string map {. p - m} $value]
    }
    return ${gencell}_[join $parts _]
}

proc thrsize::layout::generate {gencell params parent} {
    variable generated
    variable outdir

    set key [list $outdir $gencell $params]
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
    }
    set parameters [magic::gencell_defaults $gencell sky130 $params]
    set checked [sky130::${gencell}_check $parameters]
    dict for {name value} $params {
        if {[dict get $checked $name] != $value} {
            error "the $gencell generator turns $name $value into [dict get $checked $name]"
        }
    }
    # Magic names a generated cell by a 30-bit hash of its parameter values,
    # and draws over a cell of that name already made in the session. Two
    # sizes of one device can share a hash (pfet W 2.0 and W 3.0 with glc 0),
    # so each cell is renamed at once after the parameters we asked for.
    set made [magic::gencell_makecell sky130::$gencell {*}$checked]
    set def [cell_name $gencell $params]
    cellname rename $made $def
    load $def
    cellname filepath $def $outdir
    save
    load $parent

    set geometry [read_mag [file join $outdir $def.mag]]
    dict set geometry def $def
    dict set generated $key $geometry
    return $geometry
}

proc thrsize::layout::place {def instance x y} {
    variable dry
    if {$dry} {
        return
    }
    setbox $x $y $x $y
    getcell $def child 0um 0um parent [um $x] [um $y]
    identify $instance
}

# Cells

# A cell drawn before in this session is emptied: its instances go by name,
# since Magic selects no subcells by area without a window
proc thrsize::layout::open_cell {name instances} {
    if {[cellname list exists $name] eq "0"} {
        cellname create $name
        load $name
        return
    }
    load $name
    foreach instance [list {*}$instances thrsize_probe] {
        if {[instance list exists $instance] ne ""} {
            select cell $instance
            delete
        }
    }
    select clear
    setbox -10000 -10000 10000 10000
    erase *
    erase labels
}

proc thrsize::layout::draw {name sizing out} {
    variable drawn
    variable outdir
    set drawn [dict create]
    set outdir $out
    draw_cell $name $sizing
}

proc thrsize::layout::draw_cell {name sizing} {
    variable drawn
    variable outdir
    variable dry
    variable terminals
    variable joints

    clear $name $outdir
    set cell [thrsize::cells::$name $sizing]
    check_placement $cell
    set devices [dict create]
    foreach device [dict get $cell devices] {
        dict set devices [dict get $device name] $device
    }

    # Subcells first
    foreach entry [dict get $cell placement] {
        if {[lindex $entry 0] eq "block"} {
            set sub [dict get $devices [lindex $entry 2] cell]
            if {![dict exists $drawn $sub]} {
                draw_cell $sub $sizing
            }
        }
    }

    open_cell $name [dict keys $devices]
    set items {}
    foreach entry [dict get $cell placement] {
        lappend items [measure $entry $devices $name]
    }

    # Bands as wide as the widest item, filled in placement order
    set limit 0.0
    foreach item $items {
        set limit [expr {max($limit, [dict get $item width])}]
    }
    set bands {}
    set band {}
    set used 0.0
    foreach item $items {
        set width [dict get $item width]
        if {[llength $band] && $used + [rule item_gap] + $width > $limit + 1e-6} {
            lappend bands $band
            set band {}
        }
        if {[llength $band]} {
            set used [expr {$used + [rule item_gap] + $width}]
        } else {
            set used $width
        }
        lappend band $item
    }
    lappend bands $band

    # A shielded net runs between tracks of the first two supplies
    set flanks [lrange [supply_nets $devices] 0 1]
    set shielded [expr {[dict exists $cell shielded] ? [dict get $cell shielded] : {}}]
    set lead [expr {[dict exists $cell lead] ? [dict get $cell lead] : {}}]

    # Dry pass for the nets of each channel, then the real one
    set plan {}
    foreach pass {1 0} {
        set dry $pass
        set terminals {}
        set joints {}
        set band_of [dict create]
        set y 0.0
        set tops {}
        set index 0
        foreach band $bands {
            set x 0.0
            set height 0.0
            foreach item $band {
                set first [llength $terminals]
                draw_item $item $x $y
                for {set i $first} {$i < [llength $terminals]} {incr i} {
                    dict set band_of $i $index
                }
                set x [expr {$x + [dict get $item width] + [rule item_gap]}]
                set height [expr {max($height, [dict get $item height])}]
            }
            set top [expr {$y + $height}]
            lappend tops $top
            set count 0
            if {$plan ne "" && [dict exists $slots $index]} {
                set count [slot_count [dict get $slots $index]]
            }
            set y [expr {$top + max([rule band_gap], $count ? 2 * [rule margin] + ($count - 1) * [rule track_pitch] : 0)}]
            incr index
        }
        set plan [route_plan $bands]
        set channels [shield_channels [channel_nets $plan $band_of] $flanks $shielded $lead]
        set slots [channel_slots $channels $plan $band_of $lead]
    }

    # Tracks and trunks
    set tracks [dict create]
    dict for {index nets} $channels {
        set bottom [expr {[lindex $tops $index] + [rule margin]}]
        foreach net $nets {
            dict set tracks $index $net [expr {$bottom + [dict get $slots $index $net] * [rule track_pitch]}]
        }
    }
    set right [expr {$limit + [rule margin] + [rule trunk_pitch] / 2.0}]
    set trunks [dict create]
    set presence [dict create]
    dict for {index nets} $channels {
        foreach net $nets {
            dict lappend presence $net $index
        }
    }
    set joined {}
    dict for {net indices} $presence {
        if {[llength $indices] > 1} {
            lappend joined $net
        }
    }
    foreach net [shield_order $joined $flanks $shielded] {
        dict set trunks $net $right
        set right [expr {$right + [rule trunk_pitch]}]
    }
    route $plan $band_of $tracks $trunks $flanks $shielded

    set pins [label_nets $cell $plan $band_of $tracks]

    # Extent of everything drawn
    set extent [list 0.0 0.0 $limit [lindex $tops end]]
    dict for {index entries} $tracks {
        dict for {net level} $entries {
            set extent [bounds [list $extent [list 0.0 0.0 $limit [expr {$level + [rule track] / 2.0}]]]]
        }
    }
    if {[dict size $trunks]} {
        set extent [bounds [list $extent [list 0.0 0.0 [expr {$right - [rule trunk_pitch] / 2.0}] 0.0]]]
    }

    cellname filepath $name $outdir
    save
    gds write [file join $outdir $name.gds]
    dict set drawn $name [dict create bbox $extent pins $pins]
}

# Labels: a routed net on its first track, a local net on its jumper, a lone
# terminal on a metal2 landing. Ports in the order of the cell.
proc thrsize::layout::label_nets {cell plan band_of tracks} {
    variable terminals
    variable joints
    set ports [dict get $cell ports]
    set pins [dict create]
    set placed [dict create]

    dict for {net groups} $plan {
        if {[llength $groups] > 1} {
            set band ""
            foreach group $groups {
                set index [dict get $band_of [lindex $group 0]]
                if {$band eq "" || $index < $band} {
                    set band $index
                    set route [dict get [lindex $terminals [lindex $group 0]] route]
                }
            }
            set level [dict get $tracks $band $net]
            set half [expr {[rule track] / 2.0}]
            set box [list [expr {$route - $half}] [expr {$level - $half}] [expr {$route + $half}] [expr {$level + $half}]]
            set layer m3
        } else {
            set group [lindex $groups 0]
            set box ""
            foreach entry $joints {
                if {[lindex $entry 0] in $group} {
                    lassign $entry a b layer box
                    break
                }
            }
            if {$box eq ""} {
                set terminal [lindex $terminals [lindex $group 0]]
                set x [dict get $terminal x]
                set y [dict get $terminal y]
                stack [dict get $terminal layer] m2 $x $y
                set half [expr {[rule wire] / 2.0}]
                set box [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
                set layer m2
            }
        }
        setbox {*}$box
        label $net c $layer
        dict set placed $net [list $box $layer]
    }

    set index 1
    foreach port $ports {
        if {![dict exists $placed $port]} {
            error "[dict get $cell name]: port $port reaches no device"
        }
        lassign [dict get $placed $port] box layer
        setbox {*}$box
        port make $index
        dict set pins $port [list {*}[centre $box] $layer]
        incr index
    }
    return $pins
}
