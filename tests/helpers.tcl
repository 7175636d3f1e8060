lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require matis
package require tcltest 2
namespace import -force ::tcltest::*

set casesDir [file join [file dirname [file normalize [info script]]] cases]

# Runs a case deck from tests/cases in the test folder and returns that folder.
proc runCase {deck} {
    set dir [file join [tcltest::configure -tmpdir] [file rootname $deck]]
    file mkdir $dir
    file copy -force [file join $::casesDir $deck] $dir
    set here [pwd]
    cd $dir
    try {
        exec ngspice -b $deck >& [file rootname $deck].log
    } finally {
        cd $here
    }
    return $dir
}

# The complex differential response of a resonance plot, inp and inn as given.
proc caseGain {plot plus minus} {
    matis::response::difference [matis::raw::vector $plot $plus] [matis::raw::vector $plot $minus]
}

# Writes a small binary raw file of a real plot.
proc writeRaw {path names columns {promised {}}} {
    set npoints [llength [lindex $columns 0]]
    if {$promised eq ""} {
        set promised $npoints
    }
    set chan [open $path wb]
    puts -nonewline $chan "Title: written by the measurement tests\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
    puts -nonewline $chan "No. Variables: [llength $names]\nNo. Points: $promised\nVariables:\n"
    set i 0
    foreach name $names {
        puts -nonewline $chan "\t$i\t$name\tvoltage\n"
        incr i
    }
    puts -nonewline $chan "Binary:\n"
    for {set p 0} {$p < $npoints} {incr p} {
        foreach column $columns {
            puts -nonewline $chan [binary format q [lindex $column $p]]
        }
    }
    close $chan
}

# Scratch files and folders that a test file made in the test folder are removed before
# it reports, so tcltest finds the folder as it was.
set scratchBefore [glob -nocomplain -tails -directory [tcltest::configure -tmpdir] *]
proc cleanScratch {} {
    foreach name [glob -nocomplain -tails -directory [tcltest::configure -tmpdir] *] {
        if {$name ni $::scratchBefore} {
            file delete -force [file join [tcltest::configure -tmpdir] $name]
        }
    }
}

# A second-order bandpass H = (s w0/Q) / (s^2 + s w0/Q + w0^2) times a gain, written here.
proc bandpass {f0 q gain freqs {sign 1}} {
    set result {}
    foreach f $freqs {
        set x [expr {$f / $f0}]
        set re 0.0
        set im [expr {$x / $q}]
        set dre [expr {1.0 - $x * $x}]
        set dim [expr {$x / $q}]
        set den [expr {$dre * $dre + $dim * $dim}]
        lappend result [list [expr {$sign * $gain * ($re * $dre + $im * $dim) / $den}] \
                             [expr {$sign * $gain * ($im * $dre - $re * $dim) / $den}]]
    }
    return $result
}
proc sweep {start stop step} {
    set freqs {}
    for {set i 0} {$start + $i * $step <= $stop * (1 + 1e-12)} {incr i} {
        lappend freqs [expr {$start + $i * $step}]
    }
    return $freqs
}
