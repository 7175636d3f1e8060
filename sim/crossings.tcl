#!/usr/bin/env tclsh
# Runs the crossing corners and writes doc/crossings.md.
# usage: tclsh sim/crossings.tcl ?-corner NAME,NAME? ?-bench NAME,NAME? ?-report-only?

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root sim config.tcl]
lappend auto_path [file join $root tcl]
package require matis

set config sim/crossings.toml
set limits signoff/matis.limits.toml
set out [file join $root build crossings]
set report [file join $root doc crossings.md]

# BENCHES
# The shortest bench of each block, run by ngspice with the headers of sim/corner.tcl, and
# the chain benches, run by signoff on sim/crossings.toml.
set blockFigures {
    preamp_block {gain_high_db gain_low_db irn_nv cin_pf supply_ma ibias_ua}
    buffer_ac    {gain_pins_db out_cm f_high boost_na replica_mv}
    bias_op      {ib_pre_16 ib_buf_16 ib_bq_16 step_max_rel step_min_rel}
    biquad_ac    {f0_mhz q peak_db irn_nv idd_ma}
}
set chainBenches {ac noise tran}

# OPTIONS
set corners [lmap corner [config::tables $config corner] {dict get $corner name}]
set benches [concat [dict keys $blockFigures] $chainBenches]
set run 1
foreach {option value} $argv {
    switch -- $option {
        -corner { set corners [split $value ,] }
        -bench { set benches [split $value ,] }
        -report-only { set run 0 }
        default { error "unknown option $option" }
    }
}

# Pairs name = number from text, the first of each name.
proc figures {text} {
    set result {}
    foreach {- name value} [regexp -all -inline {([a-z][a-z_0-9]*)\s*=\s*([-+0-9.eE]+)} $text] {
        if {![dict exists $result $name] && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc stamp {} {
    global root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        set commit unknown
    } elseif {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append commit " with uncommitted changes"
    }
    list commit $commit date [clock format [clock seconds] -format %Y-%m-%d]
}

proc run_block {corner bench folder} {
    global root
    set chan [open [file join $root bench blocks $bench.spice] r]
    set text [read $chan]
    close $chan
    set header [file join $root build sim $corner.spice]
    if {![file exists $header]} {
        error "no header $header: run make sim"
    }
    set text [string map [list ../../build/sim/tt.spice $header ../../ $root/] $text]
    set deck [file join $folder deck.spice]
    set chan [open $deck w]
    puts -nonewline $chan $text
    close $chan
    set log [file join $folder run.log]
    set init [file join $root build sim]
    set status [catch {exec env SPICE_USERINIT_DIR=$init ngspice -b $deck >& $log} message]
    set chan [open $log r]
    set text [read $chan]
    close $chan
    if {$status} {
        error "ngspice failed ($message), see $log"
    }
    matis::run::check_log $text $log
    return [figures $text]
}

proc run_chain {corner bench folder} {
    global config
    set log $folder.log
    set status [catch {exec signoff sim $config $bench --corner $corner --samples 0 -j 1 --out $folder >& $log} message]
    set chan [open $log r]
    set text [read $chan]
    close $chan
    if {$status} {
        error "signoff sim failed ($message), see $log"
    }
    if {![regexp -line "^$bench $corner: (.*)\$" $text -> line]} {
        error "signoff printed no figures for $bench at $corner, see $log"
    }
    return [figures $line]
}

# RUNS
set failed 0
if {$run} {
    file mkdir $out
    foreach corner $corners {
        foreach bench $benches {
            set folder [file join $out $corner.$bench]
            file delete -force $folder $folder.log $folder.result
            file mkdir $folder
            puts "crossings: $bench at $corner"
            if {[dict exists $blockFigures $bench]} {
                set status [catch {run_block $corner $bench $folder} result]
            } elseif {$bench in $chainBenches} {
                set status [catch {run_chain $corner $bench $folder} result]
            } else {
                error "unknown bench $bench"
            }
            set record [stamp]
            if {$status} {
                puts "crossings: $bench at $corner failed: $result"
                dict set record error $result
                set failed 1
            } else {
                dict set record figures $result
            }
            set chan [open $folder.result w]
            puts $chan $record
            close $chan
        }
    }
}

# REPORT
# Every result in build/crossings is collected, whichever call made it.
set allCorners [config::tables $config corner]
set allBenches [concat [dict keys $blockFigures] $chainBenches]
set results {}
set stamps {}
foreach corner $allCorners {
    set name [dict get $corner name]
    foreach bench $allBenches {
        set path [file join $out $name.$bench.result]
        if {[file exists $path]} {
            set chan [open $path r]
            set record [read $chan]
            close $chan
            dict set results $name $bench $record
            set line "[dict get $record commit] on [dict get $record date]"
            if {$line ni $stamps} {
                lappend stamps $line
            }
        }
    }
}

# Bounds of the specification's rows that hold at every corner, by figure.
set bounds {}
foreach row [config::tables $limits spec] {
    if {[dict exists $row corners] || [dict exists $row samples] || [dict exists $row stretch]} {
        continue
    }
    foreach side {min max} {
        if {[dict exists $row $side]} {
            dict set bounds [dict get $row figure] $side [dict get $row $side]
        }
    }
}

proc bound_text {bound} {
    if {[dict exists $bound min] && [dict exists $bound max]} {
        return "[dict get $bound min] to [dict get $bound max]"
    } elseif {[dict exists $bound min]} {
        return "at least [dict get $bound min]"
    } elseif {[dict exists $bound max]} {
        return "at most [dict get $bound max]"
    }
    return ""
}

proc misses {bound value} {
    expr {([dict exists $bound min] && $value < [dict get $bound min])
          || ([dict exists $bound max] && $value > [dict get $bound max])}
}

set names [lmap corner $allCorners {dict get $corner name}]
set missed {}
set notes {}

set text "# Crossing corners\n\n"
append text "This file is generated by sim/crossings.tcl (`make crossings`) from the runs in build/crossings,\n"
if {[llength $stamps] == 0} {
    append text "and no run has been made yet.\n"
} else {
    append text "made at [join $stamps {, and at }]. The chain benches simulate the extracted biquad (Magic's netlist\nwith its fingers folded, as in signoff/matis.toml) and the schematics of the other blocks; the block\nbenches simulate the schematics.\n"
}
append text "Edit the generator or the design, not this file.\n\n"
append text "The CI corners pair slow transistors with the cold end, the low supply and high R and C, and fast\n"
append text "transistors with the hot end, the high supply and low R and C. The crossings break those pairings.\n"
append text "The last two are the CI corners with only their passives flipped.\n\n"
append text "| corner | process | vdd (V) | temp (C) | R and C |\n|---|---|---|---|---|\n"
foreach corner $allCorners {
    append text "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] | [dict get $corner res] |\n"
}

# chain table
append text "\n## Chain\n\n"
append text "Each figure comes from `signoff sim sim/crossings.toml BENCH --corner NAME`, after the trim search at that corner.\n"
append text "A figure outside the specification's row is marked with an asterisk.\n\n"
append text "| figure | specification | [join $names { | }] |\n|---|---|[string repeat ---| [llength $names]]\n"
set rows {}
foreach bench $chainBenches {
    foreach name $names {
        if {[dict exists $results $name $bench figures]} {
            foreach figure [dict keys [dict get $results $name $bench figures]] {
                if {"$bench.$figure" ni $rows} {
                    lappend rows $bench.$figure
                }
            }
        }
    }
}
foreach row $rows {
    lassign [split $row .] bench figure
    set bound [expr {[dict exists $bounds $row] ? [dict get $bounds $row] : {}}]
    set cells {}
    foreach name $names {
        if {[dict exists $results $name $bench figures $figure]} {
            set value [dict get $results $name $bench figures $figure]
            if {[misses $bound $value]} {
                lappend cells "$value *"
                lappend missed "$row at $name: $value ([bound_text $bound])"
            } else {
                lappend cells $value
            }
        } else {
            lappend cells ""
        }
    }
    append text "| $row | [bound_text $bound] | [join $cells { | }] |\n"
}

# block table
append text "\n## Blocks\n\n"
append text "Each block's shortest bench in bench/blocks, run by ngspice with the header that sim/corner.tcl writes for the corner.\n\n"
append text "| figure | [join $names { | }] |\n|---|[string repeat ---| [llength $names]]\n"
dict for {bench wanted} $blockFigures {
    foreach figure $wanted {
        set cells {}
        foreach name $names {
            if {[dict exists $results $name $bench figures $figure]} {
                lappend cells [dict get $results $name $bench figures $figure]
            } elseif {[dict exists $results $name $bench figures]} {
                lappend cells "not printed"
            } else {
                lappend cells ""
            }
        }
        append text "| $bench.$figure | [join $cells { | }] |\n"
    }
}

# misses, failures and gaps
foreach name $names {
    set missing {}
    foreach bench $allBenches {
        if {![dict exists $results $name $bench]} {
            lappend missing $bench
        } elseif {[dict exists $results $name $bench error]} {
            lappend notes "$bench at $name failed: [dict get $results $name $bench error]"
        }
    }
    if {[llength $missing] == [llength $allBenches]} {
        lappend notes "Nothing was run at $name."
    } elseif {[llength $missing] > 0} {
        lappend notes "Not run at $name: [join $missing {, }]."
    }
}
append text "\n## Misses and gaps\n\n"
if {[llength $missed] == 0 && [llength $notes] == 0} {
    append text "Every run was made and no figure misses its row.\n"
}
foreach line $missed {
    append text "- $line\n"
}
foreach line $notes {
    append text "- $line\n"
}

set chan [open $report w]
puts -nonewline $chan $text
close $chan
puts "crossings: wrote $report"
exit $failed
