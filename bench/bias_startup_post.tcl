lappend auto_path [file join [file dirname [info script]] .. tcl]
package require matis

set folder [matis::run::folder]
set ops [matis::raw::read [file join $folder bias_op.raw]]
set runs [matis::raw::read [file join $folder bias_ramp.raw]]
if {[llength $ops] != 2 || [llength $runs] != 2} {
    error "bias start-up bench expected two codes and found [llength $ops] operating points and [llength $runs] runs"
}

# An operating point below these is itself the zero-current state and is refused.
set floor {i(vpre) 40e-6 i(vbq) 30e-6}

set shares {}
foreach op $ops run $runs code {0 31} {
    foreach name {i(vpre) i(vbq)} {
        set design [expr {abs([lindex [matis::raw::vector $op $name] 0])}]
        if {$design < [dict get $floor $name]} {
            error [format "code %d: the operating point of %s is a dead core (%.3g A)" $code $name $design]
        }
        set final [expr {abs([lindex [matis::raw::vector $run $name] end])}]
        lappend shares [expr {100.0 * $final / $design}]
    }
}
matis::run::figure i_min_pct [matis::worst::smallest $shares]
