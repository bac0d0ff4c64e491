# Layout writer: terminals and the channel router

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

# Channels with the flanking supplies added where a shielded net runs. The lead
# nets take the tracks nearest the band, in their given order, so that their
# risers stay short and cross no other track.
proc thrsize::layout::shield_channels {channels flanks shielded {lead {}}} {
    dict map {index nets} $channels {
        set first [lmap net $lead {expr {$net in $nets ? $net : [continue]}}]
        set nets [concat $first [lmap net $nets {expr {$net in $first ? [continue] : $net}}]]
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

# Track slots of each channel, counted from the band up. The lead nets are
# packed from the bottom, two sharing a slot where their spans keep clear of
# each other, and every other net takes a slot of its own above them in the
# channel's order. A lead net that also runs in another channel reaches the
# trunks at the right, so it keeps its slot up to the edge.
proc thrsize::layout::channel_slots {channels plan band_of lead} {
    variable terminals
    set presence [dict create]
    dict for {index nets} $channels {
        foreach net $nets {
            dict incr presence $net
        }
    }
    set spans [dict create]
    dict for {net groups} $plan {
        foreach group $groups {
            set index [dict get $band_of [lindex $group 0]]
            dict lappend spans $index,$net [dict get [lindex $terminals [lindex $group 0]] route]
        }
    }
    set clear [expr {2 * [rule track_overhang] + [rule lead_space]}]

    set result [dict create]
    dict for {index nets} $channels {
        set taken {}
        set slots [dict create]
        foreach net $nets {
            if {$net ni $lead} {
                continue
            }
            set xs [dict get $spans $index,$net]
            set left [tcl::mathfunc::min {*}$xs]
            set right [expr {[dict get $presence $net] > 1 ? 1e9 : [tcl::mathfunc::max {*}$xs]}]
            set slot 0
            while {1} {
                set free 1
                foreach entry $taken {
                    lassign $entry other low high
                    if {$other == $slot && $left < $high + $clear && $low < $right + $clear} {
                        set free 0
                        break
                    }
                }
                if {$free} {
                    break
                }
                incr slot
            }
            lappend taken [list $slot $left $right]
            dict set slots $net $slot
        }
        set next [expr {[dict size $slots] ? [slot_count $slots] : 0}]
        foreach net $nets {
            if {![dict exists $slots $net]} {
                dict set slots $net $next
                incr next
            }
        }
        dict set result $index $slots
    }
    return $result
}

proc thrsize::layout::slot_count {slots} {
    expr {[tcl::mathfunc::max {*}[dict values $slots]] + 1}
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
