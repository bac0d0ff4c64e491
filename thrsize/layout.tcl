# thrsize layout: draws a cell in Magic

namespace eval thrsize::layout {
    variable home [file dirname [file normalize [info script]]]
}

proc thrsize::layout::run {args} {
    variable home

    if {[llength $args] % 2} {
        error "usage: thrsize layout -cell NAME ?-sizing FILE? ?-out DIR?"
    }
    set options [dict create -cell "" -sizing build/sizing/wake33.tcl -out build/layout]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "thrsize layout: unknown option '$key'"
        }
        dict set options $key $value
    }
    set cell [dict get $options -cell]
    if {$cell eq ""} {
        error "thrsize layout: -cell is required"
    }
    if {[info commands ::thrsize::cells::$cell] eq ""} {
        error "thrsize layout: no cell '$cell' in thrsize/cells"
    }
    set sizing [file normalize [dict get $options -sizing]]
    if {![file readable $sizing]} {
        error "thrsize layout: cannot read sizing '$sizing'"
    }
    set out [file normalize [dict get $options -out]]
    file mkdir $out
    clear $cell $out

    # Inside Magic
    if {[info commands ::magic::gencell] ne ""} {
        if {[info commands ::thrsize::layout::draw] eq ""} {
            uplevel #0 [list source [file join $home layout_draw.tcl]]
        }
        draw $cell [thrsize::size::load $sizing] $out
        return
    }

    batch $cell $sizing $out
}

# Old drawings of a cell go before a new draw and after a failed one, so that
# make and signoff never take a stale or half-made GDS for the current one
proc thrsize::layout::clear {cell out} {
    file delete [file join $out $cell.gds] [file join $out $cell.mag]
}

# Magic in batch mode, one session for the cell and its subcells
proc thrsize::layout::batch {cell sizing out} {
    variable home

    set pdk $::thrsize::kit::pdk
    set magicrc [file join $::env(PDK_ROOT) $pdk libs.tech magic $pdk.magicrc]
    if {![file readable $magicrc]} {
        error "thrsize layout: no Magic startup file at $magicrc"
    }
    set script [file join $out $cell.layout.tcl]
    set handle [open $script w]
    puts $handle [list set auto_path [linsert $::auto_path 0 $home]]
    puts $handle [list set cell $cell]
    puts $handle [list set sizing $sizing]
    puts $handle [list set out $out]
    puts $handle {
if {[catch {
    package require thrsize
    thrsize layout -cell $cell -sizing $sizing -out $out
} message]} {
    puts stderr "thrsize layout: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
}
    close $handle

    set home [thrsize::tool_home [file join $out .home]]
    set command [list env HOME=$home magic -dnull -noconsole -rcfile $magicrc $script]
    set log [file join $out $cell.layout.log]
    set previous [pwd]
    cd $out
    set failed [catch {exec {*}$command < /dev/null > $log 2>@1} message]
    cd $previous

    # Magic reports some failures only in its log
    set handle [open $log]
    set text [read $handle]
    close $handle
    set errors [log_errors $text]
    if {$failed || [llength $errors]} {
        clear $cell $out
        error "thrsize layout: Magic failed on $cell (log in $log)\n[join [lrange $errors 0 9] \n]"
    }
}

# Lines of a Magic log that mean a failed draw. A label with no name is one,
# since Magic goes on and writes the cell without it.
proc thrsize::layout::log_errors {text} {
    regexp -all -line -inline {^(?:thrsize layout:.*|.*(?:[Ee]rror|must be at least|must be >=|null label name).*)$} $text
}
