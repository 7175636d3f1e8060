lappend auto_path [file join [file dirname [info script]] .. tcl]
package require matis

# The deck body follows its title line, after the corner and the cells.
set chan [open [file join [file dirname [info script]] cmfb.spice]]
set lines [split [read $chan] \n]
close $chan

# SCHEMATIC CORE
# The loop can only be opened inside the biquad's core, which the drawn cell does not bring
# out, so the core and its sub-circuits come from the schematic while the other blocks come
# from signoff. The schematic's own matis_biquad wrapper is left out, so it cannot clash
# with the extracted cell of that name.
set chan [open [file join [file dirname [info script]] .. design matis_biquad.spice]]
set core {}
set skip 0
foreach line [split [read $chan] \n] {
    if {[regexp -nocase {^\.subckt\s+matis_biquad\s} $line]} {
        set skip 1
    }
    if {!$skip} {
        lappend core $line
    }
    if {$skip && [regexp -nocase {^\.ends} $line]} {
        set skip 0
    }
}
close $chan
if {![regexp -nocase {\.subckt\s+matis_biquad_core\s} [join $core \n]]} {
    error "design/matis_biquad.spice holds no matis_biquad_core"
}
set path [file join [matis::run::folder] biquad_core.spice]
set chan [open $path w]
puts $chan [join $core \n]
close $chan

matis::run::deck cmfb "[lindex $lines 0]\n[matis::run::preamble].include $path\n[join [lrange $lines 1 end] \n]" cmfb.raw

set plots [matis::raw::read [file join [matis::run::folder] cmfb.raw]]
if {[llength $plots] != 6} {
    error "cmfb bench expected 6 loop-gain plots and found [llength $plots]"
}

# T = -v(sense)/v(amp), so that negative feedback is positive at low frequency
set margins {1 {} 2 {}}
foreach plot $plots {code node} {0 1 0 2 16 1 16 2 31 1 31 2} {
    set returned [matis::raw::vector $plot v(sense$node)]
    set injected [matis::raw::vector $plot v(amp$node)]
    set loop [lmap value [matis::response::divide $returned $injected] {
        list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}]
    }]
    if {[catch {matis::response::phase_margin [matis::raw::axis $plot] $loop} margin]} {
        error "node $node CMFB at code $code: $margin"
    }
    dict lappend margins $node $margin
}
matis::run::figure pm1_deg [matis::worst::smallest [dict get $margins 1]]
matis::run::figure pm2_deg [matis::worst::smallest [dict get $margins 2]]
