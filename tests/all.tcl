#!/usr/bin/env tclsh
package require tcltest 2

set here [file normalize [file dirname [info script]]]
set work [file normalize [file join [pwd] build tests]]
file delete -force $work
file mkdir $work

# KNOWN MISSES
# A failing case named in known_misses is printed as a listed miss and does not fail the run.
set misses {}
if {[file exists [file join $here known_misses]]} {
    set chan [open [file join $here known_misses]]
    foreach line [split [read $chan] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $chan
}

# RUN
set log [file join $work tcltest.log]
tcltest::configure -testdir $here -file *.test -tmpdir $work -singleproc 1 \
    -verbose {pass error} -outfile $log
tcltest::runAllTests
close [tcltest::outputChannel]

# TALLY
set chan [open $log]
set text [read $chan]
close $chan
puts $text
set passed [llength [regexp -all -inline -line {^\+\+\+\+ \S+ PASSED} $text]]
set failedNames [lmap {line name} [regexp -all -inline -line {^==== (\S+) FAILED} $text] {set name}]
set listed {}
set unlisted {}
foreach name $failedNames {
    if {$name in $misses} {
        lappend listed $name
    } else {
        lappend unlisted $name
    }
}
foreach name $listed {
    puts "listed miss: $name"
}
foreach name $misses {
    if {$name ni $failedNames} {
        puts "listed miss now passes: $name (remove it from known_misses)"
    }
}
if {[regexp {Files with failing tests|Test files exiting with errors} $text] && [llength $failedNames] == 0} {
    puts "a test file failed outside any test"
    exit 1
}
puts "[expr {$passed + [llength $listed]}] cases, $passed passed, [llength $listed] listed misses"
puts "$passed passed, [llength $unlisted] failed"

# The log has been printed, so the test folder goes too.
file delete -force $work
if {$passed == 0 || [llength $unlisted] > 0} {
    exit 1
}
