package require tcltest 2.5
namespace import tcltest::*
file mkdir build/test
configure -tmpdir build/test {*}$argv
source [file join [file dirname [info script]] helpers.tcl]

# one-operator changes, read from their list
proc read_mutants {file} {
    set lines [split [slurp $file] \n]
    set mutants {}
    foreach line $lines {
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        set first [string first " :: " $line]
        set last [string last " :: " $line]
        set arrow [string first " => " $line]
        if {$first < 0 || $last <= $first || $arrow < $first || $arrow > $last} {
            error "$file: cannot read '$line'"
        }
        lappend mutants [string range $line 0 $first-1] [string range $line $first+4 $arrow-1] \
            [string range $line $arrow+4 $last-1] [string range $line $last+4 end]
    }
    return $mutants
}
set mutants [read_mutants tests/cases/mutants.txt]

set root [pwd]
set work [file join $root build test mutants]

# Failures of a test file run from the current folder, or {} when it printed no totals
proc run_file {file} {
    catch {exec [info nameofexecutable] [file join tests $file] << "" 2>@1} output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]} {
        return $failed
    }
    return {}
}

proc caught {index file from to} {
    set copy [file join $::work $index]
    file delete -force $copy
    file mkdir [file join $copy tests]
    foreach folder {thrsize specs} {
        file copy [file join $::root $folder] [file join $copy $folder]
    }
    foreach item {helpers.tcl size.test equations.test cases} {
        file copy [file join $::root tests $item] [file join $copy tests $item]
    }

    set path [file join $copy thrsize $file]
    set text [slurp $path]
    set first [string first $from $text]
    if {$first < 0} {
        return "no '$from' in $file"
    }
    if {[string first $from $text [expr {$first + 1}]] >= 0} {
        return "'$from' is not unique in $file"
    }
    spill $path [string replace $text $first [expr {$first + [string length $from] - 1}] $to]

    # The quick equation tests run first, and the sizing tests only when they pass. A
    # crash before the summary counts as caught, as in tests/all.tcl.
    set previous [pwd]
    cd $copy
    set verdict survived
    foreach test {equations.test size.test} {
        set failed [run_file $test]
        if {$failed eq "" || $failed > 0} {
            set verdict caught
            break
        }
    }
    cd $previous
    file delete -force $copy
    return $verdict
}

test mutants-0.1 {the unchanged package passes in its copy} -body {
    caught 0 size.tcl {dict create sizing $sizing lines $lines} {dict create sizing $sizing lines $lines}
} -result survived

test mutants-0.2 {a change whose text is missing or not unique is reported, not run} -body {
    list [caught 0 size.tcl {no such text} {x}] [caught 0 equations.tcl {set value} {x}]
} -result {{no 'no such text' in size.tcl} {'set value' is not unique in equations.tcl}}

test mutants-0.3 {a garbled line of the list is refused} -body {
    set file [file join [temporaryDirectory] garbled_mutants.txt]
    spill $file "equations.tcl :: a -> b :: no arrow\n"
    catch {read_mutants $file} message
    file delete $file
    set message
} -match glob -result {*: cannot read 'equations.tcl :: a -> b :: no arrow'}

set index 0
foreach {file from to title} $mutants {
    incr index
    test mutants-$index "$file: $title" -body {
        caught $index $file $from $to
    } -result caught
}

file delete -force $work
cleanupTests
