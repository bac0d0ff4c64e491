# Helpers shared by the test files

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc slurp {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {file text} {
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
}

# HOME as it was, to put back after a test that unsets it
proc save_home {} {
    global env
    if {[info exists env(HOME)]} {
        return [list $env(HOME)]
    }
    return {}
}

proc restore_home {saved} {
    global env
    if {[llength $saved]} {
        set env(HOME) [lindex $saved 0]
    } else {
        unset -nocomplain env(HOME)
    }
}
