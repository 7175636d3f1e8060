lappend auto_path [file join [file dirname [info script]] .. tcl]
package require matis

# Reads "name = value" from an ngspice log; a missing or garbled value fails the bench.
proc logValue {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "no number for $name in the ngspice log"
    }
    return $value
}

# Corner, cells, supply and the trim pins at the code; the bias block feeds every cell.
proc blockDeck {title code} {
    set text "$title\n[matis::run::preamble]"
    append text ".param code=$code range_high=1\n"
    append text ".param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}\n"
    append text ".param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}\n"
    append text "Vdd vdd 0 {vdd}\n"
    foreach bit {4 3 2 1 0} {
        append text "Vt$bit trim$bit 0 {vdd*b$bit}\n"
    }
    append text "Xbias vdd 0 trim4 trim3 trim2 trim1 trim0 ib_pre ib_buf ib_bq matis_bias\n"
    # see tcl/matis/chain.tcl for rshunt
    append text ".options method=gear reltol=1e-4 rshunt=1e12\n"
    return $text
}

# Bias pins with no block of their own in a deck get the diode that their block puts on them:
# the preamplifier's mirror unit XMB and the buffer's XB0. For ib_bq it is the biquad's eight
# tail-reference fingers without their cascode; only core T sees it, and no block of the
# buffer deck runs from core T.
set standIn(ib_pre) "XLP ib_pre ib_pre vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4\n"
set standIn(ib_buf) "XLB ib_buf ib_buf 0 0 sg13_lv_nmos w=10u l=1u ng=2\n"
set standIn(ib_bq) "XLQ ib_bq ib_bq 0 0 sg13_lv_nmos w=40u l=0.3u ng=8\n"

# Biquad to buffer and its load, as in matis_top and the coil fixture.
set buffered "XCw3 bq_p 0 cparasitic c=15f\nXCw4 bq_n 0 cparasitic c=15f\n"
append buffered "Xbuf vdd 0 bq_p bq_n outp outn ib_buf matis_buffer\nCloadp outp 0 0.5p\nCloadn outn 0 0.5p\n"

# Differential gain (complex list) between two pairs of nodes of an AC plot.
proc pairGain {plot outp outn inp inn} {
    matis::response::divide \
        [matis::response::difference [matis::raw::vector $plot $outp] [matis::raw::vector $plot $outn]] \
        [matis::response::difference [matis::raw::vector $plot $inp] [matis::raw::vector $plot $inn]]
}

proc gainAt200 {path outp outn inp inn} {
    set plot [lindex [matis::raw::read $path] 0]
    matis::response::gain_db [matis::raw::axis $plot] [pairGain $plot $outp $outn $inp $inn] 200e6
}

set folder [matis::run::folder]

# TRIMMED CODE AND THE CHAIN AT 200 MHZ
set code [matis::chain::search]
matis::chain::ranges chain "MATIS model bench, chain at code $code" $code {lin 3 199e6 201e6}
foreach range {high low} {
    set chain($range) [gainAt200 [file join $folder chain_$range.raw] v(outp) v(outn) v(inp) v(inn)]
}

# PREAMPLIFIER
# Driven through 1 F so that it sets its own input common mode, and loaded with the biquad and
# the buffer as in the chain.
set text [blockDeck "MATIS model bench, preamplifier at code $code" $code]
append text "Vrange range 0 {vdd*range_high}\n"
append text "Vinp drive_p 0 dc 0 ac 0.5\nVinn drive_n 0 dc 0 ac -0.5\nCinp drive_p inp 1\nCinn drive_n inn 1\n"
append text "Xpre vdd 0 inp inn pre_p pre_n range ib_pre matis_preamp\n"
append text "XCw1 pre_p 0 cparasitic c=15f\nXCw2 pre_n 0 cparasitic c=15f\n"
append text "Xbq vdd 0 pre_p pre_n bq_p bq_n ib_bq matis_biquad\n$buffered"
append text ".control\nop\nlet pre_cm = (v(pre_p) + v(pre_n))/2\necho \"pre_cm = \$&pre_cm\"\n"
foreach {range level} {high 1 low 0} {
    append text "alterparam range_high=$level\nreset\nac lin 3 199e6 201e6\nwrite preamp_$range.raw v(inp) v(inn) v(pre_p) v(pre_n)\n"
}
append text ".endc\n.end\n"
set log [matis::run::deck preamp $text {preamp_high.raw preamp_low.raw}]
set preCm [logValue $log pre_cm]
foreach range {high low} {
    set preamp($range) [gainAt200 [file join $folder preamp_$range.raw] v(pre_p) v(pre_n) v(inp) v(inn)]
}

# BIQUAD AT EVERY CODE
# Driven from the preamplifier's common mode through S3's rsil loads, loaded with the buffer.
# The operating point, at the trimmed code, gives the buffer deck its input common mode.
set text [blockDeck "MATIS model bench, biquad over the codes" $code]
append text $standIn(ib_pre)
append text "Vcm cm 0 $preCm\nVsp sp cm dc 0 ac 0.5\nVsn sn cm dc 0 ac -0.5\n"
append text "XRP sp pre_p 0 rsil w=1u l=76u b=0\nXRN sn pre_n 0 rsil w=1u l=76u b=0\n"
append text "XCw1 pre_p 0 cparasitic c=15f\nXCw2 pre_n 0 cparasitic c=15f\n"
append text "Xbq vdd 0 pre_p pre_n bq_p bq_n ib_bq matis_biquad\n$buffered"
# 0.5 MHz steps put the -3 dB points within 0.01 MHz at Q 20 and the f0 range of every corner inside
append text ".control\nset appendwrite\nop\nlet bq_cm = (v(bq_p) + v(bq_n))/2\necho \"bq_cm = \$&bq_cm\"\n"
for {set c 0} {$c < 32} {incr c} {
    append text "alterparam code=$c\nreset\nac lin 481 100e6 340e6\nwrite biquad.raw v(pre_p) v(pre_n) v(bq_p) v(bq_n)\n"
}
append text ".endc\n.end\n"
set log [matis::run::deck biquad $text {biquad.raw}]
set bqCm [logValue $log bq_cm]
set plots [matis::raw::read [file join $folder biquad.raw]]
if {[llength $plots] != 32} {
    error "the biquad deck wrote [llength $plots] AC plots, not 32"
}
set f0s {}
for {set c 0} {$c < 32} {incr c} {
    set plot [lindex $plots $c]
    if {[catch {matis::model::fit [matis::raw::axis $plot] [pairGain $plot v(bq_p) v(bq_n) v(pre_p) v(pre_n)]} fit]} {
        error "biquad at code $c: $fit"
    }
    lappend f0s [dict get $fit f0]
    set fits($c) $fit
}

# BUFFER
# Driven at its pins from the biquad's output common mode, loaded as in the chain.
set text [blockDeck "MATIS model bench, buffer at code $code" $code]
append text $standIn(ib_pre)$standIn(ib_bq)
append text "Vcm cm 0 $bqCm\nVsp bq_p cm dc 0 ac 0.5\nVsn bq_n cm dc 0 ac -0.5\n$buffered"
append text ".control\nop\nlet out_cm = (v(outp) + v(outn))/2\necho \"out_cm = \$&out_cm\"\n"
append text "ac lin 3 199e6 201e6\nwrite buffer.raw v(bq_p) v(bq_n) v(outp) v(outn)\n.endc\n.end\n"
set log [matis::run::deck buffer $text {buffer.raw}]
set outCm [logValue $log out_cm]
set buffer [gainAt200 [file join $folder buffer.raw] v(outp) v(outn) v(bq_p) v(bq_n)]

# MODEL
set params [dict create \
    GAIN_HIGH [expr {pow(10, $preamp(high) / 20.0)}] \
    GAIN_LOW [expr {pow(10, $preamp(low) / 20.0)}] \
    F0_BY_CODE $f0s \
    Q [dict get $fits($code) q] \
    H0 [dict get $fits($code) h0] \
    GAIN_BUFFER [expr {pow(10, $buffer / 20.0)}] \
    OUT_CM $outCm]
matis::model::write_params [file join $folder model.params] $params
set vvp [matis::model::build $params $folder]
foreach {range level} {high 1 low 0} {
    set model($range) [matis::model::gain_db $vvp $code $level 200e6]
}

# FIGURES
matis::run::figure err_high_db [expr {$model(high) - $chain(high)}]
matis::run::figure err_low_db [expr {$model(low) - $chain(low)}]
matis::run::figure model_high_db $model(high)
matis::run::figure model_low_db $model(low)
matis::run::figure chain_high_db $chain(high)
matis::run::figure chain_low_db $chain(low)
matis::run::figure preamp_high_db $preamp(high)
matis::run::figure preamp_low_db $preamp(low)
matis::run::figure buffer_db $buffer
matis::run::figure f0_mhz [expr {[dict get $fits($code) f0] / 1e6}]
matis::run::figure q [dict get $fits($code) q]
matis::run::figure h0_db [expr {20 * log10([dict get $fits($code) h0])}]
set f0ByCode [dict create]
foreach c [lsort -integer [array names fits]] {
    dict set f0ByCode $c [dict get $fits($c) f0]
}
matis::run::figure model_code [matis::trim::nearest $f0ByCode 200e6] %d
matis::run::figure code $code %d
