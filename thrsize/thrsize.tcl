# thrsize package and its ensemble

package require Tcl 8.6

namespace eval thrsize {
    variable home [file dirname [file normalize [info script]]]
}

namespace eval thrsize::cells {}

# HOME for a batch tool: the user's, or a scratch one when it is unset, empty or not
# writable, because Magic stops and xschem writes no netlist without a usable one
proc thrsize::tool_home {scratch {folder {}}} {
    global env
    if {[info exists env(HOME)] && $env(HOME) ne ""} {
        set path [file join $env(HOME) $folder]
        if {![catch {file mkdir $path}] && [file writable $path]} {
            return $env(HOME)
        }
    }
    file mkdir [file join $scratch $folder]
    return $scratch
}

proc thrsize::not_written {command args} {
    error "thrsize $command: not written yet"
}

# Sourced inside a proc, so that Magic's and xschem's globals stay untouched
proc thrsize::load_files {} {
    variable home

    # kit, equations and commands
    foreach file {kit.tcl equations.tcl spec.tcl size.tcl} {
        uplevel #0 [list source [file join $home $file]]
    }

    # cells, shared constructors first
    uplevel #0 [list source [file join $home cells devices.tcl]]
    foreach file [lsort [glob -nocomplain -directory [file join $home cells] *.tcl]] {
        if {[file tail $file] ne "devices.tcl"} {
            uplevel #0 [list source $file]
        }
    }

    # writers, when present
    set map [dict create \
        spec ::thrsize::spec \
        size ::thrsize::size::run \
        report {::thrsize::not_written report}]
    foreach command {emit layout bench} {
        set file [file join $home $command.tcl]
        if {[file isfile $file]} {
            uplevel #0 [list source $file]
            dict set map $command ::thrsize::${command}::run
        } else {
            dict set map $command [list ::thrsize::not_written $command]
        }
    }

    namespace ensemble create -command ::thrsize -map $map \
        -subcommands {spec size emit layout bench report}
}

thrsize::load_files

package provide thrsize 0.1
