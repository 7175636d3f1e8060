lappend auto_path [file join [file dirname [info script]] .. tcl]
package require matis

set folder [matis::run::folder]
set ops [matis::raw::read [file join $folder startup_op.raw]]
set runs [matis::raw::read [file join $folder startup.raw]]
if {[llength $ops] != 2 || [llength $runs] != 2} {
    error "start-up bench expected two codes and found [llength $ops] operating points and [llength $runs] runs"
}

# Design current floors, as the voltage across each core's resistor, refuse an operating
# point that is itself the zero-current state (core P about 0.11 V at tt; core T 0.077 to 0.14 V
# over the corners and codes, against a few millivolts when it is dead).
set floorP 0.05
set floorT 0.04

proc value {plot name} {
    set v [lindex [matis::raw::vector $plot $name] 0]
    if {[llength $v] == 2} {
        set v [lindex $v 0]
    }
    return $v
}
proc wave {plot expression} {
    set names [regexp -all -inline {v\([^)]+\)} $expression]
    set columns [lmap name $names {matis::raw::vector $plot $name}]
    set result {}
    set n [llength [lindex $columns 0]]
    for {set i 0} {$i < $n} {incr i} {
        set text $expression
        foreach name $names column $columns {
            set text [string map [list $name [lindex $column $i]] $text]
        }
        lappend result [expr $text]
    }
    return $result
}

set settles {}
set idles {}
set ripples {}
foreach op $ops run $runs code {0 31} {
    set supply [value $op v(vdd)]
    set coreP [expr {$supply - [value $op v(xtop.xbias.srp)]}]
    set coreT [value $op v(xtop.xbias.srt)]
    if {$coreP < $floorP || $coreT < $floorT} {
        error [format "code %d: the operating point has a dead core (core P %.3f V, core T %.3f V across the resistors)" $code $coreP $coreT]
    }
    set cmBiquad [expr {([value $op v(xtop.bq_p)] + [value $op v(xtop.bq_n)]) / 2}]
    set cmOut [expr {([value $op v(outp)] + [value $op v(outn)]) / 2}]

    set times [matis::raw::axis $run]
    set start [matis::startup::reach $times [matis::raw::vector $run v(vdd)] [expr {0.9 * $supply}]]
    set pNow [wave $run {v(vdd) - v(xtop.xbias.srp)}]
    set tNow [wave $run {v(xtop.xbias.srt)}]
    set cm1 [wave $run {(v(xtop.bq_p) + v(xtop.bq_n)) / 2}]
    set cmo [wave $run {(v(outp) + v(outn)) / 2}]
    set conditions [lmap p $pNow t $tNow b $cm1 o $cmo {
        expr {$p >= 0.9 * $coreP && $t >= 0.9 * $coreT && abs($b - $cmBiquad) <= 0.05 && abs($o - $cmOut) <= 0.05}
    }]
    if {[catch {matis::startup::settle $times $conditions $start 1e-6} settle]} {
        error "code $code: $settle"
    }
    lappend settles [expr {$settle * 1e9}]
    lappend idles [expr {[matis::startup::peak_to_peak $times [wave $run {v(outp) - v(outn)}] 800e-9 1e-6] * 1e3}]
    lappend ripples [expr {[matis::startup::peak_to_peak $times $cm1 800e-9 1e-6] * 1e3}]
}

matis::run::figure settle_ns [matis::worst::largest $settles]
matis::run::figure idle_mvpp [matis::worst::largest $idles]
matis::run::figure cm_ripple_mv [matis::worst::largest $ripples]
