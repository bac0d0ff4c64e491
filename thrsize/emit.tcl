# Schematic and symbol writer for xschem, with batch netlisting

namespace eval thrsize::emit {
    variable header {xschem version=3.4.7 file_version=1.2}
    variable note "* written by thrsize emit from the cell dict of"
    variable cells {pnp_array ptat_core vref ramp comparator}
    variable sizing build/sizing/wake33.tcl

    # drawing pitch in xschem units
    variable column 300
    variable row 200
    variable stub 20
    variable reach 100
    variable port_pitch 40
    variable port_gap 300

    # kit symbols, read once
    variable symbols {}
}

proc thrsize::emit::run {args} {
    set usage "usage: thrsize emit xschem|netlist|check ?options?"
    if {[llength $args] == 0} {
        error $usage
    }
    set args [lassign $args action]
    switch -- $action {
        xschem { schematics {*}$args }
        netlist { netlists {*}$args }
        check { check {*}$args }
        default { error "unknown emit action '$action'; $usage" }
    }
}

# Option parsing

proc thrsize::emit::options {arguments defaults} {
    set result $defaults
    if {[llength $arguments] % 2} {
        error "options come in pairs, got '$arguments'"
    }
    foreach {option value} $arguments {
        set key [string trimleft $option -]
        if {![string match -* $option] || ![dict exists $defaults $key]} {
            error "unknown option '$option', expected one of [lmap k [dict keys $defaults] {string cat - $k}]"
        }
        dict set result $key $value
    }
    dict for {key value} $result {
        if {$value eq "" && $key ne "cells"} {
            error "option -$key is required"
        }
    }
    return $result
}

proc thrsize::emit::load_sizing {file} {
    if {![file isfile $file]} {
        error "sizing file '$file' not found; run thrsize size first"
    }
    thrsize::size::load $file
}

# a cell is a proc of thrsize::cells that takes the sizing alone
proc thrsize::emit::known_cells {} {
    set result {}
    foreach command [info commands ::thrsize::cells::*] {
        if {[info args $command] eq "sizing"} {
            lappend result [namespace tail $command]
        }
    }
    lsort $result
}

proc thrsize::emit::cell {name sizing} {
    if {$name ni [known_cells]} {
        error "unknown cell '$name', expected one of {[known_cells]}"
    }
    if {[catch {thrsize::cells::$name $sizing} cell]} {
        error "cell $name: $cell"
    }
    foreach key {name ports devices placement} {
        if {![dict exists $cell $key]} {
            error "cell '$name' has no '$key'"
        }
    }
    return $cell
}

# xschem attribute strings

proc thrsize::emit::attributes {text} {
    set result {}
    set pattern {^\s*([^=\s]+)=(?:"((?:[^"\\]|\\.)*)"|(\S*))(.*)$}
    while {[regexp $pattern $text -> key quoted bare text]} {
        if {$bare eq ""} {
            dict set result $key [string map {\\\" \" \\\\ \\} $quoted]
        } else {
            dict set result $key $bare
        }
    }
    return $result
}

proc thrsize::emit::quote {value} {
    if {[regexp {^[^\s"\\]+$} $value]} {
        return $value
    }
    return "\"[string map {\\ \\\\ \" \\\"} $value]\""
}

proc thrsize::emit::unescape {text} {
    regsub -all {\\(.)} $text {\1}
}

proc thrsize::emit::escape {text} {
    string map {\\ \\\\ \{ \\\{ \} \\\}} $text
}

proc thrsize::emit::block {text tag} {
    # xschem escapes braces and backslashes inside a block, so the first bare closing brace ends it
    if {![regexp "(?w)^$tag \\{((?:\[^\\\\\}\]|\\\\.)*)\\}" $text -> body]} {
        return ""
    }
    unescape $body
}

# Symbol facts: pins in netlist order with their centres, attributes

proc thrsize::emit::parse_symbol {text source} {
    set pins {}
    foreach line [split $text \n] {
        if {![regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$} $line -> x1 y1 x2 y2 attributes]} {
            continue
        }
        set attributes [attributes [unescape $attributes]]
        if {![dict exists $attributes name]} {
            error "pin box without a name in $source: $line"
        }
        set order [expr {[dict exists $attributes sim_pinnumber] ? [dict get $attributes sim_pinnumber] : ""}]
        lappend pins [list [dict get $attributes name] \
            [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $order]
    }
    if {[llength $pins] == 0} {
        error "symbol $source has no pins"
    }

    # xschem orders pins by sim_pinnumber when every pin has one
    if {[lsearch -exact -index 3 $pins ""] < 0} {
        set pins [lsort -stable -integer -index 3 $pins]
    }

    set properties [attributes [block $text K]]
    set template {}
    if {[dict exists $properties template]} {
        set template [attributes [dict get $properties template]]
    }
    dict create pins [lmap pin $pins {lrange $pin 0 2}] properties $properties template $template
}

proc thrsize::emit::kit_symbol {kind} {
    variable symbols
    if {[dict exists $symbols $kind]} {
        return [dict get $symbols $kind]
    }
    set name [thrsize::kit::device $kind symbol]
    set file [file join [library] $name]
    if {![file isfile $file]} {
        error "kit symbol '$name' not found under [library]"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set symbol [parse_symbol $text $name]
    dict set symbol file $name
    dict set symbols $kind $symbol
    return $symbol
}

proc thrsize::emit::library {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    file join $env(PDK_ROOT) $thrsize::kit::pdk libs.tech xschem
}

# Kit pin names are matched to the cell's terminal keys without regard to case,
# whole or by a unique prefix (e for emitter).
proc thrsize::emit::pin_map {keys symbol device} {
    set names [lmap pin [dict get $symbol pins] {lindex $pin 0}]
    set result {}
    foreach key $keys {
        set match [lsearch -all -exact -nocase $names $key]
        if {[llength $match] == 0} {
            set match [lsearch -all -glob -nocase $names $key*]
        }
        if {[llength $match] != 1} {
            error "device $device: terminal '$key' matches no single pin of [dict get $symbol file] ($names)"
        }
        dict set result [lindex $names $match] $key
    }
    if {[dict size $result] != [llength $names]} {
        error "device $device: terminals {$keys} do not cover the pins {$names} of [dict get $symbol file]"
    }
    return $result
}

# Size keys of the cell dict name symbol attributes without regard to case (w for W)
proc thrsize::emit::sizes {device symbol} {
    set template [dict get $symbol template]
    set result {}
    dict for {key value} $device {
        if {$key in {name kind pins dummy}} {
            continue
        }
        set match [lsearch -inline -exact -nocase [dict keys $template] $key]
        if {$match eq ""} {
            error "device [dict get $device name]: '$key' is no attribute of [dict get $symbol file]"
        }
        lappend result $match $value
    }
    return $result
}

proc thrsize::emit::device_attributes {device symbol} {
    set name [dict get $device name]
    set kind [dict get $device kind]
    set template [dict get $symbol template]
    set format [dict get $symbol properties format]

    # the symbol's format carries the library prefix of the model
    set model [thrsize::kit::device $kind model]
    if {![regexp {(\S*)@model} $format -> prefix] || ![string match $prefix* $model]} {
        error "model '$model' does not fit the format of [dict get $symbol file]"
    }
    set result [list name $name model [string range $model [string length $prefix] end]]
    lappend result {*}[sizes $device $symbol]

    # multipliers stay at 1, parallel devices are separate instances
    foreach key {m mult MF} {
        if {[dict exists $template $key]} {
            lappend result $key 1
        }
    }
    if {[dict exists $template spiceprefix]} {
        lappend result spiceprefix [dict get $template spiceprefix]
    }
    return $result
}

# Symbols of our own cells

proc thrsize::emit::symbol_text {cell} {
    variable header
    variable note
    set name [dict get $cell name]
    set ports [dict get $cell ports]
    set count [llength $ports]
    set longest [tcl::mathfunc::max {*}[lmap port $ports {string length $port}] [string length $name]]
    set half [expr {max(60, 10 * ($longest + 2))}]
    set top [expr {-20 * $count}]
    set bottom [expr {20 * $count}]

    set lines [list "v {$header" "$note $name" "}" "G {}"]
    lappend lines "K {type=subcircuit" {format="@name @pinlist @symname"} {template="name=X1"} "}"
    lappend lines "V {}" "S {}" "E {}"

    # body, then pins on the left in port order, as xschem saves them
    lappend lines "L 4 -$half $top $half $top {}" "L 4 $half $top $half $bottom {}"
    lappend lines "L 4 -$half $bottom $half $bottom {}" "L 4 -$half $top -$half $bottom {}"
    set pin [expr {$half + 20}]
    set leads {}
    set boxes {}
    set names {}
    set y [expr {$top + 20}]
    foreach port $ports {
        lappend leads "L 7 -$pin $y -$half $y {}"
        lappend boxes "B 5 [expr {-$pin - 2.5}] [expr {$y - 2.5}] [expr {-$pin + 2.5}] [expr {$y + 2.5}] {[escape "name=$port dir=inout"]}"
        lappend names "T {[escape $port]} [expr {-$half + 5}] [expr {$y - 4}] 0 0 0.2 0.2 {}"
        incr y 40
    }
    lappend lines {*}$leads {*}$boxes {*}$names
    lappend lines "T {@symname} 0 [expr {$top - 25}] 0 0 0.3 0.3 {hcenter=true}"
    lappend lines "T {@name} 0 [expr {$bottom + 5}] 0 0 0.3 0.3 {hcenter=true}"
    return [join $lines \n]\n
}

# Schematics

proc thrsize::emit::label {drawing count x y dx dy net} {
    variable stub
    variable reach
    upvar 1 $drawing result $count index
    incr index

    # Labels on the left sit on the pin. Top, bottom and right pins get a short wire
    # outwards first, so that the label clears the kit's texts beside the symbol.
    set flip 1
    if {$dx < 0} {
        set flip 0
        set end [list $x $y]
    } elseif {$dy < 0} {
        set end [list $x [expr {$y - $stub}]]
    } elseif {$dy > 0} {
        set end [list $x [expr {$y + $stub}]]
    } else {
        set end [list [expr {$x + $reach}] $y]
    }
    lassign [lmap value [list $x $y {*}$end] {number $value}] x1 y1 x2 y2
    if {"$x1 $y1" ne "$x2 $y2"} {
        # lower end first, as xschem saves wires
        set ends [lsort -real -index 0 [lsort -real -index 1 [list [list $x1 $y1] [list $x2 $y2]]]]
        dict lappend result wires "N [join [concat {*}$ends]] {[escape "lab=[quote $net]"]}"
    }
    dict lappend result instances "C {devices/lab_pin.sym} $x2 $y2 0 $flip {[escape "name=l$index sig_type=std_logic lab=[quote $net]"]}"
}

proc thrsize::emit::number {value} {
    if {$value == round($value)} {
        return [expr {round($value)}]
    }
    return $value
}

proc thrsize::emit::instance {device symbol attributes x y drawing count} {
    upvar 1 $drawing result $count index
    set text {}
    foreach {key value} $attributes {
        lappend text "$key=[quote $value]"
    }
    dict lappend result instances "C {[dict get $symbol file]} $x $y 0 0 {[escape [join $text \n]]\n}"

    # a label with the net on every pin
    set map [pin_map [dict keys [dict get $device pins]] $symbol [dict get $device name]]
    foreach pin [dict get $symbol pins] {
        lassign $pin name dx dy
        set net [dict get $device pins [dict get $map $name]]
        label result index [expr {$x + $dx}] [expr {$y + $dy}] $dx $dy $net
    }
}

proc thrsize::emit::rows {cell} {
    set devices {}
    foreach device [dict get $cell devices] {
        set name [dict get $device name]
        if {[dict exists $devices $name]} {
            error "cell [dict get $cell name]: device $name is defined twice"
        }
        if {[regexp {^[lp][0-9]+$} $name]} {
            error "cell [dict get $cell name]: device name $name is kept for labels and ports"
        }
        dict set devices $name $device
    }

    # one drawing row per placement row, bottom to top
    set rows {}
    set placed {}
    foreach item [dict get $cell placement] {
        lassign $item type name members
        switch -- $type {
            row - string { set lines [list $members] }
            grid - array { set lines $members }
            block { set lines [list [list $members]] }
            default { error "cell [dict get $cell name]: unknown placement item '$type'" }
        }
        foreach line $lines {
            foreach member $line {
                if {![dict exists $devices $member]} {
                    error "cell [dict get $cell name]: placement '$name' names unknown device $member"
                }
                if {$member in $placed} {
                    error "cell [dict get $cell name]: device $member is placed twice"
                }
                lappend placed $member
            }
            lappend rows [list $name $line]
        }
    }

    set rest [lmap name [dict keys $devices] {expr {$name in $placed ? [continue] : $name}}]
    if {[llength $rest]} {
        lappend rows [list unplaced $rest]
    }
    list $devices $rows
}

proc thrsize::emit::schematic_text {cell sizing} {
    variable header
    variable note
    variable column
    variable row
    variable port_pitch
    variable port_gap
    lassign [rows $cell] devices rows
    set count 0

    # texts, wires and instances in the order that xschem saves them
    set drawing [dict create texts {} wires {} instances {}]

    # ports, top to bottom in port order
    set top [expr {-$row * ([llength $rows] - 1) - 40}]
    set y $top
    set index 0
    foreach port [dict get $cell ports] {
        incr index
        dict lappend drawing instances "C {devices/iopin.sym} -$port_gap $y 0 0 {[escape "name=p$index lab=[quote $port]"]}"
        incr y $port_pitch
    }

    # devices, one row per placement row
    set y 0
    foreach line $rows {
        lassign $line name members
        dict lappend drawing texts "T {$name} -150 [expr {$y - 10}] 0 0 0.3 0.3 {}"
        set x 0
        foreach member $members {
            set device [dict get $devices $member]
            if {[dict get $device kind] eq "cell"} {
                set subcell [cell [dict get $device cell] $sizing]
                set symbol [parse_symbol [symbol_text $subcell] [dict get $device cell].sym]
                dict set symbol file [dict get $device cell].sym
                if {[dict keys [dict get $device pins]] ne [dict get $subcell ports]} {
                    error "device $member: pins {[dict keys [dict get $device pins]]} are not the ports {[dict get $subcell ports]} of [dict get $subcell name]"
                }
                if {![string match -nocase x* $member]} {
                    error "device $member: a subcell instance name must begin with X"
                }
                set attributes [list name $member]
                set width 2
            } else {
                set symbol [kit_symbol [dict get $device kind]]
                set attributes [device_attributes $device $symbol]
                set width 1
            }
            instance $device $symbol $attributes [expr {$x + ($width - 1) * $column / 2}] $y drawing count
            incr x [expr {$width * $column}]
        }
        incr y -$row
    }

    set lines [list "v {$header" "$note [dict get $cell name]" "}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    dict for {section content} $drawing {
        lappend lines {*}$content
    }
    return [join $lines \n]\n
}

proc thrsize::emit::write {file text} {
    set handle [open $file w]
    fconfigure $handle -translation lf
    puts -nonewline $handle $text
    close $handle
}

proc thrsize::emit::schematics {args} {
    variable cells
    variable sizing
    set options [options $args [dict create out "" sizing $sizing cells $cells]]
    set names [dict get $options cells]
    if {[llength $names] == 0} {
        error "no cells given"
    }
    set values [load_sizing [dict get $options sizing]]

    # build every view before writing any
    set views {}
    foreach name $names {
        set cell [cell $name $values]
        if {[dict get $cell name] ne $name} {
            error "cell proc $name returns a cell named '[dict get $cell name]'"
        }
        dict set views $name.sch [schematic_text $cell $values]
        dict set views $name.sym [symbol_text $cell]
    }

    set directory [dict get $options out]
    file mkdir $directory
    dict for {file text} $views {
        write [file join $directory $file] $text
    }
    return [lmap file [dict keys $views] {file join $directory $file}]
}

# Netlisting in batch xschem

proc thrsize::emit::netlist_one {directory name output} {
    set schematic [file normalize [file join $directory $name.sch]]
    if {![file isfile $schematic]} {
        error "schematic $schematic not found; run thrsize emit xschem first"
    }
    if {[auto_execok xschem] eq ""} {
        error "xschem not found on PATH"
    }
    set rcfile [file join [library] xschemrc]
    set netlist [file join $output $name.spice]
    file delete $netlist

    # Undo in memory keeps parallel starts from cutting a hierarchical netlist short.
    # Our own symbols are found through the library path, as xschem looks for them
    # in the working folder otherwise. The kit's xschemrc opens a TCP port for bespice, which
    # a batch run does not need.
    set settings [list "set undo_type memory" "set lvs_netlist 1" "set bespice_listen_port {}" \
        "set XSCHEM_LIBRARY_PATH [file dirname $schematic]:\$XSCHEM_LIBRARY_PATH"]
    # xschem exits 1 without a netlist when HOME has no .xschem folder
    set home [thrsize::tool_home [file join [file normalize $output] .home] .xschem]
    set command [list xschem -n -s -q -x -r --rcfile $rcfile --tcl [join $settings "; "] \
        -o [file normalize $output] -N $name.spice $schematic]
    if {[catch {exec env HOME=$home {*}$command < /dev/null 2>@1} messages]} {
        error "xschem failed on $name.sch: $messages"
    }
    foreach line [split $messages \n] {
        if {[regexp -nocase {error|not found|cannot|can't|fatal} $line]} {
            error "xschem reported a problem on $name.sch: $line"
        }
    }
    if {![file isfile $netlist] || [file size $netlist] == 0} {
        error "xschem wrote no netlist for $name.sch: $messages"
    }
    check_netlist $netlist $name [file join $directory $name.sym]
    return $netlist
}

proc thrsize::emit::netlists {args} {
    variable cells
    set options [options $args [dict create in "" out "" cells $cells]]
    if {[llength [dict get $options cells]] == 0} {
        error "no cells given"
    }
    file mkdir [dict get $options out]

    # one at a time, parallel starts lose netlists
    set result {}
    foreach name [dict get $options cells] {
        lappend result [netlist_one [dict get $options in] $name [dict get $options out]]
    }
    return $result
}

# Netlist reading

# Lines of a SPICE file with the continuation lines joined
proc thrsize::emit::spice_lines {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc thrsize::emit::read_netlist {file} {
    set lines [spice_lines $file]
    set subcircuits {}
    set current ""
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt {
                if {$current ne ""} {
                    error "$file: .subckt [lindex $words 1] inside $current"
                }
                set current [lindex $words 1]
                if {[dict exists $subcircuits $current]} {
                    error "$file: subcircuit $current defined twice"
                }
                dict set subcircuits $current ports [lrange $words 2 end]
                dict set subcircuits $current instances {}
            }
            .ends {
                if {$current eq ""} {
                    error "$file: .ends outside a subcircuit"
                }
                set current ""
            }
            x* {
                if {$current eq ""} {
                    error "$file: instance outside a subcircuit: $line"
                }
                set parameters {}
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                        dict set parameters [string tolower $key] $value
                    } else {
                        lappend nodes $word
                    }
                }
                set instance [string toupper [lindex $words 0]]
                if {[dict exists $subcircuits $current instances $instance]} {
                    error "$file: instance $instance twice in $current"
                }
                dict set subcircuits $current instances $instance \
                    [dict create nets [lrange $nodes 0 end-1] model [lindex $nodes end] parameters $parameters]
            }
            .* {}
            default {
                error "$file: unexpected line in netlist: $line"
            }
        }
    }
    if {$current ne ""} {
        error "$file: subcircuit $current has no .ends"
    }
    return $subcircuits
}

proc thrsize::emit::symbol_pins {file} {
    if {![file isfile $file]} {
        error "symbol $file not found"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    lmap pin [dict get [parse_symbol $text $file] pins] {lindex $pin 0}
}

proc thrsize::emit::check_netlist {file name symbol} {
    set subcircuits [read_netlist $file]
    if {![dict exists $subcircuits $name]} {
        error "$file: no .subckt $name"
    }
    set ports [dict get $subcircuits $name ports]
    set expected [symbol_pins $symbol]
    if {$ports ne $expected} {
        error "$file: .subckt $name has ports {$ports}, the symbol has {$expected}"
    }

    # every instance is a kit device or a subcircuit of the same file
    set models [lmap kind [dict keys $thrsize::kit::devices] {thrsize::kit::device $kind model}]
    dict for {subcircuit body} $subcircuits {
        dict for {instance fields} [dict get $body instances] {
            set model [dict get $fields model]
            if {$model ni $models && ![dict exists $subcircuits $model]} {
                error "$file: $instance in $subcircuit uses $model, which the netlist does not define"
            }
        }
    }
    return $subcircuits
}

# Netlist against the cell dict

proc thrsize::emit::compare {subcircuits cell sizing} {
    set name [dict get $cell name]
    if {![dict exists $subcircuits $name]} {
        return [list "no subcircuit $name"]
    }
    set problems {}
    set ports [dict get $subcircuits $name ports]
    if {$ports ne [dict get $cell ports]} {
        lappend problems "$name: ports {$ports}, expected {[dict get $cell ports]}"
    }

    set instances [dict get $subcircuits $name instances]
    set seen {}
    set subcells {}
    foreach device [dict get $cell devices] {
        set device_name [dict get $device name]
        set kind [dict get $device kind]
        if {$kind eq "cell"} {
            set instance [string toupper $device_name]
            set subcell [cell [dict get $device cell] $sizing]
            set nets [dict values [dict get $device pins]]
            set model [dict get $device cell]
            set parameters {}
            if {$model ni $subcells} {
                lappend subcells $model
                lappend problems {*}[compare $subcircuits $subcell $sizing]
            }
        } else {
            set symbol [kit_symbol $kind]
            set prefix [expr {[dict exists $symbol template spiceprefix] ? [dict get $symbol template spiceprefix] : ""}]
            set instance [string toupper $prefix$device_name]
            set map [pin_map [dict keys [dict get $device pins]] $symbol $device_name]
            set nets [lmap pin [dict get $symbol pins] {dict get $device pins [dict get $map [lindex $pin 0]]}]
            set model [thrsize::kit::device $kind model]
            set parameters [sizes $device $symbol]
        }
        lappend seen $instance

        if {![dict exists $instances $instance]} {
            lappend problems "$name: device $device_name missing"
            continue
        }
        set found [dict get $instances $instance]
        if {[dict get $found nets] ne $nets} {
            lappend problems "$name: $device_name on {[dict get $found nets]}, expected {$nets}"
        }
        if {![string equal -nocase [dict get $found model] $model]} {
            lappend problems "$name: $device_name is [dict get $found model], expected $model"
        }
        foreach {key value} $parameters {
            set key [string tolower $key]
            if {![dict exists $found parameters $key]} {
                lappend problems "$name: $device_name has no $key"
            } elseif {![string is double -strict [dict get $found parameters $key]]
                    || [dict get $found parameters $key] != $value} {
                lappend problems "$name: $device_name has $key=[dict get $found parameters $key], expected $value"
            }
        }

        # no multiplier other than 1 on any instance
        foreach key {m mult mf} {
            if {[dict exists $found parameters $key] && [dict get $found parameters $key] ne "1"} {
                lappend problems "$name: $device_name has $key=[dict get $found parameters $key]"
            }
        }
    }

    foreach instance [dict keys $instances] {
        if {$instance ni $seen} {
            lappend problems "$name: extra instance $instance"
        }
    }
    return $problems
}

proc thrsize::emit::check {args} {
    variable cells
    variable sizing
    set options [options $args [dict create in "" sizing $sizing cells $cells]]
    set values [load_sizing [dict get $options sizing]]
    set problems {}
    foreach name [dict get $options cells] {
        set file [file join [dict get $options in] $name.spice]
        if {![file isfile $file]} {
            error "netlist $file not found; run thrsize emit netlist first"
        }
        lappend problems {*}[compare [read_netlist $file] [cell $name $values] $values]
    }
    if {[llength $problems]} {
        error "netlist differs from the cell dict:\n[join $problems \n]"
    }
    return "[llength [dict get $options cells]] netlists match their cell dicts"
}
