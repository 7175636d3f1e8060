# Reads the array tables ([[corner]], [[spec]]) of a signoff configuration. Only the flat
# key = value lines that these tables use are understood: strings, numbers, booleans and
# one-line arrays, which are returned as their text.

namespace eval ::config {}

proc ::config::tables {path table} {
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan
    set result {}
    set current {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend result $current
            }
            set inside [expr {$line eq "\[\[$table\]\]"}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.*)$} $line -> key value]} {
            error "$path: cannot read '$line'"
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend result $current
    }
    return $result
}
