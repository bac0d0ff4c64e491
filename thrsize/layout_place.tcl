# Layout writer: placement items and how each is drawn

# Devices that a placement names, item by item, with those stacked at an
# array's pads after its units
proc thrsize::layout::placed {placement} {
    set names {}
    foreach entry $placement {
        lassign $entry kind label members
        switch $kind {
            row - string {
                lappend names {*}$members
            }
            block {
                lappend names $members
            }
            grid {
                lappend names {*}[concat {*}$members]
            }
            array {
                lappend names {*}[concat {*}$members]
                set options [lrange $entry 3 end]
                if {[dict exists $options devices]} {
                    dict for {net stack} [dict get $options devices] {
                        lappend names {*}$stack
                    }
                }
            }
            default {
                error "unknown placement item '$kind'"
            }
        }
    }
    return $names
}

# Every device of a cell is placed exactly once. A device left out would only
# show in LVS, and one placed twice would be drawn twice.
proc thrsize::layout::check_placement {cell} {
    set devices [lmap device [dict get $cell devices] {dict get $device name}]
    set seen [dict create]
    foreach name [placed [dict get $cell placement]] {
        if {$name ni $devices} {
            error "[dict get $cell name]: placement names unknown device $name"
        }
        if {[dict exists $seen $name]} {
            error "[dict get $cell name]: device $name is placed twice"
        }
        dict set seen $name 1
    }
    set missing [lmap name $devices {expr {[dict exists $seen $name] ? [continue] : $name}}]
    if {[llength $missing]} {
        error "[dict get $cell name]: devices not placed: [join $missing {, }]"
    }
}

# Placement items, measured with their lower left corner at the origin

proc thrsize::layout::measure {entry devices parent} {
    set kind [lindex $entry 0]
    switch $kind {
        row - string {
            set options [lrange $entry 3 end]
            set align [expr {[dict exists $options align] ? [dict get $options align] : "bottom"}]
            set item [measure_line [lindex $entry 2] $devices $parent $align]
        }
        block {
            set item [measure_block [dict get $devices [lindex $entry 2]]]
        }
        grid {
            set item [measure_grid [lindex $entry 2] [dict get [lrange $entry 3 end] ring] $devices]
        }
        array {
            set options [lrange $entry 3 end]
            set attached [expr {[dict exists $options devices] ? [dict get $options devices] : {}}]
            set item [measure_array [lindex $entry 2] $devices $attached $parent]
        }
        default {
            error "unknown placement item '$kind'"
        }
    }
    dict set item kind $kind
    return $item
}

# A row aligns its devices at the bottom, or at the top to bring the pins of the
# short ones up to the channel above
proc thrsize::layout::measure_line {names devices parent {align bottom}} {
    if {$align ni {bottom top}} {
        error "a row aligns at the bottom or the top, not '$align'"
    }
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
            first [expr {!$shared}] tall [expr {$fy1 - $fy0}]]
        set x [expr {$x + $fx1 - $fx0}]
        set previous $bulk
    }

    set tallest [tcl::mathfunc::max {*}[lmap part $parts {dict get $part tall}]]
    set lifted {}
    foreach part $parts {
        lassign [dict get $part origin] dx dy
        if {$align eq "top"} {
            set dy [expr {$dy + $tallest - [dict get $part tall]}]
        }
        dict set part origin [list $dx $dy]
        lappend extents [shift [dict get $part geometry bbox] $dx $dy]
        lappend lifted $part
    }
    set parts $lifted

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
        array {
            draw_array $item $x $y
        }
    }
}

proc thrsize::layout::draw_line {item x y} {
    set previous ""
    set wells {}
    foreach part [dict get $item parts] {
        set device [dict get $part device]
        set geometry [dict get $part geometry]
        set pins [dict get $device pins]
        lassign [dict get $part origin] dx dy
        set ox [expr {$x + $dx}]
        set oy [expr {$y + $dy}]
        place [dict get $geometry def] [dict get $device name] $ox $oy

        if {[dict get $part first]} {
            fill_well $wells
            set wells {}
        }
        foreach box [shapes $geometry nwell] {
            lappend wells [shift $box $ox $oy]
        }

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
    fill_well $wells
}

# Devices that share ring sides share one well, drawn as a single rectangle.
# A short PMOS between taller ones would otherwise leave a notch in the well
# narrower than the HV well spacing (nwell.8, 2.0 um).
proc thrsize::layout::fill_well {boxes} {
    if {[llength $boxes] > 1} {
        rect nwell {*}[bounds $boxes]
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

# MiM array, drawn from its own plates: the kit's unit brings its bottom plate
# up to metal4 beside the top plate, which leaves no room to strap top plates
# along a row. The first row is drawn on top. Bottom plates of one net are
# strapped along a row on metal3 and reach the top edge on metal2 under the
# plates, top plates meet on metal4 lines in the gaps between columns, and a
# dummy has its two plates tied in its metal3 tab.
#
# Devices given with the array for a bottom-plate net stand over its pad,
# stacked upward in the given order, each with its pin on that net straight
# above the pad. One metal2 wire joins the pad and those pins, so the net
# never reaches a channel.
proc thrsize::layout::measure_array {rows devices {attached {}} {parent ""}} {
    variable cuts
    set count [llength $rows]
    set columns [llength [lindex $rows 0]]
    if {!$count || !$columns} {
        error "an array needs at least one unit"
    }

    # The kit's first pin is the top plate, as in Magic's extraction
    lassign [thrsize::kit::device cap pins] upper lower
    set top ""
    set size ""
    set seen {}
    foreach row $rows {
        if {[llength $row] != $columns} {
            error "an array must be rectangular, not rows of $columns and [llength $row] units"
        }
        foreach name $row {
            if {$name in $seen} {
                error "$name: placed twice in an array"
            }
            lappend seen $name
            set device [dict get $devices $name]
            if {[dict get $device kind] ne "cap"} {
                error "$name: an array holds only MiM units"
            }
            set unit [list [dict get $device w] [dict get $device l]]
            if {$size eq ""} {
                set size $unit
            } elseif {[lindex $unit 0] != [lindex $size 0] || [lindex $unit 1] != [lindex $size 1]} {
                error "$name: a unit of [join $unit { x }] um among units of [join $size { x }] um"
            }
            set pins [dict get $device pins]
            if {[dict exists $device dummy] && [dict get $device dummy]} {
                if {[dict get $pins $upper] ne [dict get $pins $lower]} {
                    error "$name: a dummy must have both plates on one net"
                }
            } elseif {$top eq ""} {
                set top [dict get $pins $upper]
            } elseif {[dict get $pins $upper] ne $top} {
                error "$name: top plate on [dict get $pins $upper], other units on $top"
            }
        }
    }
    if {$top eq ""} {
        error "an array needs a unit that is no dummy"
    }

    lassign $size width length
    set surround [rule mim_surround]
    set tab [rule mim_tab]
    set gap [rule mim_gap]
    set margin [rule mim_margin]
    set side [rule mim_contact]
    set inset [rule mim_inset]
    set half [expr {[rule mim_strap] / 2.0}]
    if {min($width, $length) < $side + 2 * $inset} {
        error "[lindex $seen 0]: a unit of [join $size { x }] um has no room for its top contact"
    }
    set plate [expr {$width + 2 * $surround}]
    set xpitch [expr {$plate + $gap}]
    set ypitch [expr {$length + $surround + $tab + $gap}]
    set span [expr {2 * $margin + $columns * $xpitch - $gap}]
    set ceiling [expr {$margin + ($count - 1) * $ypitch + $tab + $length}]
    set pad [expr {$ceiling + [rule mim_pad]}]

    # Metal2 tracks lie under the plates, where metal3 screens them from the
    # top plates' metal4
    set reach [rule via2_reach]
    set positions {}
    for {set column 0} {$column < $columns} {incr column} {
        set left [expr {$margin + $column * $xpitch}]
        for {set x [expr {$left + $reach}]} {$x <= $left + $plate - $reach + 1e-6} {set x [expr {$x + [rule via2_pitch]}]} {
            lappend positions [ongrid $x]
        }
    }

    # Units, contacts, and runs of bottom plates on one net along a row
    set units {}
    set plates {}
    set straps {}
    set ties {}
    set metal4 {}
    set runs {}
    set lows [dict create]
    for {set row 0} {$row < $count} {incr row} {
        set bottom [expr {$margin + ($count - 1 - $row) * $ypitch}]
        set y0 [expr {$bottom + $tab}]
        set y1 [expr {$y0 + $length}]
        set middle [expr {($y0 + $y1) / 2.0}]
        set cut [expr {$y0 - [rule mim_cut]}]
        set run {}
        for {set column 0} {$column < $columns} {incr column} {
            set name [lindex $rows $row $column]
            set device [dict get $devices $name]
            set dummy [expr {[dict exists $device dummy] && [dict get $device dummy]}]
            set left [expr {$margin + $column * $xpitch}]
            set x0 [expr {$left + $surround}]
            set x1 [expr {$x0 + $width}]
            set contact [list [expr {$x1 - $inset - $side}] [expr {$middle - $side / 2.0}] \
                [expr {$x1 - $inset}] [expr {$middle + $side / 2.0}]]
            lappend units [dict create name $name box [list $x0 $y0 $x1 $y1] contact $contact dummy $dummy]
            lappend plates [list $left $bottom [expr {$left + $plate}] [expr {$y1 + $surround}]]

            set centre [lindex [centre $contact] 0]
            if {$dummy} {
                lappend ties [list $centre $cut]
                lappend metal4 [list [expr {$centre - $half}] [expr {$cut - $half}] [expr {$centre + $half}] $middle]
            } else {
                set line [expr {$left + $plate + $gap / 2.0}]
                lappend metal4 [list $centre [expr {$middle - $half}] [expr {$line + $half}] [expr {$middle + $half}]]
                dict lappend lows $line [expr {$middle - $half}]
            }

            set net [dict get $device pins $lower]
            if {[llength $run] && [dict get $run net] eq $net} {
                lappend straps [list [expr {$left - $gap}] $bottom $left $y0]
                dict set run right [expr {$left + $plate}]
            } else {
                if {[llength $run]} {
                    lappend runs $run
                }
                set run [dict create net $net left $left right [expr {$left + $plate}] cut $cut]
            }
        }
        lappend runs $run
    }

    # Devices at the pads, and the tracks that their stacks leave to other nets
    set used [dict create]
    set assigned [dict create]
    set stacks {}
    if {[dict size $attached]} {
        set bottoms [lsort -unique [lmap run $runs {dict get $run net}]]
        set stacks [array_stacks $attached $devices $bottoms $runs $positions \
            [expr {$pad + $reach + [rule ring_space]}] $parent]
        foreach stack $stacks {
            dict set assigned [dict get $stack net] [dict get $stack index]
            dict set used [dict get $stack index] [dict get $stack net]
        }
        for {set index 0} {$index < [llength $positions]} {incr index} {
            set x [lindex $positions $index]
            foreach stack $stacks {
                lassign [dict get $stack extent] x0 y0 x1 y1
                if {$x > $x0 - [rule margin] && $x < $x1 + [rule margin] && ![dict exists $used $index]} {
                    dict set used $index ""
                }
            }
        }
    }

    # The top plates take the free track nearest the middle for their pad
    set nearest ""
    for {set index 0} {$index < [llength $positions]} {incr index} {
        if {[dict exists $used $index]} {
            continue
        }
        if {$nearest eq "" || abs([lindex $positions $index] - $span / 2.0) < abs([lindex $positions $nearest] - $span / 2.0) - 1e-6} {
            set nearest $index
        }
    }
    if {$nearest eq ""} {
        error "no free metal2 track under the array for the top plates"
    }
    dict set used $nearest $top
    set xpad [lindex $positions $nearest]
    set terminals [list [list $top $xpad $pad]]

    set tracks [array_tracks $runs $positions $used $pad $assigned]
    lappend terminals {*}[dict get $tracks terminals]

    # Column lines, the bar halfway to the pads and the riser to the pad
    set bar [expr {($ceiling + $pad) / 2.0}]
    set xs [list $xpad]
    dict for {line levels} $lows {
        lappend metal4 [list [expr {$line - $half}] [tcl::mathfunc::min {*}$levels] [expr {$line + $half}] [expr {$bar + $half}]]
        lappend xs $line
    }
    lappend metal4 [list [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {$bar - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$bar + $half}]]
    lappend metal4 [list [expr {$xpad - $half}] $bar [expr {$xpad + $half}] $pad]

    # The pad's metal3 is widened to the least area of metal3
    set landing [expr {[rule mim_landing] / 2.0}]
    set rise [expr {[lindex [dict get $cuts via3] 0] / 2.0}]
    set metal3 [list [expr {$xpad - $landing}] [expr {$pad - $rise}] [expr {$xpad + $landing}] [expr {$pad + $rise}]]

    set extents [list [list 0.0 0.0 $span [expr {$pad + $reach}]]]
    foreach stack $stacks {
        lappend extents [dict get $stack extent]
    }
    lassign [bounds $extents] x0 y0 x1 y1
    dict create width $x1 height $y1 units $units plates $plates \
        straps $straps ties $ties vias [dict get $tracks vias] metal2 [dict get $tracks metal2] \
        metal3 [list $metal3] metal4 $metal4 \
        pad [list $xpad $pad] terminals $terminals stacks $stacks
}

# Stacks of devices over the pads, given as bottom-plate nets with the devices
# on each. The runs of such a net must share a track. Stacks go left to right,
# the one whose places end first going first, each over the first place that
# leaves it clear of the stack before.
proc thrsize::layout::array_stacks {attached devices bottoms runs positions base parent} {
    set members [dict create]
    dict for {net names} $attached {
        if {$net ni $bottoms} {
            error "$net: no bottom plate of the array is on it"
        }
        foreach name $names {
            if {![dict exists $devices $name]} {
                error "$name: no such device for the pad of $net"
            }
            if {$net ni [dict values [dict get $devices $name pins]]} {
                error "$name: no pin on $net, whose pad it stands on"
            }
            dict lappend members $net $name
        }
    }

    set reach [rule via2_reach]
    set places [dict create]
    dict for {net names} $members {
        set common {}
        for {set index 0} {$index < [llength $positions]} {incr index} {
            set x [lindex $positions $index]
            set under 1
            foreach run $runs {
                if {[dict get $run net] eq $net && ($x < [dict get $run left] + $reach - 1e-6 || $x > [dict get $run right] - $reach + 1e-6)} {
                    set under 0
                    break
                }
            }
            if {$under} {
                lappend common $index
            }
        }
        if {![llength $common]} {
            error "$net: its plates share no metal2 track, so its devices have no single pad"
        }
        dict set places $net $common
    }
    set order [lsort -command [list apply {{places a b} {
        expr {[lindex [dict get $places $a] end] - [lindex [dict get $places $b] end]}
    }} $places] [dict keys $members]]

    set stacks {}
    set cursor 0.0
    set previous {}
    foreach net $order {
        set stack [measure_stack [dict get $members $net] $net $devices $parent]
        set bulks [dict get $stack bulks]
        set gap 0.0
        if {[llength $previous]} {
            set gap [expr {[llength [lsort -unique [concat $previous $bulks]]] == 1 ? [rule ring_space] : [rule device_gap]}]
        }
        set index ""
        foreach candidate [dict get $places $net] {
            if {[lindex $positions $candidate] - [dict get $stack left] >= $cursor + $gap - 1e-6} {
                set index $candidate
                break
            }
        }
        if {$index eq ""} {
            error "$net: no room over the array for [join [dict get $members $net] {, }]"
        }
        set x [lindex $positions $index]
        lassign [dict get $stack bounds] sx0 sy0 sx1 sy1
        dict set stack net $net
        dict set stack index $index
        dict set stack x $x
        dict set stack y $base
        dict set stack extent [list [expr {$x + $sx0}] [expr {$base + $sy0}] [expr {$x + $sx1}] [expr {$base + $sy1}]]
        set cursor [expr {$x + [dict get $stack right]}]
        set previous $bulks
        lappend stacks $stack
    }
    return $stacks
}

# Devices stacked upward on their fixed boxes, each with its pin on the net at
# x = 0. Every other terminal is taken to rise from its landing to the top of
# the stack, and the metal2 of different nets must keep apart.
proc thrsize::layout::measure_stack {names net devices parent} {
    set parts {}
    set y 0.0
    set previous ""
    set extents {}
    set left 0.0
    set right 0.0
    set bulks {}
    foreach name $names {
        set device [dict get $devices $name]
        set kind [dict get $device kind]
        if {$kind ni {nfet pfet}} {
            error "$name: a $kind has no place at a pad of the array"
        }
        if {[dict get $device nf] != 1} {
            error "$name: only one finger is drawn"
        }
        set bulk [dict get $device pins b]
        set params [list w [dict get $device w] l [dict get $device l] nf 1 guard 1]
        set geometry [generate [thrsize::kit::device $kind gencell] $params $parent]
        set pins [mos_pins $geometry]
        set pin ""
        foreach candidate {d s g} {
            if {[dict get $device pins $candidate] eq $net} {
                set pin $candidate
                break
            }
        }
        if {$pin eq ""} {
            error "$name: only its bulk is on $net, whose pad it stands on"
        }
        if {$previous ne ""} {
            set y [expr {$y + ($bulk eq $previous ? [rule ring_space] : [rule device_gap])}]
        }
        lassign [dict get $geometry fixed] fx0 fy0 fx1 fy1
        lassign [dict get $pins $pin] px py
        set origin [list [expr {-$px}] [expr {$y - $fy0}]]
        lappend parts [dict create device $device geometry $geometry origin $origin first 1]
        lappend extents [shift [dict get $geometry bbox] {*}$origin]
        set left [expr {max($left, $px - $fx0)}]
        set right [expr {max($right, $fx1 - $px)}]
        set y [expr {$y + $fy1 - $fy0}]
        set previous $bulk
        lappend bulks $bulk
    }
    lassign [bounds $extents] x0 y0 x1 y1
    set parts [lmap part $parts {
        lassign [dict get $part origin] dx dy
        dict set part origin [list $dx [expr {$dy - $y0}]]
    }]
    set height [expr {$y1 - $y0}]

    # Pins on the net, and a landing with a riser for every other terminal
    set wire [expr {[rule wire] / 2.0}]
    set half [expr {[rule ring_contact] / 2.0}]
    set levels {}
    set shapes {}
    foreach part $parts {
        set device [dict get $part device]
        set geometry [dict get $part geometry]
        lassign [dict get $part origin] ox oy
        set points {}
        dict for {pin point} [mos_pins $geometry] {
            lappend points [dict get $device pins $pin] [expr {$ox + [lindex $point 0]}] [expr {$oy + [lindex $point 1]}]
        }
        lassign [ring_of $geometry] rx0 ry0 rx1 ry1
        lappend points [dict get $device pins b] [expr {$ox + $rx0 + $half}] [expr {$oy + $ry1 - $half}]
        foreach {name x y} $points {
            if {$name eq $net} {
                lappend levels $y
            } else {
                lappend shapes $name [list [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]]
                lappend shapes $name [list [expr {$x - $wire}] $y [expr {$x + $wire}] $height]
            }
        }
    }
    lappend shapes $net [list [expr {-$wire}] 0.0 $wire [tcl::mathfunc::max {*}$levels]]
    set count [expr {[llength $shapes] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lrange $shapes [expr {2 * $i}] [expr {2 * $i + 1}]] first a
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lrange $shapes [expr {2 * $j}] [expr {2 * $j + 1}]] second b
            if {$first ne $second && [distance $a $b] < [rule m2_space] - 1e-6} {
                error "metal2 of $first and $second too close at the pad of $net"
            }
        }
    }
    dict create parts $parts pins $levels bulks $bulks left $left right $right \
        bounds [list $x0 0.0 $x1 $height]
}


proc thrsize::layout::draw_array {item x y} {
    set cover [rule mim_cover]
    foreach unit [dict get $item units] {
        rect mimcap {*}[shift [dict get $unit box] $x $y]
        lassign [shift [dict get $unit contact] $x $y] x0 y0 x1 y1
        rect mimcc $x0 $y0 $x1 $y1
        rect m4 [expr {$x0 - $cover}] [expr {$y0 - $cover}] [expr {$x1 + $cover}] [expr {$y1 + $cover}]
    }
    foreach box [concat [dict get $item plates] [dict get $item straps] [dict get $item metal3]] {
        rect m3 {*}[shift $box $x $y]
    }
    foreach box [dict get $item metal4] {
        rect m4 {*}[shift $box $x $y]
    }
    foreach box [dict get $item metal2] {
        rect m2 {*}[shift $box $x $y]
    }
    foreach point [dict get $item ties] {
        lassign $point px py
        via via3 [expr {$x + $px}] [expr {$y + $py}]
    }
    foreach point [dict get $item vias] {
        lassign $point px py
        via via2 [expr {$x + $px}] [expr {$y + $py}]
    }
    lassign [dict get $item pad] px py
    stack m2 m4 [expr {$x + $px}] [expr {$y + $py}]

    set pads [dict create]
    foreach entry [dict get $item terminals] {
        lassign $entry net px py
        dict set pads $net [terminal $net [expr {$x + $px}] [expr {$y + $py}] m2]
    }

    # Stacks at the pads, their pins joined to the pad by one metal2 wire
    variable terminals
    set wire [expr {[rule wire] / 2.0}]
    foreach stack [dict get $item stacks] {
        set net [dict get $stack net]
        set sx [expr {$x + [dict get $stack x]}]
        set sy [expr {$y + [dict get $stack y]}]
        set first [llength $terminals]
        set parts [lmap part [dict get $stack parts] {
            lassign [dict get $part origin] dx dy
            dict set part origin [list [expr {$sx + $dx - $x}] [expr {$sy + $dy - $y}]]
        }]
        draw_line [dict create parts $parts] $x $y
        set box [list [expr {$sx - $wire}] [expr {$y + [lindex [dict get $item pad] 1]}] \
            [expr {$sx + $wire}] [expr {$sy + [tcl::mathfunc::max {*}[dict get $stack pins]]}]]
        rect m2 {*}$box
        foreach level [dict get $stack pins] {
            via via1 $sx [expr {$sy + $level}]
        }
        for {set index $first} {$index < [llength $terminals]} {incr index} {
            if {[dict get [lindex $terminals $index] net] eq $net} {
                joint [dict get $pads $net] $index m2 $box
            }
        }
    }
}

# Metal2 tracks for the bottom plates of an array, from its runs of plates on
# one net and the places for a track. Nets with the fewest places go first,
# and each takes the free track under most of its runs until none is left.
proc thrsize::layout::array_tracks {runs positions used pad {assigned {}}} {
    set reach [rule via2_reach]
    set nets [dict create]
    foreach run $runs {
        set places {}
        for {set index 0} {$index < [llength $positions]} {incr index} {
            set x [lindex $positions $index]
            if {$x >= [dict get $run left] + $reach - 1e-6 && $x <= [dict get $run right] - $reach + 1e-6} {
                lappend places $index
            }
        }
        dict set run places $places
        dict lappend nets [dict get $run net] $run
    }
    set order [lsort -command [list apply {{nets a b} {
        set least {}
        foreach net [list $a $b] {
            lappend least [tcl::mathfunc::min {*}[lmap run [dict get $nets $net] {llength [dict get $run places]}]]
        }
        expr {[lindex $least 0] - [lindex $least 1]}
    }} $nets] [lsort -dictionary [dict keys $nets]]]

    set vias {}
    set metal2 {}
    set terminals {}
    set wire [expr {[rule wire] / 2.0}]
    foreach net $order {
        set open [dict get $nets $net]
        while {[llength $open]} {
            set best {}
            set most 0
            if {[dict exists $assigned $net]} {
                set best [list [dict get $assigned $net]]
                set most [llength [lmap run $open {expr {[lindex $best 0] in [dict get $run places] ? 1 : [continue]}}]]
            } else {
                foreach index [lsort -integer -unique [concat {*}[lmap run $open {dict get $run places}]]] {
                    if {[dict exists $used $index]} {
                        continue
                    }
                    set hits [llength [lmap run $open {expr {$index in [dict get $run places] ? 1 : [continue]}}]]
                    if {$hits > $most} {
                        set most $hits
                        set best [list $index]
                    } elseif {$hits == $most} {
                        lappend best $index
                    }
                }
            }
            if {!$most} {
                error "no free metal2 track under the array for $net"
            }
            set index [lindex $best [expr {[llength $best] / 2}]]
            dict set used $index $net
            set x [lindex $positions $index]
            set low $pad
            set rest {}
            foreach run $open {
                if {$index in [dict get $run places]} {
                    lappend vias [list $x [dict get $run cut]]
                    set low [expr {min($low, [dict get $run cut])}]
                } else {
                    lappend rest $run
                }
            }
            set open $rest
            lappend metal2 [list [expr {$x - $wire}] $low [expr {$x + $wire}] $pad]
            lappend terminals [list $net $x $pad]
        }
    }
    dict create vias $vias metal2 $metal2 terminals $terminals
}
