source [file join [file dirname [info script]] helpers.tcl]

# A channel of known stages: 36 dB and 12 dB preamplifier, H0 10 dB, buffer -0.9 dB,
# codes 2 MHz apart from 170 MHz, so code 15 sits at 200 MHz.
set f0s {}
for {set code 0} {$code < 32} {incr code} {
    lappend f0s [expr {170e6 + 2e6 * $code}]
}
set knownParams [dict create GAIN_HIGH 63.1 GAIN_LOW 4.0 F0_BY_CODE $f0s Q 24.0 H0 3.16 GAIN_BUFFER 0.9 OUT_CM 0.6]

proc modelBuild {params name} {
    set dir [file join [tcltest::configure -tmpdir] model_$name]
    file mkdir $dir
    matis::model::build $params $dir
}

proc db {value} {
    expr {20.0 * log10($value)}
}

# Runs a case bench of tests/cases around the model and returns its output and exit status.
proc modelCase {name} {
    set dir [file join [tcltest::configure -tmpdir] model_$name]
    file mkdir $dir
    set vvp [file join $dir $name.vvp]
    exec iverilog -g2012 -s $name -o $vvp [file join $::matis::run::root model matis.sv] [file join $::casesDir $name.sv]
    set status [catch {exec vvp -n $vvp 2>@1} text]
    list $status $text
}

# Builds the tone bench with iverilog straight from a parameter dict, past the Tcl check,
# leaving out the names in skip. Returns the vvp path and iverilog's output.
proc buildUnchecked {params name {skip {}}} {
    set dir [file join [tcltest::configure -tmpdir] model_$name]
    file mkdir $dir
    set vvp [file join $dir $name.vvp]
    set command [list iverilog -g2012 -s matis_tone -o $vvp]
    dict for {key value} $params {
        if {$key eq "F0_BY_CODE"} {
            set value "\"$value\""
        }
        if {$key ni $skip} {
            lappend command -Pmatis_tone.$key=$value
        }
    }
    lappend command [file join $::matis::run::root model matis.sv] [file join $::matis::run::root model matis_tone.sv]
    catch {exec {*}$command 2>@1} text
    list $vvp $text
}

# The output of the tone bench at code 15, 200 MHz, high range.
proc runUnchecked {vvp} {
    catch {exec vvp -n $vvp +code=15 +range=1 +freq=200e6 2>@1} text
    set text
}

set vvp [modelBuild $knownParams known]

test model-gain-at-f0 {at f0 the gain is H0 times the stage gains} -body {
    set gain [matis::model::gain_db $vvp 15 1 200e6]
    expr {abs($gain - [db [expr {63.1 * 3.16 * 0.9}]]) < 0.02}
} -result 1

test model-edges-3db {3 dB down at f0 - f0/(2Q) and f0 + f0/(2Q)} -body {
    set top [matis::model::gain_db $vvp 15 1 200e6]
    set below [matis::model::gain_db $vvp 15 1 [expr {200e6 * (1 - 1 / 48.0)}]]
    set above [matis::model::gain_db $vvp 15 1 [expr {200e6 * (1 + 1 / 48.0)}]]
    list [expr {abs($top - $below - 3.0) < 0.1}] [expr {abs($top - $above - 3.0) < 0.1}]
} -result {1 1}

test model-code-moves-f0 {code 20 peaks at 210 MHz, where code 15 is down as its second-order response says} -body {
    set at20 [matis::model::gain_db $vvp 20 1 210e6]
    set at15 [matis::model::gain_db $vvp 15 1 210e6]
    set x [expr {210.0 / 200.0}]
    set drop [expr {10 * log10(1 + pow(24 * ($x - 1 / $x), 2))}]
    list [expr {abs($at20 - [db [expr {63.1 * 3.16 * 0.9}]]) < 0.02}] [expr {abs($at20 - $at15 - $drop) < 0.05}]
} -result {1 1}

test model-range-preamplifier-only {the range pin changes the gain by the preamplifier's ratio alone, on and off f0} -body {
    set ratio [db [expr {63.1 / 4.0}]]
    set result {}
    foreach freq {200e6 185e6} {
        set high [matis::model::gain_db $vvp 15 1 $freq]
        set low [matis::model::gain_db $vvp 15 0 $freq]
        lappend result [expr {abs($high - $low - $ratio) < 0.01}]
    }
    set result
} -result {1 1}

test model-range-not-swapped {range 1 is the high range} -body {
    expr {[matis::model::gain_db $vvp 15 1 200e6] > [matis::model::gain_db $vvp 15 0 200e6] + 20}
} -result 1

test model-sweep-lines {a sweep prints one tone a point, in order} -body {
    set tones [matis::model::run $vvp +code=15 +range=1 +fstart=190e6 +fstop=210e6 +points=3]
    lmap tone $tones {expr {round([lindex $tone 2] / 1e6)}}
} -result {190 200 210}

test model-code-outside {a code outside 0 to 31 stops the run} -body {
    matis::model::gain_db $vvp 32 1 200e6
} -returnCodes error -match glob -result {*code 32 is outside 0 to 31*}

test model-open-trim-pin {a trim pin left open stops the model} -body {
    modelCase model_open_trim
} -match glob -result {1 *trim pins read 0111z, not a code from 0 to 31*}

test model-nan-parameter {a parameter that is not a number stops the model} -body {
    modelCase model_nan_q
} -match glob -result {1 *parameter Q is not a number*}

test model-text-parameter {iverilog refuses a parameter given as text, and the build stops} -body {
    set params $knownParams
    dict set params Q abc
    lindex [buildUnchecked $params text] 1
} -match glob -result {*invalid value*matis_tone.Q*}

test model-check-text {the bench's check refuses a parameter that is not a number} -body {
    set params $knownParams
    dict set params H0 3.16x
    matis::model::check $params
} -returnCodes error -match glob -result {*H0*not a positive number*}

test model-missing-parameter {a missing parameter stops the model with its name} -body {
    runUnchecked [lindex [buildUnchecked $knownParams missing GAIN_BUFFER] 0]
} -match glob -result {*parameter GAIN_BUFFER is missing*}

test model-negative-q {a negative Q stops the model} -body {
    set params $knownParams
    dict set params Q -24
    runUnchecked [lindex [buildUnchecked $params negative] 0]
} -match glob -result {*parameter Q = -24 is outside its physical range*}

test model-zero-f0 {an f0 of zero in the table stops the model} -body {
    set params $knownParams
    dict set params F0_BY_CODE [lreplace $f0s 7 7 0]
    runUnchecked [lindex [buildUnchecked $params zero] 0]
} -match glob -result {*F0_BY_CODE\[7\] = 0 is outside its physical range*}

test model-short-table {an f0 table of 31 codes is refused} -body {
    set params $knownParams
    dict set params F0_BY_CODE [lrange $f0s 0 30]
    modelBuild $params short
} -returnCodes error -match glob -result {*F0_BY_CODE holds 31 values, not 32*}

test model-output-garbled {a tone line with a non-number fails} -body {
    matis::model::tones "tone 15 1 2.0e8 4x.1\n"
} -returnCodes error -match glob -result {*not a number*}

test model-output-empty {an output with no tone fails} -body {
    matis::model::tones "matis_tone.sv:90: \$finish called at 658390000 (1fs)\n"
} -returnCodes error -match glob -result {*printed no tone*}

test model-params-round-trip {parameters written and read back are the same} -body {
    set path [file join [tcltest::configure -tmpdir] known.params]
    matis::model::write_params $path $knownParams
    set back [matis::model::read_params $path]
    list [dict get $back Q] [llength [dict get $back F0_BY_CODE]] [dict get $back OUT_CM]
} -result {24.0 32 0.6}

test model-params-twice {a parameter given twice in the file fails} -body {
    set path [file join [tcltest::configure -tmpdir] twice.params]
    set chan [open $path w]
    puts $chan "Q 24\nQ 25"
    close $chan
    matis::model::read_params $path
} -returnCodes error -match glob -result {*Q is given twice*}

test model-fit-known {f0, Q and H0 of a written bandpass within 1 %} -body {
    set freqs [sweep 100e6 340e6 0.5e6]
    set gains [bandpass 203e6 21 3.16 $freqs]
    set fit [matis::model::fit $freqs $gains]
    list [expr {abs([dict get $fit f0] / 203e6 - 1) < 0.01}] [expr {abs([dict get $fit q] / 21.0 - 1) < 0.01}] \
        [expr {abs([dict get $fit h0] / 3.16 - 1) < 0.01}]
} -result {1 1 1}

test model-fit-q-doubled {a Q of 42 is not taken for 21} -body {
    set freqs [sweep 100e6 340e6 0.5e6]
    expr {abs([dict get [matis::model::fit $freqs [bandpass 203e6 42 1.0 $freqs]] q] / 42.0 - 1) < 0.02}
} -result 1

cleanScratch
cleanupTests
