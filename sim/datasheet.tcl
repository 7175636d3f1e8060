lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require matis
package require json

namespace eval ::datasheet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable configs {matis matis_biquad}
    variable plots {ac trim noise model}
    variable usage "usage: tclsh sim/datasheet.tcl -run RUNDIR -label TEXT \[-out doc\] \[-data build/datasheet\] \[-signoff signoff\] \[-sweep model/sweep.tcl\] \[-noplots\]"

    # PINS
    variable pins {
        vdd   supply "1.2 V supply"
        vss   supply "ground"
        inp   input  "differential input from the microcoil tank, biased on chip through 600 kOhm"
        inn   input  "differential input, negative side"
        outp  output "differential output of the source-follower buffer"
        outn  output "differential output, negative side"
        range input  "gain range: high selects the high-gain range, low the low-gain range"
        trim4 input  "trim code bit 4 (MSB)"
        trim3 input  "trim code bit 3"
        trim2 input  "trim code bit 2"
        trim1 input  "trim code bit 1"
        trim0 input  "trim code bit 0 (LSB)"
    }

    # SHORT DESCRIPTIONS
    # A row missing here is described by its whole "about" text from the configuration.
    variable short {
        function_tt             "transient gain at 200 MHz through the coil model, high range, at tt, EMF of 8 uV (high range) and 180 uV (low range) amplitude, near 33 and 38 mVpp out at tt"
        function                "transient gain at 200 MHz through the coil model, high range, EMF of 8 uV (high range) and 180 uV (low range) amplitude, near 33 and 38 mVpp out at tt"
        function_low            "transient gain at 200 MHz through the coil model, low range, EMF of 8 uV (high range) and 180 uV (low range) amplitude, near 33 and 38 mVpp out at tt"
        gain_high               "AC gain at 200 MHz, high range"
        gain_high_mismatch      "AC gain at 200 MHz, high range, mismatch samples"
        gain_low                "AC gain at 200 MHz, low range"
        noise_high              "input-referred noise at 200 MHz, high range"
        noise_high_stretch      "input-referred noise at 200 MHz, high range"
        passband_197p5_high     "peak gain minus gain at 197.5 MHz, high range"
        passband_202p5_high     "peak gain minus gain at 202.5 MHz, high range"
        passband_197p5_low      "peak gain minus gain at 197.5 MHz, low range"
        passband_202p5_low      "peak gain minus gain at 202.5 MHz, low range"
        reject_170_high         "rejection at 170 MHz, high range"
        reject_230_high         "rejection at 230 MHz, high range"
        reject_170_low          "rejection at 170 MHz, low range"
        reject_230_low          "rejection at 230 MHz, low range"
        reject_170_high_stretch "rejection at 170 MHz, high range"
        reject_230_high_stretch "rejection at 230 MHz, high range"
        reject_170_low_stretch  "rejection at 170 MHz, low range"
        reject_230_low_stretch  "rejection at 230 MHz, low range"
        hd3_low                 "third harmonic at 100 mVpp differential output, low range. The gain compresses above the function rows' level, and at the 100 mVpp output of hd3_low the low-range gain is below 16 dB at tt and slow_cold."
        hd3_level               "output level of the hd3_low run"
        power                   "supply power, high range"
        trim_low                "lowest peak frequency over the 32 codes"
        trim_high               "highest peak frequency over the 32 codes"
        trim_step               "largest step between neighbouring peak frequencies"
        cmfb_pm_1               "CMFB phase margin, bandpass node"
        cmfb_pm_2               "CMFB phase margin, lowpass node"
        startup                 "bias currents and common modes settled after a 200 ns supply ramp"
        loop_stable             "differential output swing after a kick"
        model_high              "model minus transistors, gain at 200 MHz, high range"
        model_low               "model minus transistors, gain at 200 MHz, low range"
        bias_startup_slow       "bias currents after a 1 ms supply ramp"
        cm_quiet                "biquad common-mode swing after a kick"
        q_window                "quality factor of the chain after trim"
        q_mismatch              "quality factor of the chain, mismatch samples"
        biquad_q                "biquad Q at 0.75 to 1.35 times its bias, mismatch samples"
        q_corners               "biquad Q at 0.75 to 1.35 times its bias"
    }

    # Benches whose deck holds no chain, with the netlist that they simulate.
    variable benchSources {
        bias_startup "matis_bias schematic alone"
        cmfb "extracted biquad in the transistor chain, CMFB loops opened in a copy of the cell"
    }

    # cap_cmim arrays: plate area plus the spacing between units
    variable capFactor 1.3
    # resistor bodies of 0.5 to 4 um with the spacing between them and their heads
    variable resFactor 3.0
}

# OPTIONS

proc ::datasheet::options {arguments} {
    variable root
    variable usage
    set options [dict create out [file join $root doc] data [file join $root build datasheet] \
                     signoff [file join $root signoff] sweep [file join $root model sweep.tcl] plots 1]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments flag]
        switch -- $flag {
            -run - -label - -out - -data - -signoff - -sweep {
                if {[llength $arguments] == 0} {
                    error "$flag needs a value\n$usage"
                }
                set arguments [lassign $arguments value]
                set key [string range $flag 1 end]
                if {$key ne "label"} {
                    set value [file normalize $value]
                }
                dict set options $key $value
            }
            -noplots {
                dict set options plots 0
            }
            default {
                error "unknown option '$flag'\n$usage"
            }
        }
    }
    foreach key {run label} {
        if {![dict exists $options $key] || [string trim [dict get $options $key]] eq ""} {
            error "-$key is required\n$usage"
        }
    }
    if {![file isdirectory [dict get $options run]]} {
        error "run folder [dict get $options run] does not exist"
    }
    return $options
}

# FILES

proc ::datasheet::slurp {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc ::datasheet::isNumber {text} {
    expr {[string is double -strict $text] && $text == $text && abs($text) != Inf}
}

proc ::datasheet::number {value} {
    format %.4g $value
}

# CONFIGURATION
# Reads the keys of [[corner]], [[spec]] and [[cell]] tables and follows include. Other tables are
# skipped. Includes are taken relative to the folder above the configuration's own, as signoff
# takes them relative to the project's root.

proc ::datasheet::tomlValue {text where} {
    set text [string trim $text]
    if {[string index $text 0] eq "\""} {
        set value ""
        set i 1
        set length [string length $text]
        while {$i < $length} {
            set char [string index $text $i]
            if {$char eq "\\"} {
                incr i
                append value [string map {n "\n" t "\t"} [string index $text $i]]
            } elseif {$char eq "\""} {
                break
            } else {
                append value $char
            }
            incr i
        }
        set rest [string trim [string range $text [expr {$i + 1}] end]]
        if {$i >= $length || ($rest ne "" && [string index $rest 0] ne "#")} {
            error "$where: unreadable string $text"
        }
        return $value
    }
    set hash [string first # $text]
    if {$hash >= 0} {
        set text [string trim [string range $text 0 [expr {$hash - 1}]]]
    }
    if {[isNumber $text] || $text in {true false}} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            set item [string trim $item]
            if {$item eq ""} continue
            lappend items [tomlValue $item $where]
        }
        return $items
    }
    if {[regexp {^\{.*\}$} $text]} {
        return $text
    }
    error "$where: unreadable value $text"
}

proc ::datasheet::readConfig {path} {
    set config [dict create corners {} specs {} cells {}]
    set base [file dirname [file dirname $path]]
    set section ""
    set entry {}
    set number 0
    set lines [split [slurp $path] \n]
    lappend lines {[[end]]}
    foreach line $lines {
        incr number
        set where "$path:$number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?(\s*#.*)?$} $line -> name]} {
            switch -- $section {
                corner { dict lappend config corners $entry }
                spec { dict lappend config specs $entry }
                cell { dict lappend config cells $entry }
            }
            set section $name
            set entry [dict create]
            continue
        }
        if {$section ni {"" corner spec cell}} continue
        if {![regexp {^([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(.*)$} $line -> key text]} {
            error "$where: unreadable line: $line"
        }
        set value [tomlValue $text $where]
        if {$section eq ""} {
            if {$key eq "include"} {
                set included [readConfig [file join $base $value]]
                foreach part {corners specs cells} {
                    dict set config $part [concat [dict get $config $part] [dict get $included $part]]
                }
            }
            continue
        }
        dict set entry $key $value
    }
    foreach spec [dict get $config specs] {
        foreach key {name figure} {
            if {![dict exists $spec $key]} {
                error "$path: a spec row has no $key"
            }
        }
    }
    return $config
}

proc ::datasheet::cornerNames {config} {
    set names [lmap corner [dict get $config corners] {dict get $corner name}]
    if {"tt" ni $names} {
        error "the configuration names no tt corner"
    }
    return $names
}

# RUN FILES

# One record a line: row, corner, the bench parameters of the point (key=value), sample (or
# empty), value, unit.
proc ::datasheet::readValues {path corners} {
    set lines [split [string trim [slurp $path]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path:$number: expected 5 fields, found [llength $fields]: $line"
        }
        lassign $fields row where value unit
        if {![isNumber $value]} {
            error "$path:$number: row $row at '$where' has '$value', not a number"
        }
        set words [split [string trim $where]]
        set corner [lindex $words 0]
        if {$corner ni $corners} {
            error "$path:$number: row $row has a figure at '$where', and $corner is no corner of the configuration"
        }
        set at {}
        set sample ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^[A-Za-z_]\w*=\S+$} $word]} {
                lappend at $word
            } elseif {$word eq "sample" && $sample eq ""} {
                set sample next
            } elseif {$sample eq "next" && [string is integer -strict $word]} {
                set sample $word
            } else {
                error "$path:$number: unreadable place '$where'"
            }
        }
        if {$sample eq "next"} {
            error "$path:$number: unreadable place '$where'"
        }
        lappend records [dict create row $row corner $corner at $at sample $sample value $value unit $unit]
    }
    return $records
}

# signoff's table, one dict a row in the configuration's order.
proc ::datasheet::readTable {path} {
    set rows {}
    set header {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {![string match |* $line]} continue
        set cells [lmap cell [split [string range $line 1 end-1] |] {string trim $cell}]
        if {$header eq ""} {
            set header $cells
            if {$header ne {Row Limit Worst Unit Where Least Greatest Status}} {
                error "$path has an unknown header: $line"
            }
            continue
        }
        if {[regexp {^-+$} [lindex $cells 0]]} continue
        if {[llength $cells] != 8} {
            error "$path has a row of [llength $cells] cells: $line"
        }
        set row [dict create]
        foreach key {about limit worst unit where least greatest status} cell $cells {
            dict set row $key $cell
        }
        if {![regexp {^(met|missed|not measured)( on the \w+)?( \(stretch\))?$} [dict get $row status] -> verdict]} {
            error "$path has an unknown status '[dict get $row status]'"
        }
        dict set row verdict $verdict
        lappend rows $row
    }
    if {$header eq ""} {
        error "$path holds no table"
    }
    return $rows
}

# The lines of a file with their ends trimmed, blank lines left out.
proc ::datasheet::lines {path} {
    lmap line [split [slurp $path] \n] {
        set line [string trim $line]
        expr {$line eq "" ? [continue] : $line}
    }
}

proc ::datasheet::readPending {path} {
    set pending [dict create]
    foreach line [lines $path] {
        if {[string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
            error "$path: a pending row without a reason: $line"
        }
        dict set pending $key $reason
    }
    return $pending
}

proc ::datasheet::readReport {path} {
    if {[catch {json::json2dict [slurp $path]} report]} {
        error "$path cannot be read: $report"
    }
    foreach key {verdict figures} {
        if {![dict exists $report $key]} {
            error "$path has no $key"
        }
    }
    return $report
}

# Lines "name = value" of a bench's command.log.
proc ::datasheet::readCommandLog {path} {
    set figures [dict create]
    foreach line [lines $path] {
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            error "$path: unreadable line: $line"
        }
        if {![isNumber $value]} {
            error "$path: $name is '$value', not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

proc ::datasheet::logFigure {path name} {
    set figures [readCommandLog $path]
    if {![dict exists $figures $name]} {
        error "$path has no figure $name"
    }
    return [dict get $figures $name]
}

proc ::datasheet::readParams {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    if {[catch {matis::model::read_params $path} params]} {
        error "$path: $params"
    }
    return $params
}

# The model sweep's lines "code freq_hz gain_db"; returns code -> list of {freq gain}.
proc ::datasheet::readSweep {path} {
    set curves [dict create]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -inline -all {\S+} $line]
        lassign $fields code freq gain
        if {[llength $fields] != 3 || ![string is integer -strict $code] || ![isNumber $freq] || ![isNumber $gain]} {
            error "$path:$number: expected 'code freq_hz gain_db', found: $line"
        }
        dict lappend curves $code [list $freq $gain]
    }
    for {set code 0} {$code < 32} {incr code} {
        if {![dict exists $curves $code] || [llength [dict get $curves $code]] < 2} {
            error "$path has no response for code $code"
        }
    }
    if {[dict size $curves] != 32} {
        error "$path has codes outside 0 to 31"
    }
    return $curves
}

# SPECIFICATION ROWS

proc ::datasheet::limitText {spec} {
    set unit [expr {[dict exists $spec unit] && [dict get $spec unit] ne "" ? " [dict get $spec unit]" : ""}]
    set low [expr {[dict exists $spec min] ? [format %g [dict get $spec min]] : ""}]
    set high [expr {[dict exists $spec max] ? [format %g [dict get $spec max]] : ""}]
    if {$low ne "" && $high ne ""} {
        set text "$low to $high$unit"
    } elseif {$low ne ""} {
        set text "at least $low$unit"
    } elseif {$high ne ""} {
        set text "at most $high$unit"
    } else {
        set text "no limit"
    }
    if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
        append text " (stretch)"
    }
    return $text
}

proc ::datasheet::span {values} {
    set sorted [lsort -real $values]
    set low [number [lindex $sorted 0]]
    set high [number [lindex $sorted end]]
    expr {$low eq $high ? $low : "$low to $high"}
}

# The first clause of a pending reason.
proc ::datasheet::firstClause {reason} {
    string trim [lindex [split $reason ";"] 0]
}

proc ::datasheet::sourceOf {name config spec} {
    variable benchSources
    set bench [lindex [split [dict get $spec figure] .] 0]
    if {$bench eq "model"} {
        return "model against transistors"
    }
    if {$name eq "matis_biquad"} {
        return "extracted layout"
    }
    if {[dict exists $benchSources $bench]} {
        return [dict get $benchSources $bench]
    }
    foreach cell [dict get $config cells] {
        if {[dict exists $cell name] && [dict get $cell name] eq "matis_biquad" && [dict exists $cell extracted]} {
            return "extracted biquad in the transistor chain"
        }
    }
    return "schematics of the transistor chain"
}

# Figures of one row: min, typ (tt) and max over the nominal corners, the spread of the
# mismatch samples, and the row's status from signoff's table.
proc ::datasheet::summarize {name config spec records tableRow pending} {
    variable short
    set row [dict get $spec name]
    set corners [cornerNames $config]
    if {[dict exists $spec corners]} {
        set corners [dict get $spec corners]
    }
    set mine [lmap record $records {expr {[dict get $record row] eq $row ? $record : [continue]}}]
    if {[llength $mine] == 0} {
        error "row $name:$row (figure [dict get $spec figure]) has no figure in the run's values.csv"
    }
    set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
    foreach record $mine {
        if {[dict get $record unit] ne $unit} {
            error "row $name:$row is in '[dict get $record unit]' in the run and in '$unit' in its configuration"
        }
    }
    set nominal [lmap record $mine {expr {[dict get $record sample] eq "" ? $record : [continue]}}]
    set samples [lmap record $mine {expr {[dict get $record sample] ne "" ? $record : [continue]}}]

    set result [dict create name $row config $name figure [dict get $spec figure] \
                    limit [limitText $spec] source [sourceOf $name $config $spec] \
                    min - typ - max - spread - samples 0]
    if {[dict exists $short $row]} {
        dict set result about [dict get $short $row]
    } else {
        dict set result about [dict get $spec about]
    }

    # SAMPLES
    if {[dict exists $spec samples]} {
        set count [dict get $spec samples]
        set seen [lsort -unique -integer [lmap record $samples {dict get $record sample}]]
        for {set index 1} {$index <= $count} {incr index} {
            if {$index ni $seen} {
                error "row $name:$row has no figure for mismatch sample $index of $count"
            }
        }
        dict set result spread [span [lmap record $samples {dict get $record value}]]
        set points [llength [lsort -unique [lmap record $samples {dict get $record at}]]]
        dict set result samples [expr {$points > 1 ? "$count samples at $points bench points" : "$count samples"}]
    } elseif {[llength $samples] > 0} {
        error "row $name:$row has mismatch samples in the run but none in its configuration"
    }

    # CORNERS
    if {![dict exists $spec samples]} {
        foreach corner $corners {
            if {[llength [lsearch -all -exact [lmap record $nominal {dict get $record corner}] $corner]] == 0} {
                error "row $name:$row has no figure at corner $corner"
            }
        }
        set values [lmap record $nominal {dict get $record value}]
        # A row held only at other corners has no typical figure.
        if {"tt" in $corners} {
            set typical [lmap record $nominal {expr {[dict get $record corner] eq "tt" ? [dict get $record value] : [continue]}}]
            if {[llength $typical] == 0} {
                error "row $name:$row has no figure at tt"
            }
            dict set result typ [span $typical]
        }
        if {"tt" ni $corners || [llength [lsort -unique [lmap record $nominal {dict get $record corner}]]] > 1} {
            dict set result min [number [lindex [lsort -real $values] 0]]
            dict set result max [number [lindex [lsort -real $values] end]]
        }
    }

    # STATUS
    set verdict [dict get $tableRow verdict]
    set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"}]
    dict set result reason ""
    switch -- $verdict {
        met {
            dict set result status [expr {$stretch ? "stretch met" : "met"}]
        }
        missed {
            if {$stretch} {
                dict set result status "stretch missed"
            } else {
                dict set result status unmet
                set key $name:spec:$row
                if {![dict exists $pending $key]} {
                    error "row $key is missed in the run and has no reason in signoff/pending"
                }
                dict set result reason [firstClause [dict get $pending $key]]
                set worst [dict get $tableRow worst]
                if {![isNumber $worst]} {
                    error "signoff's table gives row $row the figure '$worst', not a number"
                }
                dict set result worst "[number $worst][expr {[dict get $tableRow unit] ne "" ? " [dict get $tableRow unit]" : ""}] at [dict get $tableRow where]"
            }
        }
        default {
            error "row $name:$row is '$verdict' in signoff's table"
        }
    }
    return $result
}

# Every row of one configuration, checked against signoff's table of the run.
proc ::datasheet::configRows {name config run pending} {
    set folder [file join $run $name spec]
    set records [readValues [file join $folder values.csv] [cornerNames $config]]
    set table [readTable [file join $folder table.md]]
    set specs [dict get $config specs]
    if {[llength $table] != [llength $specs]} {
        error "signoff's table in $folder has [llength $table] rows and $name's configuration [llength $specs]: the run is not of this configuration"
    }
    set rows {}
    foreach spec $specs tableRow $table {
        set about [expr {[dict exists $spec about] ? [dict get $spec about] : [dict get $spec name]}]
        if {[dict get $tableRow about] ne $about} {
            error "row [dict get $spec name] reads differently in the run's table ('[string range [dict get $tableRow about] 0 60]'): the run is not of this configuration"
        }
        lappend rows [summarize $name $config $spec $records $tableRow $pending]
    }
    return $rows
}

# PLOT DATA

proc ::datasheet::writeData {path lines} {
    set chan [open $path w]
    puts $chan [join $lines \n]
    close $chan
}

proc ::datasheet::acPlot {run corner range} {
    set path [file join $run matis spec ac $corner ac_$range.raw]
    set plot [lindex [matis::raw::read $path] 0]
    set freqs [matis::raw::axis $plot]
    set gains [matis::chain::gain $plot]
    set lines {}
    foreach f $freqs {
        lappend lines "[expr {$f / 1e6}] [matis::response::gain_db $freqs $gains $f]"
    }
    return $lines
}

proc ::datasheet::trimPeaks {run corner} {
    set path [file join $run matis spec ac $corner search.raw]
    set codes {}
    for {set code 0} {$code < 32} {incr code} {
        lappend codes $code
    }
    set plots [matis::raw::read $path]
    if {[catch {matis::trim::peaks $plots $codes v(outp) v(outn) v(inp) v(inn)} peaks]} {
        error "$path: $peaks"
    }
    return [lmap code $codes {list $code [expr {[dict get $peaks $code] / 1e6}]}]
}

# Input-referred noise density in nV/rtHz at each point of the noise sweep: the output
# density over the gain from inp - inn at the same frequency.
proc ::datasheet::noiseDensity {run corner} {
    set folder [file join $run matis spec noise $corner]
    set gainPlot [lindex [matis::raw::read [file join $folder noise_gain.raw]] 0]
    set gainFreqs [matis::raw::axis $gainPlot]
    set gains [matis::chain::gain $gainPlot]
    set plot [lindex [matis::raw::read [file join $folder noise.raw]] 0]
    set lines {}
    foreach f [matis::raw::axis $plot] density [matis::raw::vector $plot onoise_spectrum] {
        if {[llength $density] == 2} {
            set density [lindex $density 0]
        }
        set gain [expr {pow(10, [matis::response::gain_db $gainFreqs $gains $f] / 20.0)}]
        lappend lines "[expr {$f / 1e6}] [expr {$density / $gain * 1e9}]"
    }
    return $lines
}

proc ::datasheet::modelSweep {options params} {
    variable root
    set script [dict get $options sweep]
    if {![file readable $script]} {
        error "model sweep $script is missing"
    }
    set output [file join [dict get $options data] model_sweep.txt]
    file delete -force $output
    set here [pwd]
    cd $root
    set status [catch {exec tclsh $script $params $output 2>@1} message]
    cd $here
    if {$status} {
        error "model sweep failed: $message"
    }
    set lines {}
    set curves [readSweep $output]
    foreach code [lsort -integer [dict keys $curves]] {
        foreach point [lsort -real -index 0 [dict get $curves $code]] {
            lassign $point f gain
            lappend lines "[expr {$f / 1e6}] $gain $code"
        }
        lappend lines "" ""
    }
    return $lines
}

proc ::datasheet::writePlots {options corners} {
    variable root
    variable plots
    set run [dict get $options run]
    set data [dict get $options data]
    set out [dict get $options out]
    file mkdir $data $out
    foreach corner $corners {
        foreach range {high low} {
            writeData [file join $data ac_${corner}_$range.dat] [acPlot $run $corner $range]
        }
        writeData [file join $data trim_$corner.dat] [lmap pair [trimPeaks $run $corner] {join $pair " "}]
        writeData [file join $data noise_$corner.dat] [noiseDensity $run $corner]
    }
    writeData [file join $data model_tt.dat] \
        [modelSweep $options [file join $run matis spec model tt model.params]]

    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH"
    }
    foreach plot $plots {
        file delete -force [file join $out datasheet_$plot.png]
    }
    set script [file join $root sim datasheet.gp]
    set settings "datadir='$data'; outdir='$out'; corners='$corners'"
    if {[catch {exec gnuplot -e $settings $script 2>@1} message]} {
        error "gnuplot failed on $script: $message"
    }
    if {[regexp -nocase {warning} $message]} {
        error "gnuplot warned on $script: $message"
    }
    foreach plot $plots {
        set png [file join $out datasheet_$plot.png]
        if {![file exists $png] || [file size $png] == 0} {
            error "gnuplot wrote no $png"
        }
    }
}

# AREA
# Device area of a block from its schematic as a dict {cap A res B devices C}: W*L of every
# cap_cmim, resistor body and MOS, subcircuits expanded. cparasitic instances are wire loads
# and take no area.

proc ::datasheet::microns {text where} {
    if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([unpm]?)$} [string tolower $text] -> value suffix]} {
        error "$where: unreadable size '$text'"
    }
    expr {$value * [dict get {u 1.0 n 1e-3 p 1e-6 m 1e3 "" 1e6} $suffix]}
}

proc ::datasheet::readSubckts {path} {
    set subckts [dict create]
    set current ""
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -inline -all {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set current [lindex $words 1]
                dict set subckts $current {}
            }
            .ends {
                set current ""
            }
            x* {
                if {$current eq ""} {
                    error "$path:$number: an instance outside any subcircuit"
                }
                dict lappend subckts $current [list $number $words]
            }
            default {
                error "$path:$number: the area estimate reads only X instances: $line"
            }
        }
    }
    return $subckts
}

proc ::datasheet::deviceArea {path subckts cell} {
    if {![dict exists $subckts $cell]} {
        error "$path has no subcircuit $cell"
    }
    set area [dict create cap 0.0 res 0.0 devices 0.0]
    foreach instance [dict get $subckts $cell] {
        lassign $instance number words
        set where "$path:$number"
        set params [dict create m 1]
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend positional $word
            }
        }
        set model [lindex $positional end]
        set count [dict get $params m]
        if {[dict exists $subckts $model]} {
            dict for {kind value} [deviceArea $path $subckts $model] {
                dict set area $kind [expr {[dict get $area $kind] + $count * $value}]
            }
        } elseif {[regexp {^(sg13_(lv|hv)_(n|p)mos|rsil|rppd|rhigh|cap_cmim)$} $model]} {
            foreach key {w l} {
                if {![dict exists $params $key]} {
                    error "$where: $model instance without $key"
                }
            }
            set kind [expr {$model eq "cap_cmim" ? "cap" : [string match r* $model] ? "res" : "devices"}]
            dict set area $kind [expr {[dict get $area $kind] + $count * [microns [dict get $params w] $where] * [microns [dict get $params l] $where]}]
        } elseif {$model ne "cparasitic"} {
            error "$where: no area rule for device $model"
        }
    }
    return $area
}

# A cap_cmim array is drawn at about capFactor times its plate area and a resistor at resFactor
# times its body. The biquad's drawn area less those, over its MOS area, gives the MOS factor.
proc ::datasheet::areas {drawn} {
    variable root
    variable capFactor
    variable resFactor
    set devices [dict create]
    foreach cell {matis_preamp matis_biquad matis_bias matis_buffer} {
        set path [file join $root design $cell.spice]
        dict set devices $cell [deviceArea $path [readSubckts $path] $cell]
    }
    set biquad [dict get $devices matis_biquad]
    set factor [expr {($drawn - $capFactor * [dict get $biquad cap] - $resFactor * [dict get $biquad res]) / [dict get $biquad devices]}]
    if {!($factor > 1.0)} {
        error "the biquad's drawn area $drawn um2 leaves no room for its devices"
    }
    return [dict create devices $devices factor $factor drawn $drawn]
}

# Estimated area of a block from its device areas.
proc ::datasheet::estimate {device factor} {
    variable capFactor
    variable resFactor
    expr {$capFactor * [dict get $device cap] + $resFactor * [dict get $device res] + $factor * [dict get $device devices]}
}

# PINS

proc ::datasheet::checkPins {} {
    variable root
    variable pins
    set path [file join $root design matis_top.spice]
    if {![regexp -line {^\.subckt\s+matis_top\s+(.*)$} [slurp $path] -> ports]} {
        error "$path has no subcircuit matis_top"
    }
    set ports [regexp -inline -all {\S+} $ports]
    set described [lmap {pin kind text} $pins {set pin}]
    if {$ports ne $described} {
        error "matis_top's pins ($ports) are not those the datasheet describes ($described)"
    }
}

# MARKDOWN

proc ::datasheet::cell {text} {
    string map {| \\|} $text
}

proc ::datasheet::tableLines {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join [lmap item $row {cell $item}] { | }] |"
    }
    return $lines
}

proc ::datasheet::relative {from to} {
    set fromParts [file split [file normalize $from]]
    set toParts [file split [file normalize $to]]
    set i 0
    while {$i < [llength $fromParts] && $i < [llength $toParts] && [lindex $fromParts $i] eq [lindex $toParts $i]} {
        incr i
    }
    set parts [concat [lrepeat [expr {[llength $fromParts] - $i}] ..] [lrange $toParts $i end]]
    return [join $parts /]
}

proc ::datasheet::markdown {facts} {
    variable pins
    set label [dict get $facts label]
    set corners [dict get $facts corners]
    set lines {}
    lappend lines "This file is generated by sim/datasheet.tcl from the sign-off run \"$label\" and is not edited by hand." ""
    lappend lines "# MATIS receive channel" ""
    lappend lines "MATIS is the receive channel of an MRI microspectroscopy chip on IHP SG13G2.\
        It amplifies the echo of an on-chip planar microcoil tuned to 200 MHz in a PMOS preamplifier with two gain ranges,\
        band-limits it with a 200 MHz Gm-C Tow-Thomas bandpass biquad and drives the ADC driver through a source-follower buffer.\
        A beta-multiplier bias block feeds every stage, and its 5-bit conductance DAC sets the biquad's current and so its centre frequency.\
        Every circuit uses sg13_lv devices from one 1.2 V supply." ""

    # PINS
    lappend lines "## Pins" ""
    set rows {}
    foreach {pin kind text} $pins {
        lappend rows [list $pin $kind $text]
    }
    lappend lines {*}[tableLines {pin type function} $rows] ""
    lappend lines "The digital inputs take vss and vdd levels.\
        The trim code is trim4..trim0 read as a binary number (0 to 31), and a higher code gives a higher centre frequency.\
        We trim by choosing the code whose high-range peak lies nearest 200 MHz." ""

    # CORNERS
    lappend lines "## Corners" ""
    set rows {}
    foreach corner [dict get $facts cornerTable] {
        set rc [lmap key {res cap hbt} {expr {[dict exists $corner $key] ? "$key [dict get $corner $key]" : [continue]}}]
        lappend rows [list [dict get $corner name] [dict get $corner process] "[dict get $corner vdd] V" \
                          "[dict get $corner temp] C" [expr {[llength $rc] ? [join $rc {, }] : "typical"}]]
    }
    lappend lines {*}[tableLines {corner process supply temperature {resistors, capacitors, HBT}} $rows] ""

    # SPECIFICATION
    lappend lines "## Specification" ""
    lappend lines "Every figure in this section comes from the sign-off run \"$label\",\
        in which signoff's verdict was [join [lmap {name verdict} [dict get $facts verdicts] {set verdict "SIGNOFF $verdict for $name"}] { and }].\
        Min and max are taken over the corners [join $corners {, }] (and over the bench's parameter sweep where a row has one), and typ at tt.\
        Where a row sweeps a bench parameter, typ gives the span at tt, and a row held at other corners only has no typ.\
        The mismatch column gives the lowest and highest figure over the row's fixed-seed mismatch samples, at tt or at the corners the row names.\
        A dash means that the row has no figure of that kind,\
        because it is judged at tt alone, holds only mismatch samples, or has none.\
        Stretch rows are goals beyond the specification and gate nothing." ""
    set rows {}
    foreach row [dict get $facts rows] {
        set spread [dict get $row spread]
        if {$spread ne "-"} {
            set spread "$spread ([dict get $row samples])"
        }
        lappend rows [list [dict get $row name] [dict get $row about] [dict get $row limit] \
                          [dict get $row min] [dict get $row typ] [dict get $row max] $spread \
                          [dict get $row status] [dict get $row source]]
    }
    set dash "-"
    set rows [lmap row $rows {lmap item $row {expr {$item eq "-" ? $dash : $item}}}]
    lappend lines {*}[tableLines {row {what it is} limit min {typ (tt)} max mismatch status source} $rows] ""
    lappend lines "The preamplifier's AC-coupled gates settle much later, so the gain is not yet at its final value at that time." ""

    set unmet [lmap row [dict get $facts rows] {expr {[dict get $row status] eq "unmet" ? $row : [continue]}}]
    if {[llength $unmet] > 0} {
        lappend lines "### Unmet rows" ""
        set text "These rows miss their limit in the run and are open in signoff/pending.\
            The figure is the one that signoff judged, and the reason is the first clause of the pending entry."
        if {[llength [lsearch -all -regexp [lmap row $unmet {dict get $row reason}] {^DR-\d+}]] > 0} {
            append text " DR-n names a case of the design review (doc/design_review.rst)."
        }
        lappend lines $text ""
        set rows [lmap row $unmet {list [dict get $row name] [dict get $row worst] [dict get $row reason]}]
        lappend lines {*}[tableLines {row figure reason} $rows] ""
    }

    # TRIM
    lappend lines "### Trimmed code" ""
    lappend lines "The ac bench searches the high range over the 32 codes at each corner and keeps the code whose peak lies nearest 200 MHz (ac/CORNER/command.log of the run)." ""
    set rows [lmap {corner code peak} [dict get $facts codes] {list $corner $code "[number $peak] MHz"}]
    lappend lines {*}[tableLines {corner code {high-range peak}} $rows] ""

    # MODEL
    lappend lines "## Real-number model" ""
    lappend lines "The model bench derives the model's parameters from the block benches at each corner (model/CORNER/model.params of the run).\
        They are listed as the bench wrote them, with f0 at the end codes in MHz." ""
    set params [dict get $facts params]
    set names [dict keys [dict get $params tt]]
    set rows {}
    foreach name $names {
        if {$name eq "F0_BY_CODE"} {
            foreach {index title} {0 "f0 at code 0 (MHz)" end "f0 at code 31 (MHz)"} {
                lappend rows [concat [list $title] [lmap corner $corners {
                    number [expr {[lindex [dict get $params $corner F0_BY_CODE] $index] / 1e6}]
                }]]
            }
            continue
        }
        set row [list $name]
        foreach corner $corners {
            if {![dict exists $params $corner $name]} {
                error "model.params at $corner has no parameter $name, which tt has"
            }
            set values [dict get $params $corner $name]
            lappend row [expr {[llength $values] == 1 ? [number $values] : "[span $values] ([llength $values] values)"}]
        }
        lappend rows $row
    }
    lappend lines {*}[tableLines [concat parameter $corners] $rows] ""

    # AREA
    set area [dict get $facts area]
    set devices [dict get $area devices]
    set factor [dict get $area factor]
    lappend lines "## Area" ""
    lappend lines "The biquad is drawn, and its area is signoff's figure for the drawn cell (matis_biquad.area_um2 in the run's report).\
        The other three blocks are not drawn yet, so their areas are estimates.\
        For each block we add up W*L of every cap_cmim, resistor body and MOS in its schematic (design/BLOCK.spice, subcircuits expanded).\
        We take a capacitor array as [format %.1f $::datasheet::capFactor] times its plate area, a resistor as [format %.1f $::datasheet::resFactor] times its body,\
        and the MOS devices at the biquad's own ratio of drawn area (less its capacitors and resistors) to MOS area, [format %.1f $factor],\
        which covers their routing, guard rings and spacing. The two passive factors are assumed, not taken from a drawn block.\
        The estimates leave out the wiring between the blocks and the pads." ""
    set rows {}
    set total 0.0
    foreach cell {matis_preamp matis_biquad matis_bias matis_buffer} {
        set device [dict get $devices $cell]
        if {$cell eq "matis_biquad"} {
            set value [dict get $area drawn]
            set source "drawn layout (signoff)"
        } else {
            set value [estimate $device $factor]
            set source "estimate"
        }
        set total [expr {$total + $value}]
        lappend rows [list $cell [format %.0f [dict get $device cap]] [format %.0f [dict get $device res]] \
                          [format %.0f [dict get $device devices]] [format %.0f $value] $source]
    }
    lappend rows [list "channel" "" "" "" [format %.0f $total] "sum, an estimate"]
    set rows [lmap row $rows {lmap item $row {expr {$item eq "" ? $dash : $item}}}]
    lappend lines {*}[tableLines {block {cap_cmim (um2)} {resistors (um2)} {MOS (um2)} {area (um2)} source} $rows] ""

    # PLOTS
    if {[dict get $facts plots]} {
        lappend lines "## Plots" ""
        lappend lines "!\[AC response\](datasheet_ac.png)" ""
        lappend lines "AC response from the preamplifier's differential input to the buffer output at the trimmed code, both ranges at each corner\
            (ac/CORNER/ac_high.raw and ac_low.raw, extracted biquad in the transistor chain, run \"$label\")." ""
        lappend lines "!\[Peak frequency against code\](datasheet_trim.png)" ""
        lappend lines "High-range peak frequency of every code at each corner, from the ac bench's trim search\
            (ac/CORNER/search.raw, extracted biquad in the transistor chain, run \"$label\")." ""
        lappend lines "!\[Input-referred noise\](datasheet_noise.png)" ""
        lappend lines "Input-referred noise density in the high range at the trimmed code, the output noise over the gain from the differential input\
            (noise/CORNER/noise.raw and noise_gain.raw, extracted biquad in the transistor chain, run \"$label\")." ""
        lappend lines "!\[Model response at every code\](datasheet_model.png)" ""
        lappend lines "High-range gain of the real-number model at every code at tt\
            (model/sweep.tcl on model/tt/model.params, model, run \"$label\")." ""
    }
    lappend lines "## Layout" ""
    lappend lines "!\[matis_biquad layout\]([dict get $facts layout])" ""
    lappend lines "The drawn biquad (doc/layout_matis_biquad.png, made by make picture from build/layout/matis_biquad.gds)." ""
    return [join $lines \n]
}

# GENERATOR

proc ::datasheet::generate {options} {
    variable root
    variable configs
    set run [dict get $options run]
    set signoff [dict get $options signoff]
    checkPins
    set pending [readPending [file join $signoff pending]]

    set rows {}
    set verdicts {}
    set cornerTable {}
    foreach name $configs {
        set config [readConfig [file join $signoff $name.toml]]
        if {$name eq "matis"} {
            set corners [cornerNames $config]
            set cornerTable [dict get $config corners]
        }
        lappend rows {*}[configRows $name $config $run $pending]
        lappend verdicts $name [dict get [readReport [file join $run $name report.json]] verdict]
    }

    set report [readReport [file join $run matis_biquad report.json]]
    if {![dict exists $report figures matis_biquad.area_um2]} {
        error "the run's matis_biquad report has no figure matis_biquad.area_um2"
    }
    set drawn [dict get $report figures matis_biquad.area_um2]
    if {![isNumber $drawn] || $drawn <= 0} {
        error "matis_biquad.area_um2 is '$drawn', not an area"
    }

    set codes {}
    set params [dict create]
    foreach corner $corners {
        set log [file join $run matis spec ac $corner command.log]
        set code [logFigure $log code]
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "$log gives code '$code', not one of 0 to 31"
        }
        lappend codes $corner $code [logFigure $log f_peak_mhz]
        dict set params $corner [readParams [file join $run matis spec model $corner model.params]]
    }

    set layout [file join $root doc layout_matis_biquad.png]
    if {![file exists $layout]} {
        error "$layout is missing (make picture)"
    }
    if {[dict get $options plots]} {
        writePlots $options $corners
    }

    set facts [dict create label [dict get $options label] corners $corners cornerTable $cornerTable \
                   rows $rows verdicts $verdicts codes $codes params $params area [areas $drawn] \
                   plots [dict get $options plots] layout [relative [dict get $options out] $layout]]
    set text [markdown $facts]
    file mkdir [dict get $options out]
    set path [file join [dict get $options out] datasheet.md]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

proc ::datasheet::main {arguments} {
    if {[catch {generate [options $arguments]} message]} {
        puts stderr "datasheet: $message"
        return 1
    }
    puts "datasheet: wrote $message"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::datasheet::main $::argv]
}
