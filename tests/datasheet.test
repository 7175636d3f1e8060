source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] .. sim datasheet.tcl]

set fixture [file join $casesDir datasheet]

# A copy of the fixture in the test folder, for the cases that spoil it.
proc fixtureCopy {name} {
    set dir [file join [tcltest::configure -tmpdir] datasheet_$name]
    file delete -force $dir
    file copy $::fixture $dir
    return $dir
}

proc fixtureOptions {dir args} {
    datasheet::options [list -run [file join $dir run] -label "fixture run" -signoff [file join $dir signoff] \
                            -out [file join [tcltest::configure -tmpdir] datasheet_out] -noplots {*}$args]
}

proc rewrite {path from to} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set chan [open $path w]
    puts -nonewline $chan [string map [list $from $to] $text]
    close $chan
}

proc chainRows {dir} {
    set config [datasheet::readConfig [file join $dir signoff matis.toml]]
    set pending [datasheet::readPending [file join $dir signoff pending]]
    set rows [dict create]
    foreach row [datasheet::configRows matis $config [file join $dir run] $pending] {
        dict set rows [dict get $row name] $row
    }
    return $rows
}

proc pick {row args} {
    lmap key $args {dict get $row $key}
}

# Writes a small ascii raw file of a complex plot.
proc writeComplexRaw {path names columns} {
    set npoints [llength [lindex $columns 0]]
    set chan [open $path w]
    puts $chan "Title: written by the datasheet tests\nDate: none\nPlotname: AC Analysis\nFlags: complex"
    puts $chan "No. Variables: [llength $names]\nNo. Points: $npoints\nVariables:"
    set i 0
    foreach name $names {
        puts $chan "\t$i\t$name\tvoltage"
        incr i
    }
    puts $chan "Values:"
    for {set p 0} {$p < $npoints} {incr p} {
        set first 1
        foreach column $columns {
            set value "[lindex $column $p],0"
            puts $chan [expr {$first ? "$p\t$value" : "\t$value"}]
            set first 0
        }
        puts $chan ""
    }
    close $chan
}

# Noise bench output of npoints from 150 to 250 MHz: gain 20 and 20 nV/rtHz at the output.
proc writeNoise {folder npoints} {
    file mkdir $folder
    set freqs {}
    for {set i 0} {$i < $npoints} {incr i} {
        lappend freqs [expr {150e6 + $i * 100e6 / ($npoints - 1)}]
    }
    writeComplexRaw [file join $folder noise_gain.raw] {frequency v(inp) v(inn) v(outp) v(outn)} \
        [list $freqs [lrepeat $npoints 0.5] [lrepeat $npoints -0.5] [lrepeat $npoints 10.0] [lrepeat $npoints -10.0]]
    writeRaw [file join $folder noise.raw] {frequency onoise_spectrum} [list $freqs [lrepeat $npoints 20e-9]]
}

# TABLE FIGURES

test datasheet-min-typ-max {min, typ and max of a row whose minimum comes before its maximum} -body {
    pick [dict get [chainRows $fixture] gain_high] min typ max spread
} -result {30 40 50 -}

test datasheet-max-before-min {the same picks when the maximum comes first} -body {
    pick [dict get [chainRows $fixture] noise_high] min typ max
} -result {1.2 1.4 1.6}

test datasheet-negative {a row with a negative minimum} -body {
    pick [dict get [chainRows $fixture] model_high] min typ max source
} -result {-0.3 0.2 0.5 {model against transistors}}

test datasheet-samples {a mismatch row has its spread and no corner figures} -body {
    pick [dict get [chainRows $fixture] gain_high_mismatch] min typ max spread samples
} -result {- - - {43.1 to 46.2} {3 samples}}

test datasheet-tt-only {a row judged at tt alone has no min and max} -body {
    pick [dict get [chainRows $fixture] power] min typ max
} -result {- 18.85 -}

test datasheet-other-corners {a row held only at another corner, swept over two supplies, has no typ} -body {
    pick [dict get [chainRows $fixture] reach_low_cold] min typ max status
} -result {200.1 - 200.6 met}

test datasheet-status {unmet, stretch and met rows with their sources} -body {
    set rows [chainRows $fixture]
    list [pick [dict get $rows gain_high] status worst reason source] \
        [pick [dict get $rows noise_high_stretch] status limit] \
        [pick [dict get $rows bias_startup_slow] status source]
} -result {{unmet {30 dB at slow_cold} {DR-1: 30 dB at slow_cold, code 31 at the top} {extracted biquad in the transistor chain}} {{stretch missed} {at most 1.5 nV/rtHz (stretch)}} {met {matis_bias schematic alone}}}

test datasheet-bench-points {a row swept over a bench parameter gives its span at tt} -body {
    set config [datasheet::readConfig [file join $fixture signoff matis_biquad.toml]]
    set row [lindex [datasheet::configRows matis_biquad $config [file join $fixture run] {}] 0]
    pick $row min typ max limit source
} -result {19 {23.5 to 24.5} 26 {18.5 to 27} {extracted layout}}

test datasheet-markdown {the generated table: a generated-file line on top, known numbers and dashes} -body {
    set path [datasheet::generate [fixtureOptions $fixture]]
    set chan [open $path]
    set text [read $chan]
    close $chan
    list [lindex [split $text \n] 0] \
        [regexp -line {^\| gain_high \| [^|]+ \| at least 34 dB \| 30 \| 40 \| 50 \| - \| unmet \| extracted biquad in the transistor chain \|$} $text] \
        [regexp -line {^\| power \| [^|]+ \| at most 25 mW \| - \| 18.85 \| - \| - \| met \|} $text] \
        [regexp -line {^\| gain_high \| 30 dB at slow_cold \| DR-1: 30 dB at slow_cold, code 31 at the top \|$} $text] \
        [regexp -line {^\| tt \| 15 \| 200.2 MHz \|$} $text] \
        [regexp -line {^\| matis_biquad \| \d+ \| \d+ \| \d+ \| 50000 \| drawn layout \(signoff\) \|$} $text] \
        [regexp -line {\|[ \t]*\|} $text]
} -result {{This file is generated by sim/datasheet.tcl from the sign-off run "fixture run" and is not edited by hand.} 1 1 1 1 1 0}

# BAD INPUT

test datasheet-missing-figure {a row without figures in the run fails} -body {
    set dir [fixtureCopy missing]
    rewrite [file join $dir run matis spec values.csv] "model_high,tt,0.2,dB,schematic\nmodel_high,slow_cold,-0.3,dB,schematic\nmodel_high,fast_hot,0.5,dB,schematic\n" ""
    datasheet::generate [fixtureOptions $dir]
} -returnCodes error -match glob -result {*model_high*has no figure*}

test datasheet-missing-corner {a row missing one corner fails} -body {
    set dir [fixtureCopy corner]
    rewrite [file join $dir run matis spec values.csv] "noise_high,fast_hot,1.2,nV/rtHz,schematic\n" ""
    datasheet::generate [fixtureOptions $dir]
} -returnCodes error -match glob -result {*noise_high has no figure at corner fast_hot*}

test datasheet-garbled-value {a value that is not a number fails} -body {
    set dir [fixtureCopy garbled]
    rewrite [file join $dir run matis spec values.csv] "gain_high,tt,40," "gain_high,tt,4O,"
    datasheet::generate [fixtureOptions $dir]
} -returnCodes error -match glob -result {*gain_high at 'tt' has '4O', not a number*}

test datasheet-unknown-corner {a figure at a corner the configuration does not name fails} -body {
    set dir [fixtureCopy place]
    rewrite [file join $dir run matis spec values.csv] "power,tt," "power,slow_hot,"
    datasheet::generate [fixtureOptions $dir]
} -returnCodes error -match glob -result {*slow_hot is no corner*}

test datasheet-unit {a figure in another unit than its row's fails} -body {
    set dir [fixtureCopy unit]
    rewrite [file join $dir run matis spec values.csv] "power,tt,18.85,mW," "power,tt,18.85,W,"
    datasheet::generate [fixtureOptions $dir]
} -returnCodes error -match glob -result {*power is in 'W' in the run and in 'mW'*}

test datasheet-unmet-without-reason {a missed row with no pending reason fails} -body {
    set dir [fixtureCopy pending]
    rewrite [file join $dir signoff pending] "matis:spec:gain_high" "matis:spec:gain_low"
    datasheet::generate [fixtureOptions $dir]
} -returnCodes error -match glob -result {*gain_high is missed*no reason*}

test datasheet-other-configuration {a run whose table differs from the configuration fails} -body {
    set dir [fixtureCopy table]
    rewrite [file join $dir run matis spec table.md] "| supply power |" "| supply power at 1.2 V |"
    datasheet::generate [fixtureOptions $dir]
} -returnCodes error -match glob -result {*power reads differently*}

test datasheet-missing-model-params {a corner without model parameters fails} -body {
    set dir [fixtureCopy model]
    file delete [file join $dir run matis spec model slow_cold model.params]
    datasheet::generate [fixtureOptions $dir]
} -returnCodes error -match glob -result {*slow_cold*model.params is missing*}

test datasheet-short-f0 {F0_BY_CODE with fewer than 32 values fails} -body {
    set dir [fixtureCopy f0]
    rewrite [file join $dir run matis spec model tt model.params] "F0_BY_CODE 1.7e+08 " "F0_BY_CODE "
    datasheet::generate [fixtureOptions $dir]
} -returnCodes error -match glob -result {*F0_BY_CODE holds 31 values, not 32*}

test datasheet-missing-code {an ac bench log without the trimmed code fails} -body {
    set dir [fixtureCopy code]
    rewrite [file join $dir run matis spec ac fast_hot command.log] "code = 0\n" ""
    datasheet::generate [fixtureOptions $dir]
} -returnCodes error -match glob -result {*fast_hot*command.log has no figure code}

test datasheet-missing-area {a biquad report without its area fails} -body {
    set dir [fixtureCopy area]
    rewrite [file join $dir run matis_biquad report.json] {"matis_biquad.area_um2": 50000.0, } ""
    datasheet::generate [fixtureOptions $dir]
} -returnCodes error -match glob -result {*no figure matis_biquad.area_um2*}

test datasheet-unreadable-config {an unreadable line in a spec table fails} -body {
    set dir [fixtureCopy toml]
    rewrite [file join $dir signoff matis.toml] {min = 90} {min 90}
    datasheet::generate [fixtureOptions $dir]
} -returnCodes error -match glob -result {*matis.toml:*unreadable line*}

test datasheet-label-required {the run's label is required} -body {
    datasheet::options [list -run $fixture]
} -returnCodes error -match glob -result {-label is required*}

test datasheet-exit-code {the command exits non-zero on bad input} -body {
    set script [file join [file dirname $casesDir] .. sim datasheet.tcl]
    list [catch {exec tclsh $script -run [file join $fixture no_such_run] -label x 2>@1} message] \
        [string match *does\ not\ exist* $message]
} -result {1 1}

# RAW FILES AND MODEL SWEEP

test datasheet-missing-raw {a missing AC raw file fails} -body {
    datasheet::acPlot [file join $fixture run] tt high
} -returnCodes error -match glob -result {*ac_high.raw is missing*}

test datasheet-noise-three {input-referred density at three points near 200 MHz} -body {
    set run [file join [tcltest::configure -tmpdir] datasheet_noise3]
    writeNoise [file join $run matis spec noise tt] 3
    lmap line [datasheet::noiseDensity $run tt] {format "%.1f %.3f" {*}$line}
} -result {{150.0 1.000} {200.0 1.000} {250.0 1.000}}

test datasheet-noise-sweep {the density over a 21-point sweep} -body {
    set run [file join [tcltest::configure -tmpdir] datasheet_noise21]
    writeNoise [file join $run matis spec noise tt] 21
    set lines [datasheet::noiseDensity $run tt]
    list [llength $lines] [format %.1f [lindex $lines 1 0]] [format %.3f [lindex $lines end 1]]
} -result {21 155.0 1.000}

test datasheet-noise-missing-vector {a noise file without onoise_spectrum fails} -body {
    set run [file join [tcltest::configure -tmpdir] datasheet_noise_vector]
    writeNoise [file join $run matis spec noise tt] 3
    writeRaw [file join $run matis spec noise tt noise.raw] {frequency inoise_spectrum} {{150e6 200e6 250e6} {1 1 1}}
    datasheet::noiseDensity $run tt
} -returnCodes error -match glob -result {*no vector onoise_spectrum*}

test datasheet-sweep {the model sweep's output, comments skipped} -body {
    set curves [datasheet::readSweep [file join $fixture sweep.txt]]
    list [dict size $curves] [dict get $curves 31]
} -result {32 {{150000000.0 26.9} {250000000.0 23.1}}}

test datasheet-sweep-missing-code {a sweep without every code fails} -body {
    set path [file join [tcltest::configure -tmpdir] datasheet_sweep.txt]
    set chan [open $path w]
    for {set code 0} {$code < 31} {incr code} {
        puts $chan "$code 150e6 20\n$code 250e6 20"
    }
    close $chan
    datasheet::readSweep $path
} -returnCodes error -match glob -result {*no response for code 31}

test datasheet-sweep-failing {a sweep command that fails stops the generator} -body {
    set script [file join [tcltest::configure -tmpdir] datasheet_failing_sweep.tcl]
    set chan [open $script w]
    puts $chan {error "no model"}
    close $chan
    set data [file join [tcltest::configure -tmpdir] datasheet_data]
    file mkdir $data
    datasheet::modelSweep [dict create sweep $script data $data] [file join $fixture run matis spec model tt model.params]
} -returnCodes error -match glob -result {model sweep failed*no model*}

# AREA

test datasheet-device-area {device area of a small deck, subcircuits expanded and wire loads left out} -body {
    set path [file join [tcltest::configure -tmpdir] datasheet_area.spice]
    set chan [open $path w]
    puts $chan ".subckt unit a b\nXM a b b b sg13_lv_nmos w=2u l=0.5u ng=2  ; 1 um2\nXR a b b rppd w=0.5u l=20u b=0\n.ends unit"
    puts $chan ".subckt top a b\nXU1 a b unit\nXU2 a b unit m=2\nXC a b cap_cmim w=10u l=10u\nXW a b cparasitic c=10f\n.ends top"
    close $chan
    datasheet::deviceArea $path [datasheet::readSubckts $path] top
} -result {cap 100.0 res 30.0 devices 3.0}

test datasheet-unknown-device {a device without an area rule fails} -body {
    set path [file join [tcltest::configure -tmpdir] datasheet_unknown.spice]
    set chan [open $path w]
    puts $chan ".subckt top a b\nXQ a b b npn13G2 Nx=1\n.ends top"
    close $chan
    datasheet::deviceArea $path [datasheet::readSubckts $path] top
} -returnCodes error -match glob -result {*no area rule for device npn13G2}

cleanScratch
cleanupTests
