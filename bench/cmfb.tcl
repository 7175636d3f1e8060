lappend auto_path [file join [file dirname [info script]] .. tcl]
package require matis

# The deck body follows its title line, after the corner and the cells.
set chan [open [file join [file dirname [info script]] cmfb.spice]]
set lines [split [read $chan] \n]
close $chan

# THE BIQUAD WITH ITS LOOPS BROUGHT OUT
# Each CMFB loop is opened between the sense point and the gate of the CMFB's input device,
# which the cell does not bring out. The bench therefore writes a copy of the biquad that
# signoff gives, matis_biquad_open, with the ports of the core: vtail (the cell's ibias),
# then sense1 amp1 sense2 amp2.
# - Extracted cell: the sense points are the nets cm1 and cm2, and the gates of the CMFB
#   input devices (drain on xcore_xcmfbN_da, gate on cmN) are moved to ampN. The wiring
#   capacitance of the net stays on the sense side.
# - Schematic cell (signoff sim --schematic): the core comes from design/matis_biquad.spice,
#   without its matis_biquad wrapper.
set chan [open $::env(SIGNOFF_NETLIST)]
set cells [split [read $chan] \n]
close $chan
set body {}
set inside 0
foreach line $cells {
    if {[regexp -nocase {^\.subckt\s+matis_biquad\s} $line]} {
        set inside 1
        continue
    }
    if {$inside && [regexp -nocase {^\.ends} $line]} {
        set inside 0
        continue
    }
    if {$inside} {
        lappend body $line
    }
}
if {[llength $body] == 0} {
    error "the cells that signoff gives hold no matis_biquad"
}
set open {}
if {[regexp -nocase {\mmatis_biquad_core\M} [join $body \n]]} {
    set chan [open [file join [file dirname [info script]] .. design matis_biquad.spice]]
    set skip 0
    foreach line [split [read $chan] \n] {
        if {[regexp -nocase {^\.subckt\s+matis_biquad\s} $line]} {
            set skip 1
        }
        if {!$skip} {
            lappend open $line
        }
        if {$skip && [regexp -nocase {^\.ends} $line]} {
            set skip 0
        }
    }
    close $chan
    lappend open ".subckt matis_biquad_open vdd vss inp inn outp outn vtail sense1 amp1 sense2 amp2"
    lappend open "Xcore vdd vss inp inn outp outn vtail sense1 amp1 sense2 amp2 matis_biquad_core"
    lappend open ".ends matis_biquad_open"
    set source "schematic core"
} else {
    lappend open ".subckt matis_biquad_open vdd vss inp inn outp outn ibias cm1 amp1 cm2 amp2"
    set moved {1 0 2 0}
    foreach line $body {
        set tok [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x} $line] && [llength $tok] > 5 && [lindex $tok 5] eq "sg13_lv_nmos"} {
            lassign [lrange $tok 1 3] d g s
            foreach node {1 2} {
                if {$g eq "cm$node" && "xcore_xcmfb${node}_da" in [list $d $s]} {
                    set line [join [lreplace $tok 2 2 amp$node] " "]
                    dict incr moved $node
                }
            }
        }
        lappend open $line
    }
    lappend open ".ends matis_biquad_open"
    dict for {node count} $moved {
        if {$count == 0} {
            error "no CMFB input device of node $node (gate cm$node, drain xcore_xcmfb${node}_da) in the extracted matis_biquad"
        }
    }
    set source "extracted cell"
}
set path [file join [matis::run::folder] biquad_open.spice]
set chan [open $path w]
puts $chan "* matis_biquad from the $source, with its CMFB loops brought out; written by bench/cmfb.tcl"
puts $chan [join $open \n]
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
