# ngspice raw files, binary and ascii, one or more plots a file.

namespace eval ::matis::raw {
    namespace export read
}

# Returns a list of plots. Each plot is a dict with title, plotname, flags, complex,
# names (in file order), points, and vectors (name -> list of reals, or for complex
# plots name -> list of {re im} pairs).
proc ::matis::raw::read {path} {
    if {![file exists $path]} {
        error "raw file $path is missing"
    }
    set chan [open $path rb]
    set data [::read $chan]
    close $chan
    if {[string length $data] == 0} {
        error "raw file $path is empty"
    }
    set plots {}
    set offset 0
    set length [string length $data]
    while {$offset < $length} {
        # skip blank padding between plots
        while {$offset < $length && [string index $data $offset] in {"\n" "\r" " "}} {
            incr offset
        }
        if {$offset >= $length} break
        lassign [ReadPlot $path $data $offset] plot offset
        lappend plots $plot
    }
    if {[llength $plots] == 0} {
        error "raw file $path holds no plot"
    }
    return $plots
}

proc ::matis::raw::HeaderLine {path data offsetVar} {
    upvar 1 $offsetVar offset
    set end [string first "\n" $data $offset]
    if {$end < 0} {
        error "raw file $path is truncated inside its header"
    }
    set line [string trimright [string range $data $offset [expr {$end - 1}]] "\r"]
    set offset [expr {$end + 1}]
    return $line
}

proc ::matis::raw::ReadPlot {path data offset} {
    set plot [dict create title "" plotname "" flags "" complex 0]
    set nvars -1
    set npoints -1
    set names {}

    # HEADER
    while 1 {
        set line [HeaderLine $path $data offset]
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            error "raw file $path has an unreadable header line: [string range $line 0 60]"
        }
        switch -- $key {
            Title { dict set plot title $value }
            Date - Command - Option {}
            Plotname { dict set plot plotname $value }
            Flags {
                dict set plot flags $value
                dict set plot complex [expr {[string first complex $value] >= 0}]
            }
            "No. Variables" {
                if {![string is integer -strict $value] || $value < 1} {
                    error "raw file $path has a bad variable count '$value'"
                }
                set nvars $value
            }
            "No. Points" {
                if {![string is integer -strict $value] || $value < 0} {
                    error "raw file $path has a bad point count '$value'"
                }
                set npoints $value
            }
            Variables {
                if {$nvars < 0 || $npoints < 0} {
                    error "raw file $path lists variables before their counts"
                }
                for {set i 0} {$i < $nvars} {incr i} {
                    set line [HeaderLine $path $data offset]
                    set fields [regexp -inline -all {\S+} $line]
                    if {[llength $fields] < 3 || [lindex $fields 0] != $i} {
                        error "raw file $path has a bad variable line: $line"
                    }
                    lappend names [lindex $fields 1]
                }
            }
            Binary {
                return [list [ReadBinary $path $data $offset $plot $names $npoints] \
                            [expr {$offset + $npoints * [llength $names] * ([dict get $plot complex] ? 16 : 8)}]]
            }
            Values {
                return [ReadAscii $path $data $offset $plot $names $npoints]
            }
            default {
                error "raw file $path has an unknown header key '$key'"
            }
        }
    }
}

proc ::matis::raw::ReadBinary {path data offset plot names npoints} {
    set nvars [llength $names]
    if {$nvars == 0} {
        error "raw file $path has no variable list"
    }
    set complex [dict get $plot complex]
    set width [expr {$complex ? 2 : 1}]
    set count [expr {$npoints * $nvars * $width}]
    set have [expr {([string length $data] - $offset) / 8}]
    if {$have < $count} {
        error "raw file $path is truncated: $npoints points promise $count values, $have are there"
    }
    binary scan $data @${offset}q$count values
    set vectors [dict create]
    foreach name $names {
        dict set vectors $name {}
    }
    set index 0
    for {set p 0} {$p < $npoints} {incr p} {
        foreach name $names {
            if {$complex} {
                dict lappend vectors $name [lrange $values $index [expr {$index + 1}]]
                incr index 2
            } else {
                dict lappend vectors $name [lindex $values $index]
                incr index
            }
        }
    }
    dict set plot names $names
    dict set plot points $npoints
    dict set plot vectors $vectors
    return $plot
}

proc ::matis::raw::ReadAscii {path data offset plot names npoints} {
    set complex [dict get $plot complex]
    set vectors [dict create]
    foreach name $names {
        dict set vectors $name {}
    }
    for {set p 0} {$p < $npoints} {incr p} {
        set first 1
        # ngspice leaves a blank line after each point
        while {$offset < [string length $data] && [string index $data $offset] in {"\n" "\r"}} {
            incr offset
        }
        foreach name $names {
            set end [string first "\n" $data $offset]
            if {$end < 0} {
                set end [string length $data]
            }
            set line [string trim [string range $data $offset [expr {$end - 1}]]]
            if {$line eq "" && $end >= [string length $data]} {
                error "raw file $path is truncated at point $p of $npoints"
            }
            set offset [expr {$end + 1}]
            set fields [regexp -inline -all {\S+} $line]
            if {$first} {
                if {[llength $fields] != 2 || [lindex $fields 0] != $p} {
                    error "raw file $path has a bad value line at point $p: $line"
                }
                set text [lindex $fields 1]
                set first 0
            } else {
                if {[llength $fields] != 1} {
                    error "raw file $path has a bad value line at point $p: $line"
                }
                set text [lindex $fields 0]
            }
            if {$complex} {
                set parts [split $text ,]
                if {[llength $parts] != 2 || ![string is double -strict [lindex $parts 0]] \
                        || ![string is double -strict [lindex $parts 1]]} {
                    error "raw file $path has a bad complex value '$text'"
                }
                dict lappend vectors $name [list [expr {double([lindex $parts 0])}] [expr {double([lindex $parts 1])}]]
            } else {
                if {![string is double -strict $text]} {
                    error "raw file $path has a bad value '$text'"
                }
                dict lappend vectors $name [expr {double($text)}]
            }
        }
    }
    dict set plot names $names
    dict set plot points $npoints
    dict set plot vectors $vectors
    return [list $plot $offset]
}

# The named vector of a plot, as reals (complex values give their real part unless
# -complex is asked for).
proc ::matis::raw::vector {plot name} {
    set vectors [dict get $plot vectors]
    foreach candidate [list $name [string tolower $name]] {
        if {[dict exists $vectors $candidate]} {
            return [dict get $vectors $candidate]
        }
    }
    foreach key [dict keys $vectors] {
        if {[string equal -nocase $key $name]} {
            return [dict get $vectors $key]
        }
    }
    error "raw plot '[dict get $plot plotname]' has no vector $name (it has [join [dict get $plot names] {, }])"
}

# The real axis (time or frequency) of a plot.
proc ::matis::raw::axis {plot} {
    set name [lindex [dict get $plot names] 0]
    set values [vector $plot $name]
    if {[dict get $plot complex]} {
        return [lmap value $values {lindex $value 0}]
    }
    return $values
}
