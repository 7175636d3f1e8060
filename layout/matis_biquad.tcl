set root [pwd]
set out_dir $root/build/layout
set top matis_biquad
drc off
load $top -silent

proc fail {message} {
    puts stderr "matis_biquad layout: $message"
    exit 1
}

# Every coordinate is in um and lands on the 5 nm grid.
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# DEVICE CELLS
# Each cell is drawn once by the kit's generator and placed as often as needed.
proc generated {generator name parameters} {
    if {[cellname list exists $name] ne "0"} {
        return $name
    }
    if {[catch {
        set values [dict merge [sg13g2::${generator}_defaults] $parameters]
        set values [sg13g2::${generator}_check $values]
    } message]} {
        fail "$generator check refused {$parameters}: $message"
    }

    # The kit's checks clamp an out-of-range size (a cap_cmim side over 30 um, say) with only
    # a note on stderr, so every requested value is compared with what the check returned.
    dict for {key wanted} $parameters {
        set got [dict get $values $key]
        if {[string is double -strict $wanted] && [string is double -strict $got]} {
            set changed [expr {abs($got - $wanted) > 1e-6}]
        } else {
            set changed [expr {$got ne $wanted}]
        }
        if {$changed} {
            fail "$generator check changed $key from $wanted to $got in {$parameters}"
        }
    }

    cellname create $name
    pushstack $name
    if {[catch {sg13g2::${generator}_draw $values} message]} {
        popstack
        fail "$generator could not draw {$parameters}: $message"
    }
    property library sg13g2
    property gencell $generator
    property parameters $values
    popstack
    return $name
}

proc length_tag {value} {
    return [string map {. p} [format %g $value]]
}

proc mos_cell {kind length fingers {drain_via 100} {source_via 100}} {
    if {$kind eq "n"} {
        set generator sg13_lv_nmos
        set width 5
    } else {
        set generator sg13_lv_pmos
        set width 10
    }
    # Long fingers take separate gate pads: the generator's joined Metal2 bar would sit
    # 0.15 um from their taller source and drain stripes. Short fingers need the joined bar,
    # as their separate Metal1 pads come too close.
    set joined [expr {$length < 0.42 && $fingers > 1}]
    set tag [string map {+ b - t} ${drain_via}_$source_via]
    set name ${kind}mos_l[length_tag $length]_f${fingers}_v$tag
    return [generated $generator $name [list w $width l $length nf $fingers guard 0 \
        doports 0 conn_gates $joined viadrn $drain_via viasrc $source_via]]
}

# Source and drain Metal2 stripes reach only the half of the finger that holds their
# track, so the stripes of the two nets do not run side by side over the whole finger.
proc stripe_cover {offset} {
    if {$offset < 0} {
        return +45
    } elseif {$offset > 0} {
        return -45
    }
    return 100
}

proc cap_cell {width length} {
    return [generated cap_cmim cmim_w[length_tag $width]_l[length_tag $length] \
        [list w $width l $length doports 0]]
}

proc res_cell {kind width length} {
    return [generated $kind ${kind}_w[length_tag $width]_l[length_tag $length] \
        [list w $width l $length bar 0 guard 0 doports 0]]
}

proc place {cell x y {orientation 0}} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent [snap $x]um [snap $y]um
}

# VIAS
# A via is painted as a contact area; Magic's output rules cut it into squares.
# Vias are painted last, over all metal.
set vias {}

proc via {layer x y {width 0.2} {height {}}} {
    if {$height eq ""} {
        set height $width
    }
    lappend ::vias [list $layer $x $y $width $height]
}

proc via_area {layer x1 y1 x2 y2} {
    via $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}

# A stack from one metal up to another at one point, with pads that meet the enclosure rules.
array set stack_pad {m1 0.5 m2 0.5 m3 0.5 m4 0.5 m5 1.0 m6 2.2 m7 2.2}
array set stack_cut {m1 {via1 0.3} m2 {via2 0.3} m3 {via3 0.3} m4 {via4 0.3} m5 {via5 0.62} m6 {via6 1.9}}
set metals {m1 m2 m3 m4 m5 m6 m7}

proc stack {x y from to} {
    set first [lsearch $::metals $from]
    set last [lsearch $::metals $to]
    for {set level $first} {$level <= $last} {incr level} {
        set metal [lindex $::metals $level]
        centred $metal $x $y $::stack_pad($metal) $::stack_pad($metal)
    }
    for {set level $first} {$level < $last} {incr level} {
        lassign $::stack_cut([lindex $::metals $level]) cut size
        via $cut $x $y $size
    }
}

# ROW GEOMETRY
# NMOS fingers are 5 um and PMOS fingers 10 um, so every row of a kind shares its gate bars.
# Slots t0 to t4 are source and drain tracks over the diffusion; top1, top2, bot1 and bot2
# are gate tracks over and beyond the gate bars. The cascode rows take their source tracks
# on t1i and t3i, close to the centre, to leave the drains room for more via2 cuts.
array set slot_y {
    n,t0 -1.8 n,t1 -0.9 n,t1i -0.45 n,t2 0 n,t3 0.9 n,t3i 0.45 n,t4 1.8
    n,top1 2.78 n,top2 3.6 n,bot1 -2.78 n,bot2 -3.6
    p,t0 -3.6 p,t1 -1.8 p,t2 0 p,t3 1.8 p,t4 3.6
    p,top1 5.28 p,top2 6.1 p,bot1 -5.28 p,bot2 -6.1
}
array set slot_width {n,sd 0.5 n,gate 0.4 p,sd 0.8 p,gate 0.4}
array set gate_pad_edge {n 2.575 p 5.075}
set piece_gap 1.0

proc pitch {length} {
    return [expr {$length + 0.38}]
}

proc piece_span {length fingers} {
    return [expr {$fingers * [pitch $length]}]
}

# ROWS
# A row holds pieces, each one part of a schematic device: name, fingers, length, drain,
# gate, source and the gate slot. The core group is centred on x = 0; the bias and CMFB
# groups on the left are placed by their right edge.
set rows {}
set pieces {}

proc row {name kind y sd_slots groups} {
    global rows pieces piece_gap
    dict set ::row_kind $name $kind
    dict set ::row_y $name $y
    dict set ::row_sd $name $sd_slots
    lappend rows $name
    foreach group $groups {
        lassign $group anchor at members
        set span [expr {-$piece_gap}]
        foreach member $members {
            lassign $member device fingers length
            set span [expr {$span + [piece_span $length $fingers] + $piece_gap}]
        }
        switch $anchor {
            centre {set left [expr {$at - $span / 2.0}]}
            right {set left [expr {$at - $span}]}
            default {fail "row $name: unknown anchor $anchor"}
        }
        foreach member $members {
            lassign $member device fingers length drain gate source gate_slot
            set width [piece_span $length $fingers]
            set centre [expr {$left + $width / 2.0}]
            lappend pieces [list $name $kind $device $fingers $length $drain $gate $source \
                $gate_slot $centre $y]
            set left [expr {$left + $width + $piece_gap}]
        }
    }
}

# NMOS ROWS
set n_row_pitch 9.0
set nmos_rows {c1 c2 c3 c4 c5 c6a c6b c7 c8}

# The tail reference XTD and its drain device XTC sit side by side, joined on the td track,
# and so do XTM1 and XTMC1 on the tm1 track.
row c1 n 0 {sf t1 sfb t3 vss t2 vtail t4 td t0} {
    {centre 0 {
        {xtf 28 0.3 sf vtail vss top1} {xtfb 28 0.3 sfb vtail vss top1}
        {xtfb 28 0.3 sfb vtail vss top1} {xtf 28 0.3 sf vtail vss top1}}}
    {right -69 {{xtd 16 0.3 td vtail vss top1} {xtc 4 0.3 vtail vrefcm td bot1}}}
}
row c2 n 9 {sf t1 sfb t3 vss t2 pm t0 tm1 t3 vcasp_ref t4} {
    {centre 0 {
        {xtfb 28 0.3 sfb vtail vss top1} {xtf 28 0.3 sf vtail vss top1}
        {xtf 28 0.3 sf vtail vss top1} {xtfb 28 0.3 sfb vtail vss top1}}}
    {right -69 {
        {xtm1 8 0.3 tm1 vtail vss top1} {xtmc1 2 0.3 pm vrefcm tm1 bot1}
        {xtm2 1 14 vcasp_ref vtail vss top1}}}
}
row c3 n 18 {sin t1 sdm t3 vss t2 sa1 t0 sb1 t4 sa2 t0 sb2 t4} {
    {centre 0 {
        {xtin 12 0.3 sin vtail vss top1} {xtdm 8 0.3 sdm vtail vss top1}
        {xtdm 8 0.3 sdm vtail vss top1} {xtin 12 0.3 sin vtail vss top1}}}
    {right -69 {
        {cmfb1.xta 2 0.5 sa1 vtail vss top1} {cmfb1.xtb 2 0.5 sb1 vtail vss top1}
        {cmfb1.xtb 2 0.5 sb1 vtail vss top1} {cmfb1.xta 2 0.5 sa1 vtail vss top1}}}
    {right -80 {
        {cmfb2.xta 2 0.5 sa2 vtail vss top1} {cmfb2.xtb 2 0.5 sb2 vtail vss top1}
        {cmfb2.xtb 2 0.5 sb2 vtail vss top1} {cmfb2.xta 2 0.5 sa2 vtail vss top1}}}
}
row c4 n 27 {x2p t0 x2n t4 sf t2 sa1 t0 sb1 t1 da1 t3 ctl1 t4 sa2 t0 sb2 t1 da2 t3 ctl2 t2} {
    {centre 0 {
        {xmfp 7 0.3 x2p outp sf top1} {xmfn 7 0.3 x2n outn sf bot1}
        {xmfn 7 0.3 x2n outn sf bot1} {xmfp 7 0.3 x2p outp sf top1}}}
    {right -69 {
        {cmfb1.xma 1 0.3 da1 cm1 sa1 top1} {cmfb1.xmb 1 0.3 ctl1 vrefcm sb1 bot1}
        {cmfb1.xmb 1 0.3 ctl1 vrefcm sb1 bot1} {cmfb1.xma 1 0.3 da1 cm1 sa1 top1}}}
    {right -80 {
        {cmfb2.xma 1 0.3 da2 cm2 sa2 top2} {cmfb2.xmb 1 0.3 ctl2 vrefcm sb2 bot1}
        {cmfb2.xmb 1 0.3 ctl2 vrefcm sb2 bot1} {cmfb2.xma 1 0.3 da2 cm2 sa2 top2}}}
}
row c5 n 36 {x1n t4 x1p t0 sfb t2 sr t0 vcn t1 vrefcm t3 yr t4} {
    {centre 0 {
        {xmbp 7 0.3 x1n lpp sfb top1} {xmbn 7 0.3 x1p lpn sfb bot1}
        {xmbn 7 0.3 x1p lpn sfb bot1} {xmbp 7 0.3 x1n lpp sfb top1}}}
    {right -69 {{xmr 2 0.3 vrefcm vrefcm sr top1} {xmrc 4 0.2 vcn vcn yr bot1}}}
}
# Single fingers on eleven places with the middle one left empty. The gm_in fingers sit at
# places -3, 1, 2 (XMIP) and -2, -1, 3 (XMIN), so the pair shares its centroid, and every
# finger of one side faces its partner mirrored about the row centre. The damping fingers
# hold the outer places, mirrored as well.
row c6a n 45 {x1p t0 sdm t1 sin t2 x1n t4} {
    {centre -5.04 {
        {xmdp 1 0.3 x1p outp sdm top2} {xmdn 1 0.3 x1n outn sdm bot2}
        {xmip 1 0.3 x1n gip sin top1} {xmin 1 0.3 x1p gin sin bot1}
        {xmin 1 0.3 x1p gin sin bot1}}}
    {centre 5.04 {
        {xmip 1 0.3 x1n gip sin top1} {xmip 1 0.3 x1n gip sin top1}
        {xmin 1 0.3 x1p gin sin bot1} {xmdp 1 0.3 x1p outp sdm top2}
        {xmdn 1 0.3 x1n outn sdm bot2}}}
}
row c6b n 54 {x1p t0 x2p t1 vss t2 x2n t3 x1n t4 pm t0 vcasp_sink t1 vcasp t3} {
    {centre 0 {
        {xg1p 2 0.3 x1p cm1 vss top1} {xg2p 2 0.3 x2p cm2 vss bot1}
        {xg2n 2 0.3 x2n cm2 vss bot1} {xg1n 2 0.3 x1n cm1 vss top1}}}
    {right -69 {
        {xnd 1 0.3 vcasp_sink vcasp_sink vss top1} {xtm3 3 0.3 vcasp vcasp_sink vss top1}
        {xtms 1 10 pm vtail vss top2}}}
}
row c7 n 63 {lpn t0 x2p t1i x2n t3i lpp t4} {
    {centre 0 {
        {xk2p 21 0.2 lpp vcn x2p top1} {xk2n 21 0.2 lpn vcn x2n top1}
        {xk2n 21 0.2 lpn vcn x2n top1} {xk2p 21 0.2 lpp vcn x2p top1}}}
}
# Fifty-seven fingers a side cannot form mirrored ABBA groups, so the eight pieces of 13 to 15
# fingers are sized to put both centroids within 0.01 um of each other.
row c8 n 72 {outp t0 x1n t1i x1p t3i outn t4} {
    {centre 0 {
        {xk1p 14 0.2 outp vcn x1p top1} {xk1n 13 0.2 outn vcn x1n top1}
        {xk1p 14 0.2 outp vcn x1p top1} {xk1n 15 0.2 outn vcn x1n top1}
        {xk1n 15 0.2 outn vcn x1n top1} {xk1p 15 0.2 outp vcn x1p top1}
        {xk1n 14 0.2 outn vcn x1n top1} {xk1p 14 0.2 outp vcn x1p top1}}}
}

# PMOS ROWS
# The four loads of a node form a cross-quad over two rows: ABBA, then BAAB. The cascode rows
# p1, p2, p7 and p8 sit in n-wells on cascode_well, the load rows p3 to p6 in the vdd well.
# The bias mirror XPM1 to XPM3 fills the left ends of rows p3 to p6 in four-finger pieces,
# mirrored within a row and rotated from row to row, flanked by XPM5 and XPM6. XPM2's 33rd
# finger stands alone in the middle of row p3.
set p_row_pitch 14.0
set pmos_rows {p1 p2 p3 p4 p5 p6 p7 p8}

row p1 p 86 {outp t0 xl1n t1 xl1p t3 outn t4 da1 t1 vdd t2 ctl1 t3} {
    {centre 0 {
        {xl1p.xmpc 40 0.3 outp vcasp xl1p top1} {xl1n.xmpc 40 0.3 outn vcasp xl1n top1}
        {xl1n.xmpc 40 0.3 outn vcasp xl1n top1} {xl1p.xmpc 40 0.3 outp vcasp xl1p top1}}}
    {right -69 {
        {cmfb1.xpa 3 0.3 da1 da1 vdd top1} {cmfb1.xpb 3 0.3 ctl1 da1 vdd top1}
        {cmfb1.xpb 3 0.3 ctl1 da1 vdd top1} {cmfb1.xpa 3 0.3 da1 da1 vdd top1}}}
}
row p2 p 100 {outp t0 xl1n t1 xl1p t3 outn t4 da2 t1 vdd t2 ctl2 t3} {
    {centre 0 {
        {xl1n.xmpc 40 0.3 outn vcasp xl1n top1} {xl1p.xmpc 40 0.3 outp vcasp xl1p top1}
        {xl1p.xmpc 40 0.3 outp vcasp xl1p top1} {xl1n.xmpc 40 0.3 outn vcasp xl1n top1}}}
    {right -80 {
        {cmfb2.xpa 3 0.3 da2 da2 vdd top1} {cmfb2.xpb 3 0.3 ctl2 da2 vdd top1}
        {cmfb2.xpb 3 0.3 ctl2 da2 vdd top1} {cmfb2.xpa 3 0.3 da2 da2 vdd top1}}}
}
row p3 p 114 {xl1p t1 vdd t2 xl1n t3 vcn t0 pm t1 vrefcm t3 cascode_well t4} {
    {centre 0 {
        {xl1p.xmp 40 0.3 xl1p ctl1 vdd top1} {xl1n.xmp 40 0.3 xl1n ctl1 vdd top1}
        {xl1n.xmp 40 0.3 xl1n ctl1 vdd top1} {xl1p.xmp 40 0.3 xl1p ctl1 vdd top1}}}
    {right -56.9 {
        {xpm5 4 1 cascode_well pm vdd bot1}
        {xpm1 4 1 pm pm vdd bot1} {xpm2 4 1 vrefcm pm vdd bot1} {xpm3 4 1 vcn pm vdd bot1}
        {xpm2 1 1 vrefcm pm vdd bot1}
        {xpm3 4 1 vcn pm vdd bot1} {xpm2 4 1 vrefcm pm vdd bot1} {xpm1 4 1 pm pm vdd bot1}
        {xpm5 4 1 cascode_well pm vdd bot1}}}
}
row p4 p 128 {xl1p t1 vdd t2 xl1n t3 vcn t0 pm t1 vrefcm t3 cascode_well t4} {
    {centre 0 {
        {xl1n.xmp 40 0.3 xl1n ctl1 vdd top1} {xl1p.xmp 40 0.3 xl1p ctl1 vdd top1}
        {xl1p.xmp 40 0.3 xl1p ctl1 vdd top1} {xl1n.xmp 40 0.3 xl1n ctl1 vdd top1}}}
    {right -56.9 {
        {xpm5 4 1 cascode_well pm vdd bot1}
        {xpm2 4 1 vrefcm pm vdd bot1} {xpm3 4 1 vcn pm vdd bot1} {xpm1 4 1 pm pm vdd bot1}
        {xpm1 4 1 pm pm vdd bot1} {xpm3 4 1 vcn pm vdd bot1} {xpm2 4 1 vrefcm pm vdd bot1}
        {xpm5 4 1 cascode_well pm vdd bot1}}}
}
row p5 p 142 {xl2p t1 vdd t2 xl2n t3 vcn t0 pm t1 vrefcm t3 vcasp_sink t4} {
    {centre 0 {
        {xl2p.xmp 30 0.3 xl2p ctl2 vdd top1} {xl2n.xmp 30 0.3 xl2n ctl2 vdd top1}
        {xl2n.xmp 30 0.3 xl2n ctl2 vdd top1} {xl2p.xmp 30 0.3 xl2p ctl2 vdd top1}}}
    {right -56.9 {
        {xpm6 4 1 vcasp_sink pm vdd bot1}
        {xpm3 4 1 vcn pm vdd bot1} {xpm1 4 1 pm pm vdd bot1} {xpm2 4 1 vrefcm pm vdd bot1}
        {xpm2 4 1 vrefcm pm vdd bot1} {xpm1 4 1 pm pm vdd bot1} {xpm3 4 1 vcn pm vdd bot1}}}
}
row p6 p 156 {xl2p t1 vdd t2 xl2n t3 vcn t0 pm t1 vrefcm t3 cascode_well t4} {
    {centre 0 {
        {xl2n.xmp 30 0.3 xl2n ctl2 vdd top1} {xl2p.xmp 30 0.3 xl2p ctl2 vdd top1}
        {xl2p.xmp 30 0.3 xl2p ctl2 vdd top1} {xl2n.xmp 30 0.3 xl2n ctl2 vdd top1}}}
    {right -56.9 {
        {xpm5 4 1 cascode_well pm vdd bot1}
        {xpm1 4 1 pm pm vdd bot1} {xpm2 4 1 vrefcm pm vdd bot1} {xpm3 4 1 vcn pm vdd bot1}
        {xpm3 4 1 vcn pm vdd bot1} {xpm2 4 1 vrefcm pm vdd bot1} {xpm1 4 1 pm pm vdd bot1}
        {xpm5 4 1 cascode_well pm vdd bot1}}}
}

# The cascode gate drivers XPW and XPX join the node-2 cascodes in their well. The diode XPR
# has a well of its own on vrefcm further left, half of its fingers in each row.
row p7 p 170 {lpp t0 xl2n t1 xl2p t3 lpn t4 vss t2 cascode_well t3 vcasp_ref t1 vrefcm t4} {
    {centre 0 {
        {xl2p.xmpc 30 0.3 lpp vcasp xl2p top1} {xl2n.xmpc 30 0.3 lpn vcasp xl2n top1}
        {xl2n.xmpc 30 0.3 lpn vcasp xl2n top1} {xl2p.xmpc 30 0.3 lpp vcasp xl2p top1}}}
    {right -43.3 {{xpw 4 0.3 vss vcasp_ref cascode_well bot1}}}
    {right -54.5 {{xpr 12 0.3 vcasp_ref vcasp_ref vrefcm bot1}}}
}
row p8 p 184 {lpp t0 xl2n t1 xl2p t3 lpn t4 vcasp t2 cascode_well t3 vcasp_ref t1 vrefcm t4} {
    {centre 0 {
        {xl2n.xmpc 30 0.3 lpn vcasp xl2n top1} {xl2p.xmpc 30 0.3 lpp vcasp xl2p top1}
        {xl2p.xmpc 30 0.3 lpp vcasp xl2p top1} {xl2n.xmpc 30 0.3 lpn vcasp xl2n top1}}}
    {right -43.3 {{xpx 7 0.3 vcasp vcasp cascode_well top1}}}
    {right -54.5 {{xpr 12 0.3 vcasp_ref vcasp_ref vrefcm bot1}}}
}

# SPINES
# Vertical Metal4 lines, each with the rows it picks up. Signal spines of the two sides sit
# at mirrored x. Gate and bias nets run in the channel between the core and the left groups.
# The node spines only reach gates and the sense resistors; the node current takes the
# buses further down. The pairs' source nets carry the tail current down to the tail rows.
# With two spines each, sf and sfb lost about 11 mV of the tails' V_DS on the way, so they
# take three more spines a side, and sin and sdm one, in the free band beside the core.
set spines {
    {outp -2 {c4 c6a c8}}                {outn 2 {c4 c6a c8}}
    {lpp -3.5 {c5 c7}}                   {lpn 3.5 {c5 c7}}
    {outp -47 {c8}}                      {outn 47 {c8}}
    {lpp -48.5 {c7}}                     {lpn 48.5 {c7}}
    {x1p -5 {c5 c6a c6b c8}}             {x1n 5 {c5 c6a c6b c8}}
    {x2p -6.5 {c4 c6b c7}}               {x2n 6.5 {c4 c6b c7}}
    {sf -8 {c1 c2 c4}}                   {sf 8 {c1 c2 c4}}
    {sfb -9.5 {c1 c2 c5}}                {sfb 9.5 {c1 c2 c5}}
    {sin -11 {c3 c6a}}                   {sin 11 {c3 c6a}}
    {sdm -12.5 {c3 c6a}}                 {sdm 12.5 {c3 c6a}}
    {sf -17 {c1 c2 c4}}                  {sf 17 {c1 c2 c4}}
    {sf -27 {c1 c2 c4}}                  {sf 27 {c1 c2 c4}}
    {sf -37 {c1 c2 c4}}                  {sf 37 {c1 c2 c4}}
    {sfb -18.5 {c1 c2 c5}}               {sfb 18.5 {c1 c2 c5}}
    {sfb -28.5 {c1 c2 c5}}               {sfb 28.5 {c1 c2 c5}}
    {sfb -38.5 {c1 c2 c5}}               {sfb 38.5 {c1 c2 c5}}
    {sin -20 {c3 c6a}}                   {sin 20 {c3 c6a}}
    {sdm -21.5 {c3 c6a}}                 {sdm 21.5 {c3 c6a}}
    {gip -14 {c6a}}                      {gin 14 {c6a}}
    {xl1p -18.5 {p1 p2 p3 p4}}           {xl1n 18.5 {p1 p2 p3 p4}}
    {xl2p -20 {p5 p6 p7 p8}}             {xl2n 20 {p5 p6 p7 p8}}
    {cascode_well -51 {p3 p4 p6 p7 p8}}
    {vtail -52.5 {c1 c2 c3 c6b}}
    {vcn -54 {c5 c7 c8 p3 p4 p5 p6}}
    {vcasp_ref -55.5 {c2 p7 p8}}
    {vrefcm -57 {c1 c2 c4 c5 p3 p4 p5 p6 p7 p8}}
    {cm1 -58.5 {c4 c6b}}
    {cm2 -60 {c4 c6b}}
    {ctl1 -61.5 {c4 p1 p3 p4}}
    {ctl2 -63 {c4 p2 p5 p6}}
    {vcasp -64.5 {c6b p1 p2 p7 p8}}
    {vss -66 {c1 c2 c3 c6b}}             {vss 66 {c1 c2 c3 c6b}}
    {vdd -66 {p1 p2 p3 p4 p5 p6}}        {vdd 70 {p3 p4 p5 p6}}
    {vss -68 {p7}}
    {sa1 -70.5 {c3 c4}}                  {sb1 -72 {c3 c4}}
    {da1 -73.5 {c4 p1}}
    {pm -75.5 {c2 c6b p3 p4 p5 p6}}
    {vcasp_sink -77 {c6b p5}}
    {sa2 -81.5 {c3 c4}}                  {sb2 -83 {c3 c4}}
    {da2 -84.5 {c4 p2}}
}
set spine_width 0.6

# SEGMENTS
# Each net of a row gets one Metal3 segment per slot, from its first to its last contact and
# on to every spine that picks it up. Via2 lands on the contact stripes and gate pads.
array set segment {}
set via2_points {}
set gate_patches {}

# The node tracks t0 and t4 of rows c7, c8, p1, p2, p7 and p8 carry the signal current to the
# capacitors. They are widened over the drain stripes, so every drain takes three via2 cuts
# in an NMOS row and five in a PMOS row. Offsets are from the row centre.
set node_nets {outp outn lpp lpn}
set node_rows {c7 c8 p1 p2 p7 p8}
array set node_track {
    n,inner 1.05 n,outer 2.22 n,via 1.635 n,via_height 1.16 n,strip 4.2
    p,inner 2.55 p,outer 4.55 p,via 3.555 p,via_height 1.98 p,strip 6.7
}
# In row c7 the lpn pieces stand in the middle, between the lpp pieces, and so lie further
# from their straps. lpn takes the lower track there, whose strips reach down over row c6b
# far enough to give lpn the resistance of lpp.
array set node_reach {c7,t0 6.4}

proc add_to_segment {row slot net x} {
    set key $row,$slot,$net
    if {[info exists ::segment($key)]} {
        lassign $::segment($key) low high
        set ::segment($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set ::segment($key) [list $x $x]
    }
}

foreach piece $pieces {
    lassign $piece row kind device fingers length drain gate source gate_slot centre y
    set step [pitch $length]
    set left [expr {$centre - $fingers * $step / 2.0}]
    set sd_slots [dict get $row_sd $row]
    foreach net [list $drain $source] {
        if {![dict exists $sd_slots $net]} {
            fail "row $row has no slot for $net ($device)"
        }
    }
    set drain_offset $slot_y($kind,[dict get $sd_slots $drain])
    set source_offset $slot_y($kind,[dict get $sd_slots $source])
    place [mos_cell $kind $length $fingers [stripe_cover $drain_offset] [stripe_cover $source_offset]] $centre $y
    for {set contact 0} {$contact <= $fingers} {incr contact} {
        set x [expr {$left + $contact * $step}]
        set net [expr {$contact % 2 ? $source : $drain}]
        set slot [dict get $sd_slots $net]
        add_to_segment $row $slot $net $x
        if {$row in $node_rows && $net in $node_nets} {
            set sign [expr {$slot eq "t0" ? -1 : 1}]
            via via2 $x [expr {$y + $sign * $node_track($kind,via)}] 0.2 $node_track($kind,via_height)
        } else {
            lappend via2_points [list $x [expr {$y + $slot_y($kind,$slot)}]]
        }
    }
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set x [expr {$left + ($finger + 0.5) * $step}]
        add_to_segment $row $gate_slot $gate $x
        set track [expr {$y + $slot_y($kind,$gate_slot)}]
        lappend via2_points [list $x $track]
        set edge $gate_pad_edge($kind)
        set top_end [expr {$y + $edge + 0.6}]
        set bottom_end [expr {$y - $edge - 0.6}]
        if {[string match top* $gate_slot]} {
            set top_end [expr {max($top_end, $track + 0.22)}]
        } else {
            set bottom_end [expr {min($bottom_end, $track - 0.22)}]
        }
        lappend gate_patches [list $x [expr {$y + $edge}] $top_end]
        lappend gate_patches [list $x [expr {$y - $edge}] $bottom_end]
    }
}

# SPINE PICK-UPS
set via3_points {}
array set spine_range {}

proc pick_up {net x y} {
    lappend ::via3_points [list $x $y]
    spine_point $net $x $y
}

proc spine_point {net x y} {
    set key $net,$x
    if {[info exists ::spine_range($key)]} {
        lassign $::spine_range($key) low high
        set ::spine_range($key) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set ::spine_range($key) [list $y $y]
    }
}

foreach spine $spines {
    lassign $spine net x spine_rows
    foreach row $spine_rows {
        set found 0
        foreach key [array names segment $row,*,$net] {
            lassign [split $key ,] - slot -
            add_to_segment $row $slot $net $x
            pick_up $net $x [expr {[dict get $row_y $row] + $slot_y([dict get $row_kind $row],$slot)}]
            set found 1
        }
        if {!$found} {
            fail "spine $net at x = $x: row $row has no $net"
        }
    }
}

# Segments that run on to a hand-wired point (resistor heads) are extended here.
proc extend_segment {row net x} {
    set found 0
    foreach key [array names ::segment $row,*,$net] {
        lassign [split $key ,] - slot -
        add_to_segment $row $slot $net $x
        set found 1
        set y [expr {[dict get $::row_y $row] + $::slot_y([dict get $::row_kind $row],$slot)}]
    }
    if {!$found} {
        fail "row $row has no $net to extend"
    }
    return $y
}

# HAND-WIRED METAL
# Lines that are not row segments: (layer net x1 y1 x2 y2), checked with the rest.
set wires {}

proc wire {layer net x1 y1 x2 y2} {
    lappend ::wires [list $layer $net $x1 $y1 $x2 $y2]
}

# Metal drawn by a device cell, checked but not painted again
set obstacles {}

proc obstacle {layer net x1 y1 x2 y2} {
    lappend ::obstacles [list $layer $net $x1 $y1 $x2 $y2 "cell"]
}

# A horizontal Metal3 line from a resistor head to a spine, with its via3 on the spine.
proc head_to_spine {net x_head y x_spine} {
    set low [expr {min($x_head, $x_spine) - 0.3}]
    set high [expr {max($x_head, $x_spine) + 0.3}]
    wire m3 $net $low [expr {$y - 0.2}] $high [expr {$y + 0.2}]
    via via2 $x_head $y
    pick_up $net $x_spine $y
}

# RESISTORS NEAR THE NMOS ROWS
# The CMFB degeneration is eight rppd bars of 35 um in series (280 um in the schematic),
# linked head to head in Metal2. Both ends sit at the bottom of the meander.
set ptap_extra_left {}

proc meander {name x0 y_centre net_start net_end y_start y_end} {
    set bar [res_cell rppd 1 35]
    set head [expr {35 / 2.0 + 0.24}]
    for {set index 0} {$index < 8} {incr index} {
        set x [expr {$x0 - 2.0 * $index}]
        place $bar $x $y_centre
        if {$index < 7} {
            set y_link [expr {$index % 2 ? $y_centre - $head : $y_centre + $head}]
            rect m2 [expr {$x - 0.43}] [expr {$y_link - 0.185}] [expr {$x - 2.0 + 0.43}] [expr {$y_link + 0.185}]
        }
    }
    set y_bottom [expr {$y_centre - $head}]
    set x_last [expr {$x0 - 14.0}]
    rect m2 [expr {$x0 - 0.1}] [expr {min($y_bottom, $y_start) - 0.185}] [expr {$x0 + 0.1}] [expr {max($y_bottom, $y_start) + 0.185}]
    rect m2 [expr {$x_last - 0.1}] [expr {min($y_bottom, $y_end) - 0.185}] [expr {$x_last + 0.1}] [expr {max($y_bottom, $y_end) + 0.185}]
    centred m2 $x0 $y_start 0.3 0.4
    centred m2 $x_last $y_end 0.3 0.4
    return [list $x0 $x_last]
}

lassign [meander xrd1 -96 31.24 sa1 sb1 22.5 13.5] x_sa1 x_sb1
head_to_spine sa1 $x_sa1 22.5 -70.5
head_to_spine sb1 $x_sb1 13.5 -72
lassign [meander xrd2 -114 22.24 sa2 sb2 31.5 4.5] x_sa2 x_sb2
head_to_spine sa2 $x_sa2 31.5 -81.5
head_to_spine sb2 $x_sb2 4.5 -83

# Replica resistors: the upper head meets the replica's source segment in row c5, the lower
# head drops to a ptap line below it. XRY is the longer one and stands further out, so the
# Metal1 run to its ptap line does not cross XRS.
proc replica_resistor {length x net row ground_y} {
    set cell [res_cell rppd 1 $length]
    set y_top [extend_segment $row $net $x]
    set head [expr {$length / 2.0 + 0.24}]
    set y_centre [expr {$y_top - $head}]
    place $cell $x $y_centre
    via via2 $x $y_top
    set y_bottom [expr {$y_centre - $head}]
    rect m2 [expr {$x - 0.1}] [expr {$ground_y - 0.185}] [expr {$x + 0.1}] [expr {$y_bottom + 0.185}]
    centred m2 $x $ground_y 0.4 0.4
    centred m1 $x $ground_y 0.4 0.4
    via via1 $x $ground_y 0.3
}
replica_resistor 5.6 -92 sr c5 22.5
replica_resistor 16.2 -94 yr c5 13.5
lappend ptap_extra_left {22.5 -92.3} {13.5 -94.3}

# TAPS AND SUPPLY TRUNKS
# A ptap line lies between every two NMOS rows, stacked up to the Metal4 vss trunks at both
# ends. It stops short of the resistor meanders.
set tap_left -90
set ptap_lines {}
for {set index 0} {$index < 10} {incr index} {
    lappend ptap_lines [expr {-4.5 + $n_row_pitch * $index}]
}

proc tap_line {contact diffusion y x1 x2} {
    rect $contact $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y - 0.13}] [expr {$x2 + 0.05}] [expr {$y + 0.13}]
}

foreach y $ptap_lines {
    tap_line psc psd $y $tap_left 66.5
    foreach x {-66 66} {
        stack $x $y m1 m4
        pick_up vss $x $y
    }
}
foreach extra $ptap_extra_left {
    lassign $extra y x
    rect m1 $x [expr {$y - 0.13}] $tap_left [expr {$y + 0.13}]
}

# N-WELLS
# Five wells on three nets: vdd under the loads, the mirror and the CMFB devices, cascode_well
# under rows p1 and p2 and again under rows p7 and p8, and vrefcm under XPR. Wells of
# different nets keep the kit's 1.8 um apart, so the ntap lines between rows p2 and p3 and
# between rows p6 and p7 are left out, and the vdd well reaches under rows p1 and p2 only left
# of the cascodes. Each well has its own ntap lines, stacked up to a Metal4 spine of its net.
proc piece_edges {rows} {
    set low 1e9
    set high -1e9
    foreach piece $::pieces {
        lassign $piece row - - fingers length - - - - centre
        if {$row ni $rows} continue
        set half [expr {[piece_span $length $fingers] / 2.0}]
        set low [expr {min($low, $centre - $half)}]
        set high [expr {max($high, $centre + $half)}]
    }
    return [list $low $high]
}

proc pmos_body {device} {
    if {[string match *.xmpc $device] || $device in {xpw xpx}} {
        return cascode_well
    }
    if {$device eq "xpr"} {
        return vrefcm
    }
    return vdd
}

set vdd_left [expr {[lindex [piece_edges {p3 p4 p5 p6}] 0] - 0.8}]
set wells [list \
    [list vdd $vdd_left 108.5 72.5 161.5] \
    {vdd -96 78 -58.5 108.5} \
    {cascode_well -56.5 78 56.5 105.5} \
    {cascode_well -52 164.5 43 192.5} \
    {vrefcm -63.2 164.5 -54 192.5}]

# Ntap lines: y, x1, x2, net and the spines they are stacked to
set ntap_lines [list \
    {79 -94 -62 vdd {-66}} {93 -94 -62 vdd {-66}} \
    {79 -56 56 cascode_well {-51}} {93 -56 56 cascode_well {-51}} \
    [list 121 [expr {$vdd_left + 0.5}] 70.5 vdd {-66 70}] \
    [list 135 [expr {$vdd_left + 0.5}] 70.5 vdd {-66 70}] \
    [list 149 [expr {$vdd_left + 0.5}] 70.5 vdd {-66 70}] \
    {177 -51.5 42.5 cascode_well {-51}} {191 -51.5 42.5 cascode_well {-51}} \
    {177 -62.8 -54.4 vrefcm {-57}} {191 -62.8 -54.4 vrefcm {-57}}]
set ntap_top 191

foreach line $ntap_lines {
    lassign $line y x1 x2 net ties
    tap_line nsc nsd $y $x1 $x2
    foreach x $ties {
        stack $x $y m1 m4
        pick_up $net $x $y
    }
}
foreach well $wells {
    rect nwell {*}[lrange $well 1 4]
}

# XPW's drain reaches vss through a spine of its own from the top ptap line.
stack -68 [lindex $ptap_lines end] m1 m3
pick_up vss -68 [lindex $ptap_lines end]

# Every PMOS piece lies in a well of its body net, every NMOS piece and every well of another
# net keep their distance, and every ntap line lies in a well of its own net.
proc box_inside {inner outer margin} {
    lassign $inner a1 b1 a2 b2
    lassign $outer x1 y1 x2 y2
    return [expr {$a1 - $x1 >= $margin - 1e-6 && $b1 - $y1 >= $margin - 1e-6 &&
                  $x2 - $a2 >= $margin - 1e-6 && $y2 - $b2 >= $margin - 1e-6}]
}

# Whether a box lies inside a well of the named net with the margin on every side.
proc in_well {wells net box margin} {
    foreach well $wells {
        if {[lindex $well 0] eq $net && [box_inside $box [lrange $well 1 4] $margin]} {
            return 1
        }
    }
    return 0
}

proc box_gap {first second} {
    lassign $first a1 b1 a2 b2
    lassign $second x1 y1 x2 y2
    return [expr {max($x1 - $a2, $a1 - $x2, $y1 - $b2, $b1 - $y2)}]
}

set well_faults {}
foreach piece $pieces {
    lassign $piece row kind device fingers length - - - - centre y
    set half [expr {[piece_span $length $fingers] / 2.0 + 0.15}]
    set height [expr {$kind eq "p" ? 5.0 : 2.5}]
    set active [list [expr {$centre - $half}] [expr {$y - $height}] [expr {$centre + $half}] [expr {$y + $height}]]
    if {$kind eq "n"} {
        foreach well $wells {
            if {[box_gap $active [lrange $well 1 4]] < 0.31} {
                lappend well_faults "$device in row $row is within 0.31 um of the [lindex $well 0] well"
            }
        }
        continue
    }
    set body [pmos_body $device]
    if {![in_well $wells $body $active 0.31]} {
        lappend well_faults "$device in row $row lacks 0.31 um of $body well around it"
    }
}
foreach first $wells {
    foreach second $wells {
        if {[lindex $first 0] ne [lindex $second 0] && [box_gap [lrange $first 1 4] [lrange $second 1 4]] < 1.8} {
            lappend well_faults "[lindex $first 0] and [lindex $second 0] wells closer than 1.8 um"
        }
    }
}
foreach line $ntap_lines {
    lassign $line y x1 x2 net
    set diffusion [list [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]]
    if {![in_well $wells $net $diffusion 0.24]} {
        lappend well_faults "ntap line at y = $y, x = $x1 lacks a $net well"
    }
}
if {[llength $well_faults] > 0} {
    fail "wells:\n  [join [lsort -unique $well_faults] "\n  "]"
}

# NODE BUSES
# The capacitors stand in three columns at x = -32, 0 and 32 above the PMOS rows. Over every
# column run TopMetal2 buses of outp, lpp, lpn and outn, 5 um wide at a 7 um pitch, so each
# capacitor lies under one bus of every node net and meets its own through TopVia2. Over the
# rows the buses ride on TopMetal1 straps of the same places, which take the node rows
# through TopVia1. Node 2 fills the lower part of the field; above it the lpp and lpn buses
# end and the outp and outn buses widen to half a column each. Buses stay at 5 um where they
# run 2 um apart, because the deck's TM2.bR asks 5 um beside wider lines over 50 um runs.
set cap_columns {-32 0 32}
set unit_half 15.0
set bus_offset {outp -10.5 lpp -3.5 lpn 3.5 outn 10.5}
set bus_half 2.5
set strap_half 2.6
set bus_bottom 56.4
set strap_top 195.4
set field_bottom 197.0
set band_gap 2.4

proc bus_places {net} {
    set places {}
    foreach column $::cap_columns {
        lappend places [expr {$column + [dict get $::bus_offset $net]}]
    }
    return $places
}

# Bands of the field by their MIM edges: node-2 ground pair (26 um, which the middle column's
# floating and sense capacitors need), node-1 floating halves (20 um) and the node-1 ground
# grid (28 um).
set band_edges {}
set y $field_bottom
foreach height {26 26 20 20 28 28 28} {
    lappend band_edges [list $y [expr {$y + $height}]]
    set y [expr {$y + $height + $band_gap}]
}
lassign $band_edges band_n1 band_n2 band_f1 band_f2 band_g1 band_g2 band_g3
set node2_top [lindex $band_n2 1]
set node1_wide [expr {$node2_top + 2.05}]
set node1_top [lindex $band_g3 1]

set buses {}
foreach column $cap_columns {
    foreach {net offset} $bus_offset {
        set x [expr {$column + $offset}]
        if {$net in {lpp lpn}} {
            lappend buses [list $net [expr {$x - $bus_half}] $bus_bottom [expr {$x + $bus_half}] $node2_top]
            continue
        }
        lappend buses [list $net [expr {$x - $bus_half}] $bus_bottom [expr {$x + $bus_half}] $node1_wide]
        if {$offset < 0} {
            lappend buses [list $net [expr {$column - 13}] $node1_wide [expr {$column - 2.5}] $node1_top]
        } else {
            lappend buses [list $net [expr {$column + 2.5}] $node1_wide [expr {$column + 13}] $node1_top]
        }
    }
}
foreach bus $buses {
    wire m7 {*}$bus
}

foreach net {outp lpp lpn outn} {
    foreach x [bus_places $net] {
        wire m6 $net [expr {$x - $strap_half}] $bus_bottom [expr {$x + $strap_half}] $strap_top
        via_area via6 [expr {$x - $bus_half}] $bus_bottom [expr {$x + $bus_half}] $strap_top
    }
}

# TopVia2 from a piece of TopMetal1 of a node net to every bus of that net above it.
proc to_buses {net x1 y1 x2 y2} {
    set joined 0
    foreach bus $::buses {
        lassign $bus bus_net u1 v1 u2 v2
        if {$bus_net ne $net} continue
        set a1 [expr {max($x1, $u1)}]
        set a2 [expr {min($x2, $u2)}]
        set b1 [expr {max($y1, $v1)}]
        set b2 [expr {min($y2, $v2)}]
        if {$a2 - $a1 >= 1.9 && $b2 - $b1 >= 1.9} {
            via_area via6 $a1 $b1 $a2 $b2
            set joined 1
        }
    }
    if {!$joined} {
        fail "no $net bus over [snap $x1], [snap $y1]"
    }
}

# A capacitor unit by its MIM edges. Its plates join the clash check, and a node net on the
# top plate is joined to its bus.
proc mim {x1 y1 x2 y2 top bottom} {
    place [cap_cell [expr {$x2 - $x1}] [expr {$y2 - $y1}]] [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    obstacle m5 $bottom [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    obstacle m6 $top [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    if {$top in $::node_nets} {
        to_buses $top [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }
}

# A floating piece: the bottom plate runs on Metal5 to a TopMetal1 pad under the bus of the
# bottom net, 1.75 um clear of the top plate.
proc floating_piece {x1 y1 x2 y2 top bottom pad_x1 pad_y1 pad_x2 pad_y2} {
    mim $x1 $y1 $x2 $y2 $top $bottom
    wire m5 $bottom [expr {min($x1 - 0.6, $pad_x1 - 0.1)}] [expr {min($y1 - 0.6, $pad_y1 - 0.1)}] \
        [expr {max($x2 + 0.6, $pad_x2 + 0.1)}] [expr {max($y2 + 0.6, $pad_y2 + 0.1)}]
    wire m6 $bottom $pad_x1 $pad_y1 $pad_x2 $pad_y2
    via_area via5 [expr {$pad_x1 + 0.32}] [expr {$pad_y1 + 0.32}] [expr {$pad_x2 - 0.32}] [expr {$pad_y2 - 0.32}]
    to_buses $bottom $pad_x1 $pad_y1 $pad_x2 $pad_y2
}

# Metal5 of a bottom plate down to Metal3 at (x, y), then along Metal3 to a spine.
proc plate_to_spine {net x y x_spine} {
    centred m4 $x $y 2.0 3.0
    centred m3 $x $y 2.0 3.0
    via via4 $x $y 1.6 2.0
    via via3 $x $y 1.6 2.0
    set low [expr {min($x, $x_spine) - 0.3}]
    set high [expr {max($x, $x_spine) + 0.3}]
    wire m3 $net $low [expr {$y - 0.2}] $high [expr {$y + 0.2}]
    pick_up $net $x_spine $y
}

# A vss Metal5 plate run out to the vss TopMetal1 column of one side (-1 or 1) at height y.
proc ground_tie {y sides} {
    foreach side $sides {
        set x_column [expr {$side * 66}]
        set x_edge [expr {$side * 44.6}]
        wire m5 vss [expr {$side * 67.2}] [expr {$y - 5}] $x_edge [expr {$y + 5}]
        via_area via5 [expr {$x_column - 0.78}] [expr {$y - 5}] [expr {$x_column + 0.78}] [expr {$y + 5}]
    }
}

# NODE-2 GROUND CAPACITORS
# Two 30 by 17.95 um units a side. The pair is folded: lpp and lpn in the lower
# band, lpn and lpp in the upper one, so the two units of a column share one Metal5 plate.
lassign $cap_columns column_left - column_right
foreach band [list $band_n1 $band_n2] {left right} {lpp lpn lpn lpp} {
    lassign $band y1 y2
    set y2 [expr {$y1 + 17.95}]
    foreach x [list $column_left $column_right] net [list $left $right] {
        mim [expr {$x - $unit_half}] $y1 [expr {$x + $unit_half}] $y2 $net vss
    }
}
foreach x [list $column_left $column_right] {
    wire m5 vss [expr {$x - $unit_half - 0.6}] [expr {[lindex $band_n1 0] - 0.6}] \
        [expr {$x + $unit_half + 0.6}] [expr {$node2_top + 0.6}]
}
foreach band [list $band_n1 $band_n2] {
    ground_tie [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}] {-1 1}
}

# NODE-2 FLOATING AND SENSE CAPACITORS
# In the middle column, upwards: XC2A, XC2B, XC2B and XC2A halves, then two rows of XCS2P
# and XCS2N halves on cm2. The generator draws no MIM side under 2 um, so the schematic's 20
# by 1.5 um is drawn as two 5 by 3 um halves of the same area. A 2.6 um top plate holds a
# single row of TopVia2, so its TopMetal1 is drawn on across the MIM edge, which the kit's
# deck accepts, to a 5 um pad like the one of the bottom plate.
set y [expr {$field_bottom + 1.2}]
foreach net {lpp lpn lpn lpp} {
    if {$net eq "lpp"} {
        floating_piece -6 $y -1 [expr {$y + 3}] lpp lpn 0.55 [expr {$y - 1}] 6 [expr {$y + 4}]
        set x_plate -3.5
    } else {
        floating_piece 1 $y 6 [expr {$y + 3}] lpn lpp -6 [expr {$y - 1}] -0.55 [expr {$y + 4}]
        set x_plate 3.5
    }
    wire m6 $net [expr {$x_plate - 2.3}] [expr {$y - 1}] [expr {$x_plate + 2.3}] [expr {$y + 4}]
    to_buses $net [expr {$x_plate - 2.3}] [expr {$y - 1}] [expr {$x_plate + 2.3}] [expr {$y + 4}]
    set y [expr {$y + 6.75}]
}
set y [expr {$y + 0.8}]
set sense_low $y
for {set index 0} {$index < 2} {incr index} {
    mim -6 $y -1 [expr {$y + 10}] lpp cm2
    mim 1 $y 6 [expr {$y + 10}] lpn cm2
    set y [expr {$y + 12.4}]
}
set sense_high [expr {$y - 2.4}]
wire m5 cm2 -6.6 [expr {$sense_low - 0.6}] 6.6 [expr {$sense_high + 0.6}]
wire m5 cm2 -1 [expr {$sense_high + 0.6}] 1 [expr {$sense_high + 3.2}]
plate_to_spine cm2 0 [expr {$sense_high + 1.9}] -60

# NODE-1 FLOATING CAPACITORS
# XC1A (outp over outn) and XC1B (outn over outp), two 10 by 20 um halves each, crossed over
# the outer columns. Between them, in the middle column, one XCS1P and one XCS1N half a band,
# their top plates drawn on outwards on TopMetal1 to take more TopVia2 under the wide buses.
foreach band [list $band_f1 $band_f2] {left right} {outp outn outn outp} {
    lassign $band y1 y2
    foreach column [list $column_left $column_right] net [list $left $right] {
        if {$net eq "outp"} {
            floating_piece [expr {$column - 12}] $y1 [expr {$column - 2}] $y2 outp outn \
                [expr {$column - 0.45}] $y1 [expr {$column + 13}] $y2
        } else {
            floating_piece [expr {$column + 2}] $y1 [expr {$column + 12}] $y2 outn outp \
                [expr {$column - 13}] $y1 [expr {$column + 0.45}] $y2
        }
    }
    set y [expr {($y1 + $y2) / 2.0}]
    mim -8 [expr {$y - 5}] -3 [expr {$y + 5}] outp cm1
    mim 3 [expr {$y - 5}] 8 [expr {$y + 5}] outn cm1
    wire m5 cm1 -8.6 [expr {$y - 5.6}] 8.6 [expr {$y + 5.6}]
    foreach {net x1 x2} {outp -12.5 -3.2 outn 3.2 12.5} {
        wire m6 $net $x1 [expr {$y - 4.8}] $x2 [expr {$y + 4.8}]
        to_buses $net $x1 [expr {$y - 4.8}] $x2 [expr {$y + 4.8}]
    }
}
set y_f1 [expr {([lindex $band_f1 0] + [lindex $band_f1 1]) / 2.0}]
set y_f2 [expr {([lindex $band_f2 0] + [lindex $band_f2 1]) / 2.0}]
wire m5 cm1 -1 [expr {$y_f1 + 5.6}] 1 [expr {$y_f2 - 5.6}]
plate_to_spine cm1 0 [expr {($y_f1 + $y_f2) / 2.0}] -58.5

# NODE-1 GROUND CAPACITORS
# Three 30 by 28 um units a side on a three by three grid with one empty place in each band.
# The units of each side sum to the grid centre in x and y. All plates form one vss Metal5
# plate, bridged across the empty middle place.
set grid [list $band_g1 [list $column_left outp 0 outn] $band_g2 [list $column_left outn $column_right outp] \
    $band_g3 [list 0 outp $column_right outn]]
foreach {band units} $grid {
    lassign $band y1 y2
    foreach {x net} $units {
        mim [expr {$x - $unit_half}] $y1 [expr {$x + $unit_half}] $y2 $net vss
    }
}
lassign $band_g1 g1_low g1_high
lassign $band_g2 g2_low g2_high
lassign $band_g3 g3_low g3_high
set y_g2 [expr {($g2_low + $g2_high) / 2.0}]
set plate_inner [expr {$column_right - $unit_half - 0.6}]
set plate_outer [expr {$column_right + $unit_half + 0.6}]
wire m5 vss -$plate_inner [expr {$g1_low - 0.6}] [expr {-$unit_half - 0.6}] [expr {$g1_high + 0.6}]
wire m5 vss [expr {$unit_half + 0.6}] [expr {$g3_low - 0.6}] $plate_inner [expr {$g3_high + 0.6}]
wire m5 vss -$plate_outer [expr {$g1_high + 0.6}] -$plate_inner [expr {$g2_low - 0.6}]
wire m5 vss $plate_inner [expr {$g2_high + 0.6}] $plate_outer [expr {$g3_low - 0.6}]
wire m5 vss -5 [expr {$g1_high + 0.6}] 5 [expr {$g3_low - 0.6}]
wire m5 vss -$plate_inner [expr {$y_g2 - 5}] $plate_inner [expr {$y_g2 + 5}]
foreach band [list $band_g1 $band_g2 $band_g3] sides {-1 {-1 1} 1} {
    ground_tie [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}] $sides
}

# INPUT COUPLING
# XCIP (inp to gip) and XCIN (inn to gin), 22 by 22 um as two 11 by 22 halves, ABBA, above
# the node buses. Top plates are joined by TopMetal2 straps, bottom plates by Metal5 lines.
proc top_strap {net y x_pieces} {
    set low [expr {[tcl::mathfunc::min {*}$x_pieces] - 1.1}]
    set high [expr {[tcl::mathfunc::max {*}$x_pieces] + 1.1}]
    wire m7 $net $low [expr {$y - 1.1}] $high [expr {$y + 1.1}]
    foreach x $x_pieces {
        via via6 $x $y 1.9
    }
}

proc bottom_line {net y x1 x2 x_pieces plate_edge} {
    wire m5 $net $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    foreach x $x_pieces {
        rect m5 [expr {$x - 1.0}] $plate_edge [expr {$x + 1.0}] $y
    }
}

proc bottom_pick_up {net x y} {
    via via4 $x $y
    spine_point $net $x $y
}

set half 11.6
set y [expr {$node1_top + 0.6 + 1.2 + 1.5 + $half}]
foreach {x net_top net_bottom} {-27 inp gip -9 inn gin 9 inn gin 27 inp gip} {
    mim [expr {$x - 5.5}] [expr {$y - 11}] [expr {$x + 5.5}] [expr {$y + 11}] $net_top $net_bottom
}
top_strap inp [expr {$y + 4}] {-27 27}
top_strap inn [expr {$y - 4}] {-9 9}
set inp_label [list -18 [expr {$y + 4}]]
set inn_label [list 0 [expr {$y - 4}]]
set y_gip [expr {$y + $half + 1.5}]
bottom_line gip $y_gip -28 28 {-27 27} [expr {$y + $half}]
bottom_pick_up gip -14 $y_gip
set y_gin [expr {$y - $half - 1.5}]
bottom_line gin $y_gin -10 14.5 {-9 9} [expr {$y - $half}]
bottom_pick_up gin 14 $y_gin
set cap_top [expr {$y_gip + 0.5 + 3.0}]

# SUPPLY GRID
# Metal4 trunks at x = -66 and 66 (vss) and x = -66 and 70 (vdd) rise through TopVia1 to
# TopMetal1 columns. The vss columns meet TopMetal2 rails below the rows and above the
# capacitors. The buses leave TopMetal2 no room for a vdd rail, so Metal5 strips over the
# ntap lines between rows p3 and p6 join the two vdd columns.
set vss_rail_low -9.0
set vss_rail_high [expr {$cap_top + 2.0}]
set vdd_top [expr {$ntap_top + 1.1}]
set vdd_bottom [expr {[lindex $ntap_lines 0 0] - 1.1}]

foreach y [lrange $ptap_lines 0 end-1] {
    foreach x {-66 66} {
        stack $x $y m4 m6
    }
}
foreach line $ntap_lines {
    lassign $line y - - net ties
    if {$net ne "vdd"} continue
    foreach x $ties {
        stack $x $y m4 m6
    }
    if {70 in $ties} {
        wire m5 vdd -67.1 [expr {$y - 3}] 71.1 [expr {$y + 3}]
    }
}
wire m6 vss -67.1 [expr {$vss_rail_low - 1.1}] -64.9 [expr {[lindex $ptap_lines end-1] + 1.1}]
wire m6 vss 64.9 [expr {$vss_rail_low - 1.1}] 67.1 [expr {$vss_rail_high + 1.1}]
wire m6 vss -67.1 [expr {$vdd_top + 1.7}] -64.9 [expr {$vss_rail_high + 1.1}]
wire m6 vdd -67.1 $vdd_bottom -64.9 $vdd_top
wire m6 vdd 68.9 $vdd_bottom 71.1 $vdd_top
wire m7 vss -68 [expr {$vss_rail_low - 2.0}] 68 [expr {$vss_rail_low + 2.0}]
wire m7 vss -68 [expr {$vss_rail_high - 2.0}] 68 [expr {$vss_rail_high + 2.0}]
foreach x {-66 66} {
    via via6 $x $vss_rail_low 1.9
    via via6 $x $vss_rail_high 1.9
}

# SENSE AND BIAS RESISTORS
# Vertical rhigh bars beside the capacitors, the p side on the left and the n side on the
# right. Their heads reach the spines through Metal3. The cm and vrefcm spines of the right
# side are fed across the top of the PMOS rows.
proc rhigh_bar {length x y_centre net_low x_low net_high x_high} {
    place [res_cell rhigh 0.5 $length] $x $y_centre
    set head [expr {$length / 2.0 + 0.24}]
    centred m2 $x [expr {$y_centre - $head}] 0.5 0.5
    centred m2 $x [expr {$y_centre + $head}] 0.5 0.5
    head_to_spine $net_low $x [expr {$y_centre - $head}] $x_low
    head_to_spine $net_high $x [expr {$y_centre + $head}] $x_high
}

foreach {side sign} {p -1 n 1} {
    rhigh_bar 110 [expr {$sign * 78.0}] 300 [expr {$side eq "p" ? "outp" : "outn"}] [expr {$sign * 47}] \
        cm1 [expr {$sign * 58.5}]
    rhigh_bar 110 [expr {$sign * 80.5}] 272 [expr {$side eq "p" ? "lpp" : "lpn"}] [expr {$sign * 48.5}] \
        cm2 [expr {$sign * 60}]
    rhigh_bar 73 [expr {$sign * 83.0}] 246 [expr {$side eq "p" ? "gip" : "gin"}] [expr {$sign * 14}] \
        vrefcm [expr {$sign * 57}]
}

foreach {net x y} {vrefcm 57 192.6 cm1 58.5 193.6 cm2 60 194.6} {
    wire m3 $net [expr {-$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    pick_up $net [expr {-$x}] $y
    pick_up $net $x $y
}

# NODE STRIPS
# Each node track is widened away from the row, shunted by Metal4 and Metal5 along its whole
# length and tied to the TopMetal1 straps of its net through TopVia1. Metal4 stops short of
# the spines of other nets that cross the row.
proc clear_of_spines {net x1 x2 y1 y2} {
    set cuts {}
    foreach key [array names ::spine_range] {
        lassign [split $key ,] other x
        if {$other eq $net} continue
        lassign $::spine_range($key) low high
        if {$high + 0.61 < $y1 || $low - 0.61 > $y2} continue
        lappend cuts [list [expr {$x - 0.61}] [expr {$x + 0.61}]]
    }
    set pieces {}
    set start $x1
    foreach cut [lsort -real -index 0 $cuts] {
        lassign $cut a b
        if {$b <= $start || $a >= $x2} continue
        if {$a - $start >= 1.0} {
            lappend pieces [list $start $a]
        }
        set start [expr {max($start, $b)}]
    }
    if {$x2 - $start >= 1.0} {
        lappend pieces [list $start $x2]
    }
    return $pieces
}

foreach row $node_rows {
    set kind [dict get $row_kind $row]
    set y_row [dict get $row_y $row]
    foreach key [array names segment $row,*] {
        lassign [split $key ,] - slot net
        if {$net ni $node_nets} continue
        set sign [expr {$slot eq "t0" ? -1 : 1}]
        lassign $segment($key) low high
        set x1 [expr {$low - 0.3}]
        set x2 [expr {$high + 0.3}]
        set inner [expr {$y_row + $sign * $node_track($kind,inner)}]
        set outer [expr {$y_row + $sign * $node_track($kind,outer)}]
        set reach $node_track($kind,strip)
        if {[info exists node_reach($row,$slot)]} {
            set reach $node_reach($row,$slot)
        }
        set edge [expr {$y_row + $sign * $reach}]
        set near [expr {$y_row + $sign * 0.3}]
        wire m3 $net $x1 $inner $x2 $outer

        set m4_low [expr {min($inner, $edge)}]
        set m4_high [expr {max($inner, $edge)}]
        foreach piece [clear_of_spines $net $x1 $x2 $m4_low $m4_high] {
            lassign $piece a b
            wire m4 $net $a $m4_low $b $m4_high
            via_area via3 [expr {$a + 0.05}] [expr {min($inner, $outer) + 0.005}] \
                [expr {$b - 0.05}] [expr {max($inner, $outer) - 0.005}]
            via_area via4 [expr {$a + 0.05}] [expr {$m4_low + 0.005}] [expr {$b - 0.05}] [expr {$m4_high - 0.005}]
        }

        set m5_low [expr {min($near, $edge)}]
        set m5_high [expr {max($near, $edge)}]
        set straps [bus_places $net]
        set m5_x1 [expr {min($x1, [tcl::mathfunc::min {*}$straps] - $strap_half)}]
        set m5_x2 [expr {max($x2, [tcl::mathfunc::max {*}$straps] + $strap_half)}]
        wire m5 $net $m5_x1 $m5_low $m5_x2 $m5_high
        foreach x $straps {
            via_area via5 [expr {$x - $strap_half + 0.32}] $m5_low [expr {$x + $strap_half - 0.32}] $m5_high
        }
    }
}

# TAIL GROUND PLANE
# The tails of rows c1 to c3 draw about 2.6 mA. On the bare 0.5 um vss tracks their sources
# sat a few mV above the tail reference's at the row end, so every tail ran below I_U. Each
# vss track is shunted by Metal4 and tied to one Metal5 plane over the three rows, which
# meets both vss TopMetal1 columns.
set plane_rows {c1 c2 c3}
set plane_low [expr {[dict get $row_y c1] - 3.6}]
set plane_high [expr {[dict get $row_y c3] + 3.6}]
foreach row $plane_rows {
    set y [dict get $row_y $row]
    lassign $segment($row,t2,vss) low high
    foreach piece [clear_of_spines vss [expr {$low - 0.3}] [expr {$high + 0.3}] [expr {$y - 0.9}] [expr {$y + 0.9}]] {
        lassign $piece a b
        wire m4 vss $a [expr {$y - 0.9}] $b [expr {$y + 0.9}]
        via_area via3 [expr {$a + 0.05}] [expr {$y - 0.245}] [expr {$b - 0.05}] [expr {$y + 0.245}]
        via_area via4 [expr {$a + 0.05}] [expr {$y - 0.85}] [expr {$b - 0.05}] [expr {$y + 0.85}]
    }
}
wire m5 vss -91 $plane_low 67.2 $plane_high
foreach x {-66 66} {
    via_area via5 [expr {$x - 0.78}] $plane_low [expr {$x + 0.78}] $plane_high
}

# CHECKS
# Metal of different nets on one layer must keep clear of each other. Row segments are
# checked slot by slot, spines, hand-wired lines and capacitor plates pairwise.
set shapes {}
foreach key [array names segment] {
    lassign [split $key ,] row slot net
    lassign $segment($key) low high
    set kind [dict get $row_kind $row]
    set y [expr {[dict get $row_y $row] + $slot_y($kind,$slot)}]
    set width [expr {[string match t* $slot] ? $slot_width($kind,sd) : $slot_width($kind,gate)}]
    set half [expr {$width / 2.0}]
    lappend shapes [list m3 $net [expr {$low - 0.3}] [expr {$y - $half}] [expr {$high + 0.3}] [expr {$y + $half}] "$row $slot"]
}
foreach key [array names spine_range] {
    lassign [split $key ,] net x
    lassign $spine_range($key) low high
    set half [expr {$spine_width / 2.0}]
    lappend shapes [list m4 $net [expr {$x - $half}] [expr {$low - 0.3}] [expr {$x + $half}] [expr {$high + 0.3}] "spine"]
}
foreach line $wires {
    lappend shapes [list {*}$line "wire"]
}
set painted [llength $shapes]
lappend shapes {*}$obstacles

array set spacing {m3 0.3 m4 0.3 m5 0.5 m6 1.7 m7 2.0}
set clashes {}
set count [llength $shapes]
for {set first 0} {$first < $count} {incr first} {
    lassign [lindex $shapes $first] layer net x1 y1 x2 y2 where
    for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
        lassign [lindex $shapes $second] other_layer other_net u1 v1 u2 v2 other_where
        if {$layer ne $other_layer || $net eq $other_net} continue
        set gap $spacing($layer)
        if {$u1 < $x2 + $gap && $x1 < $u2 + $gap && $v1 < $y2 + $gap && $y1 < $v2 + $gap} {
            lappend clashes "$layer $net ($where) against $other_net ($other_where) near [snap $x1], [snap $y1]"
        }
    }
}
if {[llength $clashes] > 0} {
    fail "wiring clashes:\n  [join $clashes "\n  "]"
}

# PAINT
foreach shape [lrange $shapes 0 $painted-1] {
    lassign $shape layer net x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}
foreach patch $gate_patches {
    lassign $patch x y1 y2
    rect m2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
}
foreach point $via2_points {
    lassign $point x y
    via via2 $x $y
}
foreach point $via3_points {
    lassign $point x y
    via via3 $x $y
}
foreach cut $vias {
    lassign $cut layer x y width height
    centred $layer $x $y $width $height
}

# PORT LABELS
proc port_label {name layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
}
port_label vss m7 0 $vss_rail_low
port_label vdd m6 -66 [dict get $row_y p5]
port_label inp m7 {*}$inp_label
port_label inn m7 {*}$inn_label
port_label outp m7 -10.5 [expr {$strap_top + 0.8}]
port_label outn m7 10.5 [expr {$strap_top + 0.8}]
port_label ibias m4 -52.5 [dict get $row_y c2]

# OUTPUT
# Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD; resistor_marks.py
# adds them. The layout takes its final name only when both steps have passed.
file mkdir $out_dir
set magic_gds $out_dir/$top.magic.gds
set marked_gds $out_dir/$top.marked.gds
file delete -force $magic_gds $marked_gds
select top cell
if {[catch {gds write $magic_gds} message] || ![file exists $magic_gds]} {
    fail "GDS write failed: $message"
}
if {[catch {exec klayout -b -r $root/layout/resistor_marks.py -rd input=$magic_gds -rd output=$marked_gds} message]} {
    fail "resistor marks failed: $message"
}
file rename -force $marked_gds $out_dir/$top.gds
file delete -force $magic_gds
puts "matis_biquad layout: wrote $out_dir/$top.gds"
quit -noprompt
