# Layout writer: placement items and how each is drawn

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
# on metal3, bases are strapped to collectors, a guard ring goes all round.
# A grid of one has no outer emitters.
proc thrsize::layout::draw_grid {item x y} {
    variable dry
    variable li_layers
    set rows [dict get $item rows]
    set outer_net [dict get $item outer]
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
            if {$outer_net ne "" && $row == $last && $column == $middle} {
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
    if {$outer_net ne ""} {
        set half [expr {[rule track] / 2.0}]
        set levels [lsort -real -unique $levels]
        foreach level $levels {
            rect m3 [expr {$left - $half}] [expr {$level - $half}] [expr {$right + $half}] [expr {$level + $half}]
        }
        rect m3 [expr {$right - $half}] [expr {[lindex $levels 0] - $half}] \
            [expr {$right + $half}] [expr {[lindex $levels end] + $half}]
    }

    guard_ring $x $y [expr {$x + $width}] [expr {$y + $height}] [rule ring_width]

    # Ring tap on metal2 beside the centre emitter
    set tap [expr {$inner - $offset}]
    set level [expr {$top - [rule ring_width] / 2.0}]
    via via1 $tap $level
    rect m2 [expr {$tap - [rule wire] / 2.0}] $level [expr {$tap + [rule wire] / 2.0}] $top

    set pad [expr {$top - [rule wire] / 2.0}]
    terminal [dict get $item inner] $inner $pad m2
    if {$outer_net ne ""} {
        terminal $outer_net $outer $pad m2
    }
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
