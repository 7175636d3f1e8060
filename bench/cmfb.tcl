lappend auto_path [file join [file dirname [info script]] .. tcl]
package require matis

# The deck body follows its title line, after the corner and the cells.
set chan [open [file join [file dirname [info script]] cmfb.spice]]
set lines [split [read $chan] \n]
close $chan
matis::run::deck cmfb "[lindex $lines 0]\n[matis::run::preamble][join [lrange $lines 1 end] \n]" cmfb.raw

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
