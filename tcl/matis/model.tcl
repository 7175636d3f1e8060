# The real-number model: its parameters, its build in Icarus and its tone runs.

namespace eval ::matis::model {
    variable names {GAIN_HIGH GAIN_LOW F0_BY_CODE Q H0 GAIN_BUFFER OUT_CM}
}

# Second-order fit of a bandpass response: f0 as the geometric mean of the -3 dB
# points, Q as f0 over their distance and H0 as the peak gain (V/V).
proc ::matis::model::fit {freqs gains} {
    set peak [::matis::response::peak $freqs $gains]
    set level [expr {[dict get $peak gain_db] - 10.0 * log10(2.0)}]
    set low [::matis::response::crossing $freqs $gains $peak $level -1]
    set high [::matis::response::crossing $freqs $gains $peak $level 1]
    set f0 [expr {sqrt($low * $high)}]
    return [dict create f0 $f0 q [expr {$f0 / ($high - $low)}] \
                h0 [expr {pow(10.0, [dict get $peak gain_db] / 20.0)}]]
}

# Checks a parameter dict: every name present, every value a positive number,
# F0_BY_CODE exactly 32 of them.
proc ::matis::model::check {params} {
    variable names
    foreach name $names {
        if {![dict exists $params $name]} {
            error "model parameter $name is missing"
        }
        set values [dict get $params $name]
        set count [expr {$name eq "F0_BY_CODE" ? 32 : 1}]
        if {[llength $values] != $count} {
            error "model parameter $name holds [llength $values] values, not $count"
        }
        foreach value $values {
            if {![string is double -strict $value] || $value != $value || !($value > 0) || $value == Inf} {
                error "model parameter $name has '$value', not a positive number"
            }
        }
    }
    foreach name [dict keys $params] {
        if {$name ni $names} {
            error "model parameter $name is not one of the model's"
        }
    }
}

# Writes the parameters as lines "NAME VALUE ...", and reads them back.
proc ::matis::model::write_params {path params} {
    check $params
    set chan [open $path w]
    variable names
    foreach name $names {
        puts $chan "$name [dict get $params $name]"
    }
    close $chan
}

proc ::matis::model::read_params {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set params [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[catch {lrange $line 1 end} values] || ![regexp {^([A-Z0-9_]+)\s} "$line " -> name]} {
            error "$path: unreadable line '$line'"
        }
        if {[dict exists $params $name]} {
            error "$path: $name is given twice"
        }
        dict set params $name $values
    }
    check $params
    return $params
}

# Builds the tone bench with the parameters into DIR/matis_tone.vvp and returns its path.
proc ::matis::model::build {params dir} {
    check $params
    set root $::matis::run::root
    set vvp [file join $dir matis_tone.vvp]
    file delete -force $vvp
    set command [list iverilog -g2012 -s matis_tone -o $vvp]
    dict for {name value} $params {
        if {$name eq "F0_BY_CODE"} {
            set value "\"[join [lmap f $value {format %.9e $f}] { }]\""
        }
        lappend command -Pmatis_tone.$name=$value
    }
    lappend command [file join $root model matis.sv] [file join $root model matis_tone.sv]
    # iverilog refuses a -P value that is not a number with an error line and still exits 0
    if {[catch {exec {*}$command 2>@1} message] || [regexp -nocase {error} $message]} {
        error "iverilog failed: $message"
    }
    if {![file exists $vvp]} {
        error "iverilog wrote no $vvp"
    }
    return $vvp
}

# Runs the built bench and returns its tones as a list of {code range freq gain_db}.
proc ::matis::model::run {vvp args} {
    if {[catch {exec vvp -n $vvp {*}$args 2>@1} text]} {
        error "vvp failed: $text"
    }
    return [tones $text]
}

# The tone lines of the bench's output, each checked.
proc ::matis::model::tones {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {fatal|error} $line]} {
            error "the model stopped: [string trim $line]"
        }
        if {![string match "tone *" $line]} {
            continue
        }
        if {[llength $line] != 5} {
            error "model output line '$line' does not hold code, range, frequency and gain"
        }
        lassign $line - code range freq gain
        foreach value [list $code $range $freq $gain] {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "model output line '$line' holds '$value', not a number"
            }
        }
        lappend result [list $code $range $freq $gain]
    }
    if {[llength $result] == 0} {
        error "the model printed no tone"
    }
    return $result
}

# Gain (dB) of the model at one tone.
proc ::matis::model::gain_db {vvp code range freq} {
    set tones [run $vvp +code=$code +range=$range +freq=$freq]
    if {[llength $tones] != 1} {
        error "the model printed [llength $tones] tones for one"
    }
    return [lindex $tones 0 3]
}
