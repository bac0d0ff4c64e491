# startup crossing bench post script: start-up time, settled frequency and kicks from the waveforms

set root [pwd]
lappend auto_path [file join $root thrsize]
package require thrsize

if {[catch {thrsize::bench::startup_post [array get env]} figures]} {
    puts stderr "startup post: $figures"
    exit 1
}
foreach {name value} $figures {
    puts "$name = $value"
}
