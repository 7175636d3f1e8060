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

proc via {layer x y {size 0.2}} {
    lappend ::vias [list $layer $x $y $size]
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
# are gate tracks over and beyond the gate bars.
array set slot_y {
    n,t0 -1.8 n,t1 -0.9 n,t2 0 n,t3 0.9 n,t4 1.8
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

# The tail reference XTD and its drain device XTC sit side by side, joined on the td track.
row c1 n 0 {sf t1 sfb t3 vss t2 vtail t4 td t0} {
    {centre 0 {
        {xtf 28 0.5 sf vtail vss top1} {xtfb 28 0.5 sfb vtail vss top1}
        {xtfb 28 0.5 sfb vtail vss top1} {xtf 28 0.5 sf vtail vss top1}}}
    {right -69 {{xtd 8 0.5 td vtail vss top1} {xtc 2 0.3 vtail vrefcm td bot1}}}
}
row c2 n 9 {sf t1 sfb t3 vss t2 pm t0 vcasp t4} {
    {centre 0 {
        {xtfb 28 0.5 sfb vtail vss top1} {xtf 28 0.5 sf vtail vss top1}
        {xtf 28 0.5 sf vtail vss top1} {xtfb 28 0.5 sfb vtail vss top1}}}
    {right -69 {{xtm1 8 0.5 pm vtail vss top1} {xtm2 8 0.5 vcasp vtail vss top1}}}
}
row c3 n 18 {sin t1 sdm t3 vss t2 sa1 t0 sb1 t4 sa2 t0 sb2 t4} {
    {centre 0 {
        {xtin 8 0.5 sin vtail vss top1} {xtdm 4 0.5 sdm vtail vss top1}
        {xtdm 4 0.5 sdm vtail vss top1} {xtin 8 0.5 sin vtail vss top1}}}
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
    {right -69 {{xmr 2 0.3 vrefcm vrefcm sr top1} {xmrc 2 0.13 vcn vcn yr bot1}}}
}
row c6a n 45 {x1p t0 sdm t1 sin t2 x1n t4} {
    {centre 0 {
        {xmdp 1 0.3 x1p outp sdm top2} {xmip 1 0.3 x1n gip sin top1}
        {xmin 1 0.3 x1p gin sin bot1} {xmin 1 0.3 x1p gin sin bot1}
        {xmip 1 0.3 x1n gip sin top1} {xmdn 1 0.3 x1n outn sdm bot2}}}
}
row c6b n 54 {x1p t0 x2p t1 vss t2 x2n t3 x1n t4} {
    {centre 0 {
        {xg1p 1 0.3 x1p cm1 vss top1} {xg2p 1 0.3 x2p cm2 vss bot1}
        {xg2n 1 0.3 x2n cm2 vss bot1} {xg1n 1 0.3 x1n cm1 vss top1}}}
}
row c7 n 63 {lpp t0 x2n t1 x2p t3 lpn t4} {
    {centre 0 {
        {xk2p 7 0.13 lpp vcn x2p top1} {xk2n 7 0.13 lpn vcn x2n top1}
        {xk2n 7 0.13 lpn vcn x2n top1} {xk2p 7 0.13 lpp vcn x2p top1}}}
}
# Seventeen fingers a side: two ABBA groups of four, and the odd finger of each side
# side by side on the centre line.
row c8 n 72 {outp t0 x1n t1 x1p t3 outn t4} {
    {centre 0 {
        {xk1p 4 0.13 outp vcn x1p top1} {xk1n 4 0.13 outn vcn x1n top1}
        {xk1n 4 0.13 outn vcn x1n top1} {xk1p 4 0.13 outp vcn x1p top1}
        {xk1p 1 0.13 outp vcn x1p top1} {xk1n 1 0.13 outn vcn x1n top1}
        {xk1n 4 0.13 outn vcn x1n top1} {xk1p 4 0.13 outp vcn x1p top1}
        {xk1p 4 0.13 outp vcn x1p top1} {xk1n 4 0.13 outn vcn x1n top1}}}
}

# PMOS ROWS
# The four loads of a node form a cross-quad over two rows: ABBA, then BAAB.
set p_row_pitch 14.0
set pmos_rows {p1 p2 p3 p4 p5 p6 p7 p8}

row p1 p 86 {outp t0 xl1n t1 xl1p t3 outn t4 da1 t1 vdd t2 ctl1 t3} {
    {centre 0 {
        {xl1p.xmpc 24 0.5 outp vcasp xl1p top1} {xl1n.xmpc 24 0.5 outn vcasp xl1n top1}
        {xl1n.xmpc 24 0.5 outn vcasp xl1n top1} {xl1p.xmpc 24 0.5 outp vcasp xl1p top1}}}
    {right -69 {
        {cmfb1.xpa 2 0.5 da1 da1 vdd top1} {cmfb1.xpb 2 0.5 ctl1 da1 vdd top1}
        {cmfb1.xpb 2 0.5 ctl1 da1 vdd top1} {cmfb1.xpa 2 0.5 da1 da1 vdd top1}}}
}
row p2 p 100 {outp t0 xl1n t1 xl1p t3 outn t4 da2 t1 vdd t2 ctl2 t3} {
    {centre 0 {
        {xl1n.xmpc 24 0.5 outn vcasp xl1n top1} {xl1p.xmpc 24 0.5 outp vcasp xl1p top1}
        {xl1p.xmpc 24 0.5 outp vcasp xl1p top1} {xl1n.xmpc 24 0.5 outn vcasp xl1n top1}}}
    {right -80 {
        {cmfb2.xpa 2 0.5 da2 da2 vdd top1} {cmfb2.xpb 2 0.5 ctl2 da2 vdd top1}
        {cmfb2.xpb 2 0.5 ctl2 da2 vdd top1} {cmfb2.xpa 2 0.5 da2 da2 vdd top1}}}
}
row p3 p 114 {xl1p t1 vdd t2 xl1n t3 pm t0 vrefcm t1 vcn t3 vcasp t4} {
    {centre 0 {
        {xl1p.xmp 24 0.5 xl1p ctl1 vdd top1} {xl1n.xmp 24 0.5 xl1n ctl1 vdd top1}
        {xl1n.xmp 24 0.5 xl1n ctl1 vdd top1} {xl1p.xmp 24 0.5 xl1p ctl1 vdd top1}}}
    {right -69 {
        {xprc 2 0.5 vcasp vcasp vdd bot1} {xpm1 2 0.5 pm pm vdd top1}
        {xpm2 2 0.5 vrefcm pm vdd top1} {xpm3 2 0.5 vcn pm vdd top1}}}
}
row p4 p 128 {xl1p t1 vdd t2 xl1n t3} {
    {centre 0 {
        {xl1n.xmp 24 0.5 xl1n ctl1 vdd top1} {xl1p.xmp 24 0.5 xl1p ctl1 vdd top1}
        {xl1p.xmp 24 0.5 xl1p ctl1 vdd top1} {xl1n.xmp 24 0.5 xl1n ctl1 vdd top1}}}
}
row p5 p 142 {xl2p t1 vdd t2 xl2n t3} {
    {centre 0 {
        {xl2p.xmp 20 0.5 xl2p ctl2 vdd top1} {xl2n.xmp 20 0.5 xl2n ctl2 vdd top1}
        {xl2n.xmp 20 0.5 xl2n ctl2 vdd top1} {xl2p.xmp 20 0.5 xl2p ctl2 vdd top1}}}
}
row p6 p 156 {xl2p t1 vdd t2 xl2n t3} {
    {centre 0 {
        {xl2n.xmp 20 0.5 xl2n ctl2 vdd top1} {xl2p.xmp 20 0.5 xl2p ctl2 vdd top1}
        {xl2p.xmp 20 0.5 xl2p ctl2 vdd top1} {xl2n.xmp 20 0.5 xl2n ctl2 vdd top1}}}
}
row p7 p 170 {lpp t0 xl2n t1 xl2p t3 lpn t4} {
    {centre 0 {
        {xl2p.xmpc 20 0.5 lpp vcasp xl2p top1} {xl2n.xmpc 20 0.5 lpn vcasp xl2n top1}
        {xl2n.xmpc 20 0.5 lpn vcasp xl2n top1} {xl2p.xmpc 20 0.5 lpp vcasp xl2p top1}}}
}
row p8 p 184 {lpp t0 xl2n t1 xl2p t3 lpn t4} {
    {centre 0 {
        {xl2n.xmpc 20 0.5 lpn vcasp xl2n top1} {xl2p.xmpc 20 0.5 lpp vcasp xl2p top1}
        {xl2p.xmpc 20 0.5 lpp vcasp xl2p top1} {xl2n.xmpc 20 0.5 lpn vcasp xl2n top1}}}
}

# SPINES
# Vertical Metal4 lines, each with the rows it picks up. Signal spines of the two sides sit
# at mirrored x. Gate and bias nets run in the channel between the core and the left groups.
set spines {
    {outp -2 {c4 c6a c8 p1 p2}}          {outn 2 {c4 c6a c8 p1 p2}}
    {lpp -3.5 {c5 c7 p7 p8}}             {lpn 3.5 {c5 c7 p7 p8}}
    {x1p -5 {c5 c6a c6b c8}}             {x1n 5 {c5 c6a c6b c8}}
    {x2p -6.5 {c4 c6b c7}}               {x2n 6.5 {c4 c6b c7}}
    {sf -8 {c1 c2 c4}}                   {sf 8 {c1 c2 c4}}
    {sfb -9.5 {c1 c2 c5}}                {sfb 9.5 {c1 c2 c5}}
    {sin -11 {c3 c6a}}                   {sin 11 {c3 c6a}}
    {sdm -12.5 {c3 c6a}}                 {sdm 12.5 {c3 c6a}}
    {gip -14 {c6a}}                      {gin 14 {c6a}}
    {xl1p -18.5 {p1 p2 p3 p4}}           {xl1n 18.5 {p1 p2 p3 p4}}
    {xl2p -20 {p5 p6 p7 p8}}             {xl2n 20 {p5 p6 p7 p8}}
    {vtail -52.5 {c1 c2 c3}}
    {vcn -54 {c5 c7 c8 p3}}
    {vcasp -55.5 {c2 p1 p2 p3 p7 p8}}
    {vrefcm -57 {c1 c4 c5 p3}}
    {cm1 -58.5 {c4 c6b}}
    {cm2 -60 {c4 c6b}}
    {ctl1 -61.5 {c4 p1 p3 p4}}
    {ctl2 -63 {c4 p2 p5 p6}}
    {vss -66 {c1 c2 c3 c6b}}             {vss 66 {c1 c2 c3 c6b}}
    {vdd -66 {p1 p2 p3 p4 p5 p6}}        {vdd 70 {p3 p4 p5 p6}}
    {sa1 -70.5 {c3 c4}}                  {sb1 -72 {c3 c4}}
    {da1 -73.5 {c4 p1}}
    {pm -75.5 {c2 p3}}
    {sa2 -81.5 {c3 c4}}                  {sb2 -83 {c3 c4}}
    {da2 -84.5 {c4 p2}}
}
# Extra points (y) that a spine must reach beyond its rows; filled in by the passive parts.
array set spine_extra {}
set spine_width 0.6

proc spine_points {net x y} {
    lappend ::spine_extra($net,$x) $y
}

# SEGMENTS
# Each net of a row gets one Metal3 segment per slot, from its first to its last contact and
# on to every spine that picks it up. Via2 lands on the contact stripes and gate pads.
array set segment {}
set via2_points {}
set gate_patches {}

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
        lappend via2_points [list $x [expr {$y + $slot_y($kind,$slot)}]]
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
# head drops to the ptap line between rows c3 and c4.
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
replica_resistor 4.7 -94 sr c5 22.5
replica_resistor 14 -92 yr c5 22.5
lappend ptap_extra_left {22.5 -94.3}

# TAPS AND SUPPLY TRUNKS
# A ptap line lies between every two NMOS rows and an ntap line between every two PMOS
# rows. Each line is stacked up to the Metal4 trunks at both ends of the rows.
set tap_left -90
set ptap_lines {}
for {set index 0} {$index < 10} {incr index} {
    lappend ptap_lines [expr {-4.5 + $n_row_pitch * $index}]
}
set ntap_lines {}
for {set index 0} {$index < 9} {incr index} {
    lappend ntap_lines [expr {79 + $p_row_pitch * $index}]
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
foreach y $ntap_lines {
    tap_line nsc nsd $y $tap_left 70.5
    foreach x {-66 70} {
        stack $x $y m1 m4
        pick_up vdd $x $y
    }
}
rect nwell [expr {$tap_left - 2}] 78.0 72.5 192.5

# JOGS
# Between the PMOS rows and the capacitors, Metal5 carries each signal spine from its place
# in the rows to its column between the capacitors.
set jogs {
    {outp -2 -54 194}   {outn 2 54 195.5}
    {lpp -3.5 -18 197}  {lpn 3.5 18 198.5}
    {gip -14 -36 200}   {gin 14 36 201.5}
    {vrefcm -57 57 203}
}
foreach jog $jogs {
    lassign $jog net x_from x_to y
    wire m5 $net [expr {min($x_from, $x_to) - 0.5}] [expr {$y - 0.5}] [expr {max($x_from, $x_to) + 0.5}] [expr {$y + 0.5}]
    foreach x [list $x_from $x_to] {
        via via4 $x $y
        spine_point $net $x $y
    }
}

# CAPACITORS
# Every capacitor pair is a strip of four pieces, ABBA, centred on x = 0, or for the node-1
# ground capacitors a three by three grid. Top plates are joined by TopMetal2 straps
# through TopVia2; bottom plates by Metal5. Each net drops to its Metal4 column through a
# via stack in a gap between pieces, never under a capacitor.
proc cap_piece {width length x y} {
    place [cap_cell $width $length] $x $y
}

proc top_strap {net y x_pieces {x_stack {}}} {
    set xs $x_pieces
    if {$x_stack ne ""} {
        lappend xs $x_stack
    }
    set low [expr {[tcl::mathfunc::min {*}$xs] - 1.1}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 1.1}]
    wire m7 $net $low [expr {$y - 1.1}] $high [expr {$y + 1.1}]
    foreach x $x_pieces {
        via via6 $x $y 1.9
    }
    if {$x_stack ne ""} {
        stack $x_stack $y m4 m7
        spine_point $net $x_stack $y
    }
}

# Bottom plates that meet a Metal5 line of their own net at y, through a tab.
proc bottom_line {net y x1 x2 {x_pieces {}} {plate_edge {}}} {
    wire m5 $net $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    foreach x $x_pieces {
        rect m5 [expr {$x - 1.0}] $plate_edge [expr {$x + 1.0}] $y
    }
}

proc bottom_pick_up {net x y} {
    via via4 $x $y
    spine_point $net $x $y
}

set cap_channel 7.0
set cursor 206.0

# Input coupling: CIP (inp to gip) and CIN (inn to gin), 18 by 18 um as two 9 by 18 halves.
set half 9.6
set y [expr {$cursor + 3.0 + $half}]
foreach x {-27 27} {cap_piece 9 18 $x $y}
foreach x {-9 9} {cap_piece 9 18 $x $y}
top_strap inp [expr {$y + 4}] {-27 27}
top_strap inn [expr {$y - 4}] {-9 9}
set inp_label [list -18 [expr {$y + 4}]]
set inn_label [list 0 [expr {$y - 4}]]
set y_gip [expr {$y + $half + 1.5}]
bottom_line gip $y_gip -36.5 28 {-27 27} [expr {$y + $half}]
bottom_pick_up gip -36 $y_gip
set y_gin [expr {$y - $half - 1.5}]
bottom_line gin $y_gin -10 36.5 {-9 9} [expr {$y - $half}]
bottom_pick_up gin 36 $y_gin
set cursor [expr {$y_gip + 0.5}]

# Node-2 sense capacitors, 10 by 10 um as two 5 by 10 halves, bottom plates on cm2.
set half 5.6
set y [expr {$cursor + $cap_channel + $half - 1.5}]
foreach x {-27 27} {cap_piece 5 10 $x $y}
foreach x {-9 9} {cap_piece 5 10 $x $y}
top_strap lpp [expr {$y + 2.5}] {-27 27} -18
top_strap lpn [expr {$y - 2.5}] {-9 9} 18
bottom_line cm2 $y -60.5 60.5
bottom_pick_up cm2 -60 $y
bottom_pick_up cm2 60 $y
set cursor [expr {$y + $half}]

# Node-2 ground capacitors, two 26 by 28 um units a side. Four such units in one ABBA
# row would not fit between the outp and outn columns, so the row is folded in two: lpp
# and lpn in the lower row, lpn and lpp in the upper one. The lpp and lpn stacks sit in the
# wide gap between the two columns of units.
set half 13.35
foreach x_lpp {-35 35} {
    set y [expr {$cursor + $cap_channel + $half - 1.5}]
    foreach x {-35 35} {cap_piece 26 28 $x $y}
    top_strap lpp [expr {$y + 4}] [list $x_lpp] -18
    top_strap lpn [expr {$y - 4}] [list [expr {-$x_lpp}]] 18
    lappend ground_lines $y
    set cursor [expr {$y + $half}]
}

# Node-2 floating capacitors: XC2A (lpp over lpn) and XC2B (lpn over lpp), two halves each.
set half 10.6
set y [expr {$cursor + $cap_channel + $half - 1.5}]
foreach x {-27 27} {cap_piece 10 20 $x $y}
foreach x {-9 9} {cap_piece 10 20 $x $y}
top_strap lpp [expr {$y + 4}] {-27 27} -18
top_strap lpn [expr {$y - 4}] {-9 9} 18
bottom_line lpp $y -18.5 -9
bottom_pick_up lpp -18 $y
bottom_line lpp $y -9 9
bottom_line lpn $y 17.5 27
bottom_pick_up lpn 18 $y
set y_strap [expr {$y + $half + 1.5}]
bottom_line lpn $y_strap -28 28 {-27 27} [expr {$y + $half}]
set cursor [expr {$y_strap + 0.5}]

# Node-1 floating capacitors: XC1A (outp over outn) and XC1B (outn over outp).
set half 10.6
set y [expr {$cursor + $cap_channel + $half}]
foreach x {-27 27} {cap_piece 10 20 $x $y}
foreach x {-9 9} {cap_piece 10 20 $x $y}
top_strap outp [expr {$y + 4}] {-27 27} -54
top_strap outn [expr {$y - 4}] {-9 9} 54
set y_below [expr {$y - $half - 1.5}]
bottom_line outp $y_below -54.5 10 {-9 9} [expr {$y - $half}]
bottom_pick_up outp -54 $y_below
set y_above [expr {$y + $half + 1.5}]
bottom_line outn $y_above -28 54.5 {-27 27} [expr {$y + $half}]
bottom_pick_up outn 54 $y_above
set cursor [expr {$y_above + 0.5}]

# Node-1 sense capacitors, bottom plates on cm1.
set half 5.6
set y [expr {$cursor + $cap_channel + $half - 1.5}]
foreach x {-27 27} {cap_piece 5 10 $x $y}
foreach x {-9 9} {cap_piece 5 10 $x $y}
top_strap outp [expr {$y + 2.5}] {-27 27} -54
top_strap outn [expr {$y - 2.5}] {-9 9} 54
bottom_line cm1 $y -59 59
bottom_pick_up cm1 -58.5 $y
bottom_pick_up cm1 58.5 $y
set cursor [expr {$y + $half}]

# Node-1 ground capacitors, three 26 by 11 um units a side on a three by three grid with
# one empty place in each row. The units of each side sum to the grid centre in x and y.
set half 6.85
foreach grid_row {{-36 outp 0 outn} {-36 outn 36 outp} {0 outp 36 outn}} {
    lassign $grid_row x_one net_one x_two net_two
    set y [expr {$cursor + $cap_channel + $half - 1.5}]
    cap_piece 26 11 $x_one $y
    cap_piece 26 11 $x_two $y
    if {$net_one eq "outp"} {
        top_strap outp [expr {$y + 4}] [list $x_one] -54
        top_strap outn [expr {$y - 4}] [list $x_two] 54
    } else {
        top_strap outp [expr {$y + 4}] [list $x_two] -54
        top_strap outn [expr {$y - 4}] [list $x_one] 54
    }
    lappend ground_lines $y
    set cursor [expr {$y + $half}]
}
set cap_top [expr {$cursor + 3.0}]

# Ground plates run out to the vss TopMetal1 columns at both sides.
foreach y $ground_lines {
    wire m5 vss -67 [expr {$y - 1.0}] 67 [expr {$y + 1.0}]
    foreach x {-66 66} {
        centred m6 $x $y 2.2 2.2
        via via5 $x $y 0.62
    }
}

# SUPPLY GRID
# Metal4 trunks at x = -66 and 66 (vss) and x = -66 and 70 (vdd) rise through TopVia1 to
# TopMetal1 columns, which meet TopMetal2 rails: vss below the rows and above the
# capacitors, vdd between the PMOS rows and the capacitors.
set vss_rail_low -9.0
set vdd_rail 199.0
set vss_rail_high [expr {$cap_top + 2.0}]

foreach y [lrange $ptap_lines 0 end-1] {
    foreach x {-66 66} {
        stack $x $y m4 m6
    }
}
foreach y $ntap_lines {
    foreach x {-66 70} {
        stack $x $y m4 m6
    }
}
wire m6 vss -67.1 [expr {$vss_rail_low - 1.1}] -64.9 [expr {[lindex $ptap_lines end-1] + 1.1}]
wire m6 vss 64.9 [expr {$vss_rail_low - 1.1}] 67.1 [expr {$vss_rail_high + 1.1}]
wire m6 vss -67.1 [expr {$vdd_rail + 3.5}] -64.9 [expr {$vss_rail_high + 1.1}]
wire m6 vdd -67.1 [expr {[lindex $ntap_lines 0] - 1.1}] -64.9 [expr {$vdd_rail + 1.1}]
wire m6 vdd 68.9 [expr {[lindex $ntap_lines 0] - 1.1}] 71.1 [expr {$vdd_rail + 1.1}]
wire m7 vss -68 [expr {$vss_rail_low - 2.0}] 68 [expr {$vss_rail_low + 2.0}]
wire m7 vss -68 [expr {$vss_rail_high - 2.0}] 68 [expr {$vss_rail_high + 2.0}]
wire m7 vdd -68 [expr {$vdd_rail - 2.0}] 72 [expr {$vdd_rail + 2.0}]
foreach x {-66 66} {
    via via6 $x $vss_rail_low 1.9
    via via6 $x $vss_rail_high 1.9
}
foreach x {-66 70} {
    via via6 $x $vdd_rail 1.9
}

# SENSE AND BIAS RESISTORS
# Vertical rhigh bars beside the capacitors, the p side on the left and the n side on the
# right. Their heads reach the spines through Metal3.
proc rhigh_bar {length x y_centre net_low x_low net_high x_high} {
    place [res_cell rhigh 0.5 $length] $x $y_centre
    set head [expr {$length / 2.0 + 0.24}]
    centred m2 $x [expr {$y_centre - $head}] 0.5 0.5
    centred m2 $x [expr {$y_centre + $head}] 0.5 0.5
    head_to_spine $net_low $x [expr {$y_centre - $head}] $x_low
    head_to_spine $net_high $x [expr {$y_centre + $head}] $x_high
}

foreach {side sign} {p -1 n 1} {
    set outer [expr {$sign * 78.0}]
    rhigh_bar 110 $outer 300 [expr {$side eq "p" ? "outp" : "outn"}] [expr {$sign * 54}] \
        cm1 [expr {$sign * 58.5}]
    rhigh_bar 110 [expr {$sign * 80.5}] 272 [expr {$side eq "p" ? "lpp" : "lpn"}] [expr {$sign * 18}] \
        cm2 [expr {$sign * 60}]
    rhigh_bar 73 [expr {$sign * 83.0}] 246 [expr {$side eq "p" ? "gip" : "gin"}] [expr {$sign * 36}] \
        vrefcm [expr {$sign * 57}]
}

# CHECKS
# Metal of different nets on one layer must keep clear of each other. Row segments are
# checked slot by slot, spines and hand-wired lines pairwise.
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
foreach shape $shapes {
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
    lassign $cut layer x y size
    centred $layer $x $y $size $size
}

# PORT LABELS
proc port_label {name layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
}
port_label vss m7 0 $vss_rail_low
port_label vdd m7 0 $vdd_rail
port_label inp m7 {*}$inp_label
port_label inn m7 {*}$inn_label
port_label outp m4 -2 [dict get $row_y p1]
port_label outn m4 2 [dict get $row_y p1]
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
