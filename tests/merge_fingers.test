source [file join [file dirname [info script]] helpers.tcl]

# layout/merge_fingers.tcl folds exactly parallel fingers into m=N and copies the rest.
set mergeScript [file normalize [file join [file dirname [info script]] .. layout merge_fingers.tcl]]

proc fold {name text} {
    set dir [file join [configure -tmpdir] fold_$name]
    file mkdir $dir
    set in [file join $dir in.spice]
    set out [file join $dir out.spice]
    set chan [open $in w]
    puts -nonewline $chan $text
    close $chan
    exec tclsh $::mergeScript $in $out
    set chan [open $out r]
    set result [read $chan]
    close $chan
    return $result
}

set header "* test cell\n.subckt cell d g s b\n"

test fold-swapped-fingers {fingers with drain and source swapped fold, areas swapped with them} -body {
    set text [fold swapped "${header}X1 d g s b sg13_lv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.3u\nX2 s g d b sg13_lv_nmos ad=2p pd=6u as=1p ps=5u w=5u l=0.3u\nCw0 d s 1e-15\n.ends cell\n"]
    list [regexp -all -line {^X} $text] [regexp -line {^X1 d g s b sg13_lv_nmos .* m=2$} $text] [regexp -line {^Cw0 d s 1e-15$} $text]
} -result {1 1 1}

test fold-keeps-unlike-fingers {fingers of other sizes, areas or gates stay apart} -body {
    set text [fold unlike "${header}X1 d g s b sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.3u\nX2 d g s b sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.5u\nX3 d g s b sg13_lv_nmos ad=1.7p pd=5u as=1p ps=5u w=5u l=0.3u\nX4 d s s b sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.3u\n.ends cell\n"]
    regexp -all -line {^X.* m=1$} $text
} -result 4

test fold-adds-multipliers {existing m values add up} -body {
    set text [fold multiplied "${header}X1 d g s b sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=10u l=0.5u m=3\nX2 d g s b sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=10u l=0.5u\n.ends cell\n"]
    regexp -line -inline {m=\d+$} $text
} -result {m=4}

test fold-copies-other-devices {resistors and capacitors are copied as they are} -body {
    set text [fold others "${header}X1 d s b rppd w=1u l=35u\nX2 d s b rppd w=1u l=35u\nX3 d s cap_cmim w=5u l=10u\n.ends cell\n"]
    regexp -all -line {^X[123] } $text
} -result 3

test fold-refuses-continuations {a continuation line stops the script with no output} -body {
    fold continued "${header}X1 d g s b sg13_lv_nmos w=5u\n+ l=0.3u ad=1p as=1p pd=5u ps=5u\n.ends cell\n"
} -returnCodes error -match glob -result {*continuation lines*}

test fold-refuses-missing-size {a MOS line without its areas stops the script} -body {
    fold bare "${header}X1 d g s b sg13_lv_nmos w=5u l=0.3u\n.ends cell\n"
} -returnCodes error -match glob -result {*no ad on*}

cleanScratch
cleanupTests
