# thrsize from the shell: tclsh thrsize/cli.tcl SUBCOMMAND ?ARG ...?

lappend auto_path [file dirname [file normalize [info script]]]
package require thrsize

if {[catch {thrsize {*}$argv} message]} {
    puts stderr "thrsize: $message"
    exit 1
}
