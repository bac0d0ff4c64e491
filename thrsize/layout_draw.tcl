# Layout writer, the part that runs inside Magic

namespace eval thrsize::layout {
    # Routing and spacing, um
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
    set def [magic::gencell_makecell sky130::$gencell {*}$checked]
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

# Terminals and the local joints between them

proc thrsize::layout::terminal {net x y layer {route ""}} {
    variable terminals
    set x [ongrid $x]
    set y [ongrid $y]
    set route [ongrid [expr {$route eq "" ? $x : $route}]]
    lappend terminals [dict create net $net x $x y $y layer $layer route $route]
    expr {[llength $terminals] - 1}
}

proc thrsize::layout::joint {first second layer box} {
    variable joints
    lappend joints [list $first $second $layer $box]
}

# Groups of terminals that local joints connect, as lists of indices
proc thrsize::layout::connected {} {
    variable terminals
    variable joints
    set root {}
    for {set i 0} {$i < [llength $terminals]} {incr i} {
        lappend root $i
    }
    foreach entry $joints {
        lassign $entry a b
        while {[lindex $root $a] != $a} {
            set a [lindex $root $a]
        }
        while {[lindex $root $b] != $b} {
            set b [lindex $root $b]
        }
        lset root $a $b
    }
    set groups [dict create]
    for {set i 0} {$i < [llength $terminals]} {incr i} {
        set a $i
        while {[lindex $root $a] != $a} {
            set a [lindex $root $a]
        }
        dict lappend groups $a $i
    }
    dict values $groups
}

# Placement items, measured with their lower left corner at the origin

proc thrsize::layout::measure {entry devices parent} {
    set kind [lindex $entry 0]
    switch $kind {
        row - string {
            set item [measure_line [lindex $entry 2] $devices $parent]
        }
        block {
            set item [measure_block [dict get $devices [lindex $entry 2]]]
        }
        grid {
            set item [measure_grid [lindex $entry 2] [dict get [lrange $entry 3 end] ring] $devices]
        }
        default {
            error "unknown placement item '$kind'"
        }
    }
    dict set item kind $kind
    return $item
}

proc thrsize::layout::measure_line {names devices parent} {
    variable shared_rings
    set parts {}
    set x 0.0
    set previous ""
    set extents {}
    foreach name $names {
        set device [dict get $devices $name]
        set kind [dict get $device kind]
        set bulk [dict get $device pins b]
        set shared [expr {$previous ne "" && $bulk eq $previous && $kind in $shared_rings}]
        switch $kind {
            pfet - nfet {
                if {[dict get $device nf] != 1} {
                    error "$name: only one finger is drawn"
                }
                set params [list w [dict get $device w] l [dict get $device l] nf 1 guard 1]
            }
            res {
                set params [list w [thrsize::kit::device res width] l [dict get $device l] nx 1 guard 1]
            }
            default {
                error "$name: a $kind has no place in a row or string"
            }
        }

        # A shared ring side keeps the contacts of the device on its left
        if {$shared} {
            lappend params glc 0
        }
        set geometry [generate [thrsize::kit::device $kind gencell] $params $parent]

        if {$previous ne "" && $bulk ne $previous} {
            set x [expr {$x + [rule device_gap]}]
        } elseif {$previous ne "" && !$shared} {
            set x [expr {$x + [rule ring_space]}]
        }
        lassign [dict get $geometry fixed] fx0 fy0 fx1 fy1
        set origin [list [expr {$x - $fx0}] [expr {-$fy0}]]
        lappend parts [dict create device $device geometry $geometry origin $origin \
            first [expr {!$shared}]]
        lappend extents [shift [dict get $geometry bbox] {*}$origin]
        set x [expr {$x + $fx1 - $fx0}]
        set previous $bulk
    }

    lassign [bounds $extents] x0 y0 x1 y1
    set moved {}
    foreach part $parts {
        lassign [dict get $part origin] dx dy
        dict set part origin [list [expr {$dx - $x0}] [expr {$dy - $y0}]]
        lappend moved $part
    }
    dict create parts $moved width [expr {$x1 - $x0}] height [expr {$y1 - $y0}]
}

proc thrsize::layout::measure_block {device} {
    variable drawn
    set cell [dict get $device cell]
    lassign [dict get $drawn $cell bbox] x0 y0 x1 y1
    dict create device $device cell $cell offset [list $x0 $y0] \
        width [expr {$x1 - $x0}] height [expr {$y1 - $y0}]
}

proc thrsize::layout::measure_grid {rows ring devices} {
    set names [concat {*}$rows]
    set count [llength $rows]
    if {$count % 2 == 0} {
        error "a grid needs an odd number of rows"
    }
    foreach row $rows {
        if {[llength $row] != $count} {
            error "a grid must be square"
        }
    }
    set centre [lindex $rows [expr {$count / 2}] [expr {$count / 2}]]
    set inner [dict get $devices $centre pins e]
    set outer ""
    foreach name $names {
        set pins [dict get $devices $name pins]
        if {[dict get $devices $name kind] ne "pnp"} {
            error "$name: a grid holds only PNPs"
        }
        if {[dict get $pins c] ne $ring || [dict get $pins b] ne $ring} {
            error "$name: collector and base must be on the ring net $ring"
        }
        if {$name eq $centre} {
            continue
        }
        if {$outer eq ""} {
            set outer [dict get $pins e]
        } elseif {[dict get $pins e] ne $outer} {
            error "$name: the outer emitters must share one net"
        }
    }

    # The kit cell that the generator instantiates, found with a probe
    set gencell [thrsize::kit::device pnp gencell]
    set defaults [sky130::${gencell}_defaults]
    setbox 0 0 0 0
    magic::gencell sky130::$gencell thrsize_probe
    set def [instance list celldef thrsize_probe]
    select cell thrsize_probe
    delete
    select clear
    set geometry [read_mag [cellname list filepath $def].mag]

    lassign [dict get $geometry bbox] cx0 cy0 cx1 cy1
    set xstep [dict get $defaults xstep]
    set ystep [dict get $defaults ystep]
    set border [expr {[rule ring_gap] + [rule ring_width]}]
    dict create rows $rows ring $ring centre $centre inner $inner outer $outer \
        gencell $gencell geometry $geometry xstep $xstep ystep $ystep \
        width [expr {($count - 1) * $xstep + $cx1 - $cx0 + 2 * $border}] \
        height [expr {($count - 1) * $ystep + $cy1 - $cy0 + 2 * $border}]
}

# Drawing of the items

proc thrsize::layout::draw_item {item x y} {
    switch [dict get $item kind] {
        row - string {
            draw_line $item $x $y
        }
        block {
            draw_block $item $x $y
        }
        grid {
            draw_grid $item $x $y
        }
    }
}

proc thrsize::layout::draw_line {item x y} {
    set previous ""
    foreach part [dict get $item parts] {
        set device [dict get $part device]
        set geometry [dict get $part geometry]
        set pins [dict get $device pins]
        lassign [dict get $part origin] dx dy
        set ox [expr {$x + $dx}]
        set oy [expr {$y + $dy}]
        place [dict get $geometry def] [dict get $device name] $ox $oy

        # Ring tap through its upper left corner
        if {[dict get $part first]} {
            lassign [ring_of $geometry] rx0 ry0 rx1 ry1
            set half [expr {[rule ring_contact] / 2.0}]
            terminal [dict get $pins b] [expr {$ox + $rx0 + $half}] [expr {$oy + $ry1 - $half}] li
        }

        switch [dict get $device kind] {
            pfet - nfet {
                dict for {pin point} [mos_pins $geometry] {
                    lassign $point px py
                    terminal [dict get $pins $pin] [expr {$ox + $px}] [expr {$oy + $py}] m1
                }
                set previous ""
            }
            res {
                set previous [draw_strip $geometry $pins $ox $oy $previous]
            }
        }
    }
}

# One resistor strip, turned so that a net it shares with the strip before
# sits on the same end, where a jumper joins the two
proc thrsize::layout::draw_strip {geometry pins x y previous} {
    lassign [res_ends $geometry] lower upper
    set ends [list [shift $upper $x $y] [shift $lower $x $y]]
    set nets [list [dict get $pins p] [dict get $pins m]]
    if {$previous ne ""} {
        lassign [dict get $previous nets] above below
        lassign $nets p m
        if {$p ne $above && $m ne $below && ($m eq $above || $p eq $below)} {
            set nets [list $m $p]
        }
    }

    lassign [centre [lindex $ends 0]] ux uy
    lassign [centre [lindex $ends 1]] lx ly
    set ids [list \
        [terminal [lindex $nets 0] $ux $uy m1] \
        [terminal [lindex $nets 1] $lx $ly m1 [expr {$lx + [rule jog]}]]]

    if {$previous ne ""} {
        foreach side {0 1} {
            if {[lindex $nets $side] ne [lindex [dict get $previous nets] $side]} {
                continue
            }
            lassign [lindex [dict get $previous ends] $side] ax0 ay0 ax1 ay1
            lassign [lindex $ends $side] bx0 by0 bx1 by1
            set bottom [expr {max($ay0, $by0)}]
            set top [expr {min($ay1, $by1)}]
            if {$top - $bottom < [rule jumper]} {
                error "strips too far apart in height for a jumper on [lindex $nets $side]"
            }
            set middle [expr {($bottom + $top) / 2.0}]
            set half [expr {[rule jumper] / 2.0}]
            set box [list [lindex [centre [list $ax0 $ay0 $ax1 $ay1]] 0] [expr {$middle - $half}] \
                [lindex [centre [list $bx0 $by0 $bx1 $by1]] 0] [expr {$middle + $half}]]
            rect m1 {*}$box
            joint [lindex [dict get $previous ids] $side] [lindex $ids $side] m1 $box
        }
    }
    dict create nets $nets ends $ends ids $ids
}

proc thrsize::layout::draw_block {item x y} {
    variable drawn
    set device [dict get $item device]
    set cell [dict get $item cell]
    lassign [dict get $item offset] bx0 by0
    set ox [expr {$x - $bx0}]
    set oy [expr {$y - $by0}]
    place $cell [dict get $device name] $ox $oy

    dict for {port pin} [dict get $drawn $cell pins] {
        lassign $pin px py layer
        if {[lsearch {li m1 m2} $layer] < 0} {
            error "$cell: port $port on $layer is out of reach"
        }
        terminal [dict get $device pins $port] [expr {$ox + $px}] [expr {$oy + $py}] $layer
    }
}

# PNP array: the centre emitter escapes on metal2, the outer emitters meet
# on metal3, bases are strapped to collectors, a guard ring goes all round
proc thrsize::layout::draw_grid {item x y} {
    variable dry
    variable li_layers
    set rows [dict get $item rows]
    set count [llength $rows]
    set geometry [dict get $item geometry]
    set xstep [dict get $item xstep]
    set ystep [dict get $item ystep]
    set border [expr {[rule ring_gap] + [rule ring_width]}]
    set width [dict get $item width]
    set height [dict get $item height]
    set offset [rule emitter_offset]
    set strap [expr {[rule strap] / 2.0}]

    # Pieces of the kit cell, largest first
    set pieces [components [shapes $geometry $li_layers]]
    set pieces [lsort -command [list thrsize::layout::by_area] $pieces]
    lassign $pieces collector base
    set plates [metal1_pieces $geometry]
    if {[llength $plates] != 1} {
        error "[dict get $geometry file]: expected one emitter plate"
    }
    lassign [lindex $plates 0] px0 py0 px1 py1
    if {$offset + [rule wire] > ($px1 - $px0) / 2.0} {
        error "the emitter plate is too narrow for its vias"
    }
    lassign [centre [lindex $plates 0]] pcx pcy
    lassign [dict get $geometry bbox] cx0 cy0 cx1 cy1

    set ax0 [expr {$x + $border}]
    set ay0 [expr {$y + $border}]
    set ax1 [expr {$x + $width - $border}]
    set ay1 [expr {$y + $height - $border}]
    set top [expr {$y + $height}]
    set last [expr {$count - 1}]
    set middle [expr {$count / 2}]

    for {set row 0} {$row < $count} {incr row} {
        for {set column 0} {$column < $count} {incr column} {
            set name [lindex $rows $row $column]
            set ox [expr {$ax0 + $column * $xstep - $cx0}]
            set oy [expr {$ay0 + $row * $ystep - $cy0}]
            if {!$dry} {
                setbox $ox $oy $ox $oy
                magic::gencell sky130::[dict get $item gencell] $name
            }

            # Base to collector on both sides
            lassign [shift $collector $ox $oy] kx0 ky0 kx1 ky1
            lassign [shift $base $ox $oy] bx0 by0 bx1 by1
            set reach [rule ring_contact]
            set cy [expr {$oy + $pcy}]
            rect li $kx0 [expr {$cy - $strap}] [expr {$bx0 + $reach}] [expr {$cy + $strap}]
            rect li [expr {$bx1 - $reach}] [expr {$cy - $strap}] $kx1 [expr {$cy + $strap}]

            # Collector to the guard ring on the outer sides
            set cx [expr {$ox + $pcx}]
            if {$column == 0} {
                rect li [expr {$ax0 - [rule ring_gap]}] [expr {$cy - $strap}] [expr {$kx0 + $reach}] [expr {$cy + $strap}]
            }
            if {$column == $last} {
                rect li [expr {$kx1 - $reach}] [expr {$cy - $strap}] [expr {$ax1 + [rule ring_gap]}] [expr {$cy + $strap}]
            }
            if {$row == 0} {
                rect li [expr {$cx - $strap}] [expr {$ay0 - [rule ring_gap]}] [expr {$cx + $strap}] [expr {$ky0 + $reach}]
            }
            if {$row == $last} {
                rect li [expr {$cx - $strap}] [expr {$ky1 - $reach}] [expr {$cx + $strap}] [expr {$ay1 + [rule ring_gap]}]
            }

            # Emitters
            if {$name eq [dict get $item centre]} {
                via via1 $cx $cy
                rect m2 [expr {$cx - [rule wire] / 2.0}] $cy [expr {$cx + [rule wire] / 2.0}] $top
                set inner $cx
            } else {
                stack m1 m3 [expr {$cx + $offset}] $cy
            }
            if {$row == $last && $column == $middle} {
                set outer [expr {$cx + $offset}]
                rect m2 [expr {$outer - [rule wire] / 2.0}] $cy [expr {$outer + [rule wire] / 2.0}] $top
            }
            if {$column == 0} {
                set left [expr {$cx + $offset}]
            }
            if {$column == $last} {
                set right [expr {$cx + $offset}]
            }
            lappend levels $cy
        }
    }

    # Outer emitters: a bar along each row and one down the right side
    set half [expr {[rule track] / 2.0}]
    set levels [lsort -real -unique $levels]
    foreach level $levels {
        rect m3 [expr {$left - $half}] [expr {$level - $half}] [expr {$right + $half}] [expr {$level + $half}]
    }
    rect m3 [expr {$right - $half}] [expr {[lindex $levels 0] - $half}] \
        [expr {$right + $half}] [expr {[lindex $levels end] + $half}]

    guard_ring $x $y [expr {$x + $width}] [expr {$y + $height}] [rule ring_width]

    # Ring tap on metal2 beside the centre emitter
    set tap [expr {$inner - $offset}]
    set level [expr {$top - [rule ring_width] / 2.0}]
    via via1 $tap $level
    rect m2 [expr {$tap - [rule wire] / 2.0}] $level [expr {$tap + [rule wire] / 2.0}] $top

    set pad [expr {$top - [rule wire] / 2.0}]
    terminal [dict get $item inner] $inner $pad m2
    terminal [dict get $item outer] $outer $pad m2
    terminal [dict get $item ring] $tap $pad m2
}

proc thrsize::layout::by_area {a b} {
    expr {[area $a] < [area $b] ? 1 : [area $a] > [area $b] ? -1 : 0}
}

# Closed substrate ring: tap, local interconnect and metal1 all round, with
# contacts stopping short of the corners
proc thrsize::layout::guard_ring {x0 y0 x1 y1 width} {
    set sides [list \
        [list $x0 $y0 $x1 [expr {$y0 + $width}]] \
        [list $x0 [expr {$y1 - $width}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $width}] $y1] \
        [list [expr {$x1 - $width}] $y0 $x1 $y1]]
    foreach side $sides {
        foreach layer {psd li m1} {
            rect $layer {*}$side
        }
    }

    set half [expr {[rule ring_contact] / 2.0}]
    set clear [expr {$width + [rule ring_contact]}]
    set middle [expr {$width / 2.0}]
    set cuts [list \
        [list [expr {$x0 + $clear}] [expr {$y0 + $middle - $half}] [expr {$x1 - $clear}] [expr {$y0 + $middle + $half}]] \
        [list [expr {$x0 + $clear}] [expr {$y1 - $middle - $half}] [expr {$x1 - $clear}] [expr {$y1 - $middle + $half}]] \
        [list [expr {$x0 + $middle - $half}] [expr {$y0 + $clear}] [expr {$x0 + $middle + $half}] [expr {$y1 - $clear}]] \
        [list [expr {$x1 - $middle - $half}] [expr {$y0 + $clear}] [expr {$x1 - $middle + $half}] [expr {$y1 - $clear}]]]
    foreach cut $cuts {
        rect psc {*}$cut
        rect mcon {*}$cut
    }
}

# Routing: one metal3 track a net in the channel above each band, metal2
# down to the terminals, metal4 trunks on the right for nets in several channels

# Nets on the bulk of some device, to which the guard rings tie
proc thrsize::layout::supply_nets {devices} {
    set nets {}
    dict for {name device} $devices {
        set pins [dict get $device pins]
        if {[dict exists $pins b] && [dict get $pins b] ni $nets} {
            lappend nets [dict get $pins b]
        }
    }
    return $nets
}

# Order of the tracks in a channel, from the bottom, or of the trunks, from the
# left. The shielded nets move together to the place of the first one, between
# the flanking supplies, and every other net keeps its place.
proc thrsize::layout::shield_order {nets flanks shielded} {
    set inner [lmap net $nets {expr {$net in $shielded ? $net : [continue]}}]
    if {![llength $inner]} {
        return $nets
    }
    set sides [lmap net $flanks {expr {$net in $nets ? $net : [continue]}}]
    set block [concat [lrange $sides 0 0] $inner [lrange $sides 1 1]]
    set result {}
    foreach net $nets {
        if {$net eq [lindex $inner 0]} {
            lappend result {*}$block
        } elseif {$net ni $block} {
            lappend result $net
        }
    }
    return $result
}

# Channels with the flanking supplies added where a shielded net runs
proc thrsize::layout::shield_channels {channels flanks shielded} {
    dict map {index nets} $channels {
        foreach net $nets {
            if {$net in $shielded} {
                foreach flank $flanks {
                    if {$flank ni $nets} {
                        lappend nets $flank
                    }
                }
                break
            }
        }
        shield_order $nets $flanks $shielded
    }
}

proc thrsize::layout::route_plan {bands} {
    variable terminals
    set plan [dict create]
    foreach group [connected] {
        set first [lindex $group 0]
        set net [dict get [lindex $terminals $first] net]
        dict lappend plan $net $group
    }
    return $plan
}

proc thrsize::layout::channel_nets {plan band_of} {
    variable terminals
    set channels [dict create]
    dict for {net groups} $plan {
        if {[llength $groups] < 2} {
            continue
        }
        foreach group $groups {
            set band [dict get $band_of [lindex $group 0]]
            if {![dict exists $channels $band] || $net ni [dict get $channels $band]} {
                dict lappend channels $band $net
            }
        }
    }
    return $channels
}

# Metal2 of one routed terminal, for the spacing check. The pads are those
# that the kit's via1 and via2 procedures paint around their cuts.
proc thrsize::layout::metal2_of {terminal level} {
    set wire [expr {[rule wire] / 2.0}]
    set x [dict get $terminal x]
    set y [dict get $terminal y]
    set route [dict get $terminal route]
    set shapes [list \
        [list [expr {$route - $wire}] [expr {$y - $wire}] [expr {$route + $wire}] [expr {$level + 0.19}]] \
        [list [expr {$route - 0.14}] [expr {$level - 0.19}] [expr {$route + 0.14}] [expr {$level + 0.19}]]]
    if {[dict get $terminal layer] ne "m2"} {
        lappend shapes [list [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]]
    }
    if {$route != $x} {
        lappend shapes [list [expr {min($x, $route) - $wire}] [expr {$y - $wire}] \
            [expr {max($x, $route) + $wire}] [expr {$y + $wire}]]
    }
    return $shapes
}

proc thrsize::layout::bridge {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set bottom [expr {max($ay0, $by0)}]
    set top [expr {min($ay1, $by1)}]
    set left [expr {max($ax0, $bx0)}]
    set right [expr {min($ax1, $bx1)}]
    if {$top - $bottom >= [rule m2_space]} {
        rect m2 $right $bottom $left $top
    } elseif {$right - $left >= [rule m2_space]} {
        rect m2 $left $top $right $bottom
    } else {
        error "metal2 pieces near ([join [centre $a] ,]) meet only at a corner"
    }
}

proc thrsize::layout::route {plan band_of tracks trunks flanks shielded} {
    variable terminals
    set wire [expr {[rule wire] / 2.0}]
    set routed {}
    set spans [dict create]

    dict for {net groups} $plan {
        if {[llength $groups] < 2} {
            continue
        }
        foreach group $groups {
            set terminal [lindex $terminals [lindex $group 0]]
            set band [dict get $band_of [lindex $group 0]]
            set level [dict get $tracks $band $net]
            set x [dict get $terminal x]
            set y [dict get $terminal y]
            set route [dict get $terminal route]
            lappend routed [list $net [metal2_of $terminal $level]]

            stack [dict get $terminal layer] m2 $x $y
            if {$route != $x} {
                rect m2 [expr {min($x, $route) - $wire}] [expr {$y - $wire}] \
                    [expr {max($x, $route) + $wire}] [expr {$y + $wire}]
            }
            rect m2 [expr {$route - $wire}] [expr {$y - $wire}] [expr {$route + $wire}] $level

            # Where a via of the same net is too close, land on it through metal2
            set key [list $band $net]
            set near ""
            if {[dict exists $spans $key]} {
                foreach other [dict get $spans $key] {
                    if {abs($other - $route) < [rule via2_pitch]} {
                        set near $other
                    }
                }
            }
            if {$near ne ""} {
                rect m2 [expr {min($near, $route) - 0.14}] [expr {$level - 0.19}] \
                    [expr {max($near, $route) + 0.14}] [expr {$level + 0.19}]
            } else {
                via via2 $route $level
                dict lappend spans $key $route
            }
        }
    }

    # Metal2 of different nets must keep apart, close pieces of one net are bridged
    set count [llength $routed]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $routed $i] net shapes
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $routed $j] other others
            foreach a $shapes {
                foreach b $others {
                    set gap [distance $a $b]
                    if {$gap >= [rule m2_space] - 1e-6} {
                        continue
                    }
                    if {$net ne $other} {
                        error "metal2 of $net and $other too close near ([join [centre $a] ,])"
                    }
                    if {$gap > 0} {
                        bridge $a $b
                    }
                }
            }
        }
    }

    # A supply track beside a shielded net runs its whole length
    dict for {key xs} $spans {
        lassign $key band net
        if {$net ni $shielded} {
            continue
        }
        if {[dict exists $trunks $net]} {
            lappend xs [dict get $trunks $net]
        }
        foreach flank $flanks {
            if {![dict exists $tracks $band $flank]} {
                continue
            }
            if {![dict exists $spans [list $band $flank]] && ![dict exists $trunks $flank]} {
                error "the $flank track beside $net in channel $band reaches no $flank terminal"
            }
            dict lappend spans [list $band $flank] {*}$xs
        }
    }

    # Tracks, and trunks that join one net's tracks
    set half [expr {[rule track] / 2.0}]
    set overhang [rule track_overhang]
    set levels [dict create]
    dict for {key xs} $spans {
        lassign $key band net
        set level [dict get $tracks $band $net]
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        if {[dict exists $trunks $net]} {
            set right [expr {max($right, [dict get $trunks $net])}]
            via via3 [dict get $trunks $net] $level
            dict lappend levels $net $level
        }
        if {$right - $left < 2 * $overhang} {
            set right [expr {$left + 2 * $overhang}]
        }
        rect m3 [expr {$left - $overhang}] [expr {$level - $half}] [expr {$right + $overhang}] [expr {$level + $half}]
    }
    set half [expr {[rule trunk] / 2.0}]
    dict for {net xtrunk} $trunks {
        set low [tcl::mathfunc::min {*}[dict get $levels $net]]
        set high [tcl::mathfunc::max {*}[dict get $levels $net]]
        rect m4 [expr {$xtrunk - $half}] [expr {$low - $half}] [expr {$xtrunk + $half}] [expr {$high + $half}]
    }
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
            if {$plan ne "" && [dict exists $channels $index]} {
                set count [llength [dict get $channels $index]]
            }
            set y [expr {$top + max([rule band_gap], $count ? 2 * [rule margin] + ($count - 1) * [rule track_pitch] : 0)}]
            incr index
        }
        set plan [route_plan $bands]
        set channels [shield_channels [channel_nets $plan $band_of] $flanks $shielded]
    }

    # Tracks and trunks
    set tracks [dict create]
    dict for {index nets} $channels {
        set level [expr {[lindex $tops $index] + [rule margin]}]
        foreach net $nets {
            dict set tracks $index $net $level
            set level [expr {$level + [rule track_pitch]}]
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
