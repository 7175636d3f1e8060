# Runs ngspice decks for the benches.

namespace eval ::matis::run {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# Text of the corner header and the cells that signoff gives a command bench.
proc ::matis::run::preamble {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set: run the bench through signoff"
        }
        if {![file readable $::env($name)]} {
            error "$name names $::env($name), which cannot be read"
        }
    }
    return ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
}

# The folder for this run's decks, raw files and logs.
proc ::matis::run::folder {} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [file join [pwd] build run]
    }
    file mkdir $dir
    return $dir
}

# Writes deck text to NAME.spice in the run folder, runs ngspice in batch mode and fails
# on a non-zero exit, on any error line in the log, or on a missing output file.
# Returns the log text.
proc ::matis::run::deck {name text outputs} {
    set dir [folder]
    set path [file join $dir $name.spice]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    foreach output $outputs {
        file delete -force [file join $dir $output]
    }
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $path >& $log} message]
    cd $here
    set chan [open $log r]
    set text [read $chan]
    close $chan
    if {$status} {
        error "ngspice failed on $path ($message); see $log"
    }
    check_log $text $log
    foreach output $outputs {
        if {![file exists [file join $dir $output]]} {
            error "ngspice wrote no $output for $path; see $log"
        }
    }
    return $text
}

# Fails on the error lines that ngspice prints while still exiting 0.
proc ::matis::run::check_log {text where} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y} $line]
                || [regexp -nocase {simulation interrupted|timestep too small|singular matrix|no convergence|doAnalyses: } $line]
                || [regexp -nocase {measure.*failed|failed.*measure} $line]} {
            error "ngspice reported '[string trim $line]' in $where"
        }
    }
}

# Prints a figure in the form signoff reads.
proc ::matis::run::figure {name value {format %.4g}} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "figure $name is not a number: $value"
    }
    puts "$name = [format $format $value]"
}
