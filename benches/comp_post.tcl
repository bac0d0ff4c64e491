# comp bench post script: t_d, OSC's duty and frequency and the VREF kick, once the core current is checked

set root [pwd]
lappend auto_path [file join $root thrsize]
package require thrsize

if {[catch {thrsize::bench::comp_post [array get env] [file join $root build sizing wake33.tcl]} figures]} {
    puts stderr "comp post: $figures"
    exit 1
}
foreach {name value} $figures {
    puts "$name = $value"
}
