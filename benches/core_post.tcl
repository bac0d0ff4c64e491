# core bench post script: the sizer's branch current at the run's corner against ngspice

set root [pwd]
lappend auto_path [file join $root thrsize]
package require thrsize

if {[catch {thrsize::bench::core_post [array get env] [file join $root build sizing wake33.tcl]} figures]} {
    puts stderr "core post: $figures"
    exit 1
}
foreach {name value} $figures {
    puts "$name = $value"
}
