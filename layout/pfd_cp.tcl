# pfd_cp layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out_dir [file join $root build layout]
file mkdir $out_dir
load pfd_cp -force
drc off

# Round to the 5 nm grid (coordinates in um)
proc on_grid {v} { expr {round($v * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# Set the track and spine geometry
set track_pitch 0.6
set track_width 0.3
set spine_pitch 0.9
set spine_width 0.4

# Draw vias with the enclosures of the kit's Magic rules
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.15}] [expr {$x + 0.185}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Draw a transistor with its width along y, source west and drain east
proc mos {type cx y0 w l side} {
    set hl [expr {$l / 2.0}]
    set y1 [expr {$y0 + $w}]
    if {[string index $type 0] eq "n"} {
        set diff ndiff
        set diffc ndiffc
    } else {
        set diff pdiff
        set diffc pdiffc
    }

    # Paint the gate and diffusion
    rect $type [expr {$cx - $hl}] $y0 [expr {$cx + $hl}] $y1
    foreach sign {-1 1} {
        set inner [expr {$cx + $sign * $hl}]
        rect $diff $inner $y0 [expr {$inner + $sign * 0.29}] $y1
        rect $diffc [expr {$inner + $sign * 0.06}] [expr {$y0 + 0.06}] \
            [expr {$inner + $sign * 0.23}] [expr {$y1 - 0.06}]
        rect locali [expr {$inner + $sign * 0.06}] [expr {$y0 - 0.02}] \
            [expr {$inner + $sign * 0.23}] [expr {$y1 + 0.02}]
        rect viali [expr {$inner + $sign * 0.06}] [expr {$y0 + 0.06}] \
            [expr {$inner + $sign * 0.23}] [expr {$y1 - 0.06}]
        rect metal1 [expr {$inner + $sign * 0.03}] $y0 [expr {$inner + $sign * 0.26}] $y1
    }

    # Paint the gate contact
    if {$side eq "top"} {
        set edge $y1
        set far $y0
        set dir 1
    } else {
        set edge $y0
        set far $y1
        set dir -1
    }
    rect poly [expr {$cx - $hl}] $far [expr {$cx + $hl}] [expr {$far - $dir * 0.13}]
    if {$l < 0.33} {
        rect poly [expr {$cx - $hl}] $edge [expr {$cx + $hl}] [expr {$edge + $dir * 0.155}]
        rect poly [expr {$cx - 0.165}] [expr {$edge + $dir * 0.155}] \
            [expr {$cx + 0.165}] [expr {$edge + $dir * 0.485}]
        rect locali [expr {$cx - 0.165}] [expr {$edge + $dir * 0.235}] \
            [expr {$cx + 0.165}] [expr {$edge + $dir * 0.405}]
        rect polycont [expr {$cx - 0.085}] [expr {$edge + $dir * 0.235}] \
            [expr {$cx + 0.085}] [expr {$edge + $dir * 0.405}]
        rect viali [expr {$cx - 0.085}] [expr {$edge + $dir * 0.235}] \
            [expr {$cx + 0.085}] [expr {$edge + $dir * 0.405}]
        rect metal1 [expr {$cx - 0.145}] [expr {$edge + $dir * 0.205}] \
            [expr {$cx + 0.145}] [expr {$edge + $dir * 0.435}]
        set pad [expr {$edge + $dir * 0.32}]
    } else {
        # Keep the poly contact 0.235 from P diffusion for the P+ implant
        set off [expr {$diff eq "pdiff" ? 0.045 : 0.0}]
        rect poly [expr {$cx - $hl}] $edge [expr {$cx + $hl}] [expr {$edge + $dir * (0.44 + $off)}]
        rect locali [expr {$cx - $hl}] [expr {$edge + $dir * (0.19 + $off)}] \
            [expr {$cx + $hl}] [expr {$edge + $dir * (0.36 + $off)}]
        rect polycont [expr {$cx - $hl + 0.08}] [expr {$edge + $dir * (0.19 + $off)}] \
            [expr {$cx + $hl - 0.08}] [expr {$edge + $dir * (0.36 + $off)}]
        rect viali [expr {$cx - $hl + 0.08}] [expr {$edge + $dir * (0.19 + $off)}] \
            [expr {$cx + $hl - 0.08}] [expr {$edge + $dir * (0.36 + $off)}]
        rect metal1 [expr {$cx - $hl + 0.02}] [expr {$edge + $dir * (0.16 + $off)}] \
            [expr {$cx + $hl - 0.02}] [expr {$edge + $dir * (0.39 + $off)}]
        set pad [expr {$edge + $dir * (0.275 + $off)}]
    }

    return [dict create cx $cx y0 $y0 y1 $y1 side $side pad $pad \
        s [expr {$cx - $hl - 0.145}] d [expr {$cx + $hl + 0.145}]]
}

# Record metal2 tracks, painted at the end over the span of their vias
set tracks [dict create]
set rows [dict create]

proc track_add {row chan net y} {
    global tracks rows
    dict set tracks "$row/$chan/$net" [dict create net $net y $y xs {}]
    dict lappend rows $row $chan/$net
}

proc track_touch {key x} {
    global tracks
    set xs [dict get $tracks $key xs]
    lappend xs $x
    dict set tracks $key xs $xs
}

# Lay out a channel of tracks one pitch apart
proc channel {row chan nets y_start dir} {
    global track_pitch
    set y $y_start
    foreach net $nets {
        track_add $row $chan $net $y
        set y [expr {$y + $dir * $track_pitch}]
    }
    return [expr {$y - $dir * $track_pitch}]
}

proc track_y {row chan net} {
    global tracks
    set key "$row/$chan/$net"
    if {![dict exists $tracks $key]} {
        error "no track for $net in $row/$chan"
    }
    return [dict get $tracks $key y]
}

# Connect a source or drain over the body, or else in the channel away from the gate
proc connect_sd {row dev which net} {
    global tracks
    if {$net eq ""} { return }
    set x [dict get $dev $which]
    set y0 [dict get $dev y0]
    set y1 [dict get $dev y1]
    foreach key [dict get $::rows $row] {
        lassign [split $key /] chan name
        if {$name ne $net || ![string match body* $chan]} { continue }
        set y [dict get $tracks "$row/$key" y]
        if {$y - 0.16 >= $y0 && $y + 0.16 <= $y1} {
            via1 $x $y
            track_touch "$row/$key" $x
            return
        }
    }
    if {[dict get $dev side] eq "top"} {
        set chan bottom
        set edge $y0
    } else {
        set chan top
        set edge $y1
    }
    set y [track_y $row $chan $net]
    rect metal1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $y
    via1 $x $y
    track_touch "$row/$chan/$net" $x
}

proc connect_gate {row dev net} {
    if {$net eq ""} { return }
    set chan [dict get $dev side]
    set x [dict get $dev cx]
    set y [track_y $row $chan $net]
    rect metal1 [expr {$x - 0.13}] [dict get $dev pad] [expr {$x + 0.13}] $y
    via1 $x $y
    track_touch "$row/$chan/$net" $x
}

# Place a transistor and wire its source, gate and drain
proc device {row type cx y0 w l side nets} {
    lassign $nets s g d
    set dev [mos $type $cx $y0 $w $l $side]
    connect_sd $row $dev s $s
    connect_gate $row $dev $g
    connect_sd $row $dev d $d
    return $dev
}

# Draw a tap ring with contacts, local interconnect and metal1
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "ptap"} {
        set tap psubdiff
        set tapc psubdiffcont
    } else {
        set tap nsubdiff
        set tapc nsubdiffcont
    }
    foreach {a1 b1 a2 b2} [list \
        $x1 $y1 $x2 [expr {$y1 + 0.5}] \
        $x1 [expr {$y2 - 0.5}] $x2 $y2 \
        $x1 $y1 [expr {$x1 + 0.5}] $y2 \
        [expr {$x2 - 0.5}] $y1 $x2 $y2] {
        rect $tap $a1 $b1 $a2 $b2
    }
    set cx1 [expr {$x1 + 0.165}]
    set cy1 [expr {$y1 + 0.165}]
    set cx2 [expr {$x2 - 0.165}]
    set cy2 [expr {$y2 - 0.165}]
    foreach {a1 b1 a2 b2} [list \
        [expr {$cx1 + 0.5}] $cy1 [expr {$cx2 - 0.5}] [expr {$cy1 + 0.17}] \
        [expr {$cx1 + 0.5}] [expr {$cy2 - 0.17}] [expr {$cx2 - 0.5}] $cy2 \
        $cx1 [expr {$cy1 + 0.5}] [expr {$cx1 + 0.17}] [expr {$cy2 - 0.5}] \
        [expr {$cx2 - 0.17}] [expr {$cy1 + 0.5}] $cx2 [expr {$cy2 - 0.5}]] {
        rect $tapc $a1 $b1 $a2 $b2
        rect viali $a1 $b1 $a2 $b2
    }
    foreach {a1 b1 a2 b2} [list \
        $x1 $y1 $x2 [expr {$y1 + 0.5}] \
        $x1 [expr {$y2 - 0.5}] $x2 $y2 \
        $x1 $y1 [expr {$x1 + 0.5}] $y2 \
        [expr {$x2 - 0.5}] $y1 $x2 $y2] {
        rect locali [expr {$a1 + 0.08}] [expr {$b1 + 0.08}] [expr {$a2 - 0.08}] [expr {$b2 - 0.08}]
        rect metal1 [expr {$a1 + 0.05}] [expr {$b1 + 0.05}] [expr {$a2 - 0.05}] [expr {$b2 - 0.05}]
    }
}

# Draw a tap bar across a ring. It joins the ring through diffusion and local
# interconnect only, so that metal1 can cross it.
proc tap_bar {kind x1 x2 y} {
    if {$kind eq "ptap"} {
        set tap psubdiff
        set tapc psubdiffcont
    } else {
        set tap nsubdiff
        set tapc nsubdiffcont
    }
    rect $tap $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $tapc [expr {$x1 + 0.165}] [expr {$y - 0.085}] [expr {$x2 - 0.165}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.08}] [expr {$y - 0.165}] [expr {$x2 - 0.08}] [expr {$y + 0.165}]
}

# Record metal3 spines, one per net and block
set spines [dict create]
set row_block [dict create]

proc spine_add {block net x} {
    global spines
    dict set spines "$block/$net" [dict create x $x ys {}]
}

proc spine_touch {block net y} {
    global spines
    set ys [dict get $spines "$block/$net" ys]
    lappend ys $y
    dict set spines "$block/$net" ys $ys
}

# Paint every track and join it to its spine
proc finish_tracks {} {
    global tracks spines row_block track_width
    set half [expr {$track_width / 2.0}]
    dict for {key track} $tracks {
        lassign [split $key /] row chan net
        set block [dict get $row_block $row]
        set xs [dict get $track xs]
        set y [dict get $track y]
        if {[dict exists $spines "$block/$net"]} {
            set x [dict get $spines "$block/$net" x]
            lappend xs $x
            via2 $x $y
            spine_touch $block $net $y
        }
        if {[llength $xs] < 2} {
            error "track $key has [llength $xs] connection"
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
}

proc finish_spines {} {
    global spines spine_width
    set half [expr {$spine_width / 2.0}]
    dict for {key spine} $spines {
        set ys [dict get $spine ys]
        set x [dict get $spine x]
        if {[llength $ys] == 0} { error "spine $key joins nothing" }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.4}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
        rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        dict set spines $key top $y2
    }
}

proc label_at {net layer x y} {
    box values [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um \
        [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $net c $layer
}

proc label_spine {block net} {
    global spines
    set spine [dict get $spines "$block/$net"]
    label_at $net metal3 [dict get $spine x] [expr {[dict get $spine top] - 0.2}]
}

# Draw unit columns
# The cascode is offset so that its source stripe and the mirror's drain stripe are one
# metal1 line.
proc source_column {row cx ytop bit} {
    set ym [expr {$ytop - 20.0}]
    set yc [expr {$ym - 1.3 - 10.0}]
    set xc [expr {$cx + 1.54}]
    switch $bit {
        dummy { set nets_m {vdd vdd vdd}; set nets_c {{} vdd vdd} }
        ref   { set nets_m {vdd vbp {}};  set nets_c {{} vcp vbp} }
        default { set nets_m {vdd vbp {}}; set nets_c [list {} gp$bit psum] }
    }
    device $row pmos $cx $ym 20.0 2.0 top $nets_m
    device $row pmos $xc $yc 10.0 0.5 bottom $nets_c
    rect metal1 [expr {$cx + 1.03}] [expr {$ym - 1.3}] [expr {$cx + 1.26}] $ym
}

proc sink_column {row cx ytop bit} {
    set yc [expr {$ytop - 4.0}]
    set ym [expr {$yc - 0.6 - 4.0}]
    set xc [expr {$cx + 1.54}]
    switch $bit {
        dummy { set nets_m {vss vss vss}; set nets_c {{} vss vss} }
        ref   { set nets_m {vss icp {}};  set nets_c {{} vcn icp} }
        refsnk { set nets_m {vss icp {}}; set nets_c {{} vcn vbp} }
        default { set nets_m {vss icp {}}; set nets_c [list {} gn$bit nsum] }
    }
    device $row nmos $xc $yc 4.0 0.5 top $nets_c
    device $row nmos $cx $ym 4.0 2.0 bottom $nets_m
    rect metal1 [expr {$cx + 1.03}] $yc [expr {$cx + 1.26}] [expr {$yc - 0.6}]
}

# Order the units west to east, every code bit centred on the middle slot
set unit_pitch 3.4
set source_order {dummy 3 2 3 1 3 2 3 ref 0 dummy 3 2 3 1 3 2 3 dummy}
set sink_order   {dummy 3 2 3 1 3 2 3 ref 0 refsnk 3 2 3 1 3 2 3 dummy}
set unit_x0 2.5
set unit_width [expr {[llength $source_order] * $unit_pitch}]
set pump_x2 [expr {$unit_x0 + $unit_width}]

# Draw the source row
set y 0.0
set row source
dict set row_block $row pump
set source_top [expr {$y - 2.4}]
channel $row top {vbp vdd} [expr {$source_top + 0.9}] 1
track_add $row body_m vdd [expr {$source_top - 10.0}]
track_add $row body_c psum [expr {$source_top - 22.0}]
track_add $row body_c2 vbp [expr {$source_top - 24.5}]
track_add $row body_c3 vdd [expr {$source_top - 27.0}]
set source_bottom [expr {$source_top - 31.3}]
set y [channel $row bottom {gp3 gp2 gp1 gp0 vcp vdd} [expr {$source_bottom - 0.9}] -1]
set i 0
foreach bit $source_order {
    source_column $row [expr {$unit_x0 + 1.29 + $i * $unit_pitch}] $source_top $bit
    incr i
}

# List the middle columns, PMOS over NMOS
proc select_columns {k} {
    return [list \
        [list XtgN_p$k pmos 0.42 0.15 [list vcn enb$k gn$k] XtgN_n$k nmos 0.42 0.15 [list vcn en$k gn$k]] \
        [list XtgP_p$k pmos 0.42 0.15 [list vcp enb$k gp$k] XtgP_n$k nmos 0.42 0.15 [list vcp en$k gp$k]] \
        [list XoffP$k pmos 0.42 0.15 [list vdd en$k gp$k] XoffN$k nmos 0.42 0.15 [list vss enb$k gn$k]]]
}
set middle_columns [concat [select_columns 0] [select_columns 1] [list \
    {XoffP_vbp pmos 0.42 0.15 {vdd pdb vbp} XoffN_icp nmos 0.42 0.15 {vss pd icp}} \
    {XoffP_vbq pmos 0.42 0.15 {vdd pdb vbq} {} {} {} {} {}} \
    {XcbP_a pmos 5 2 {vdd vbq vbq} XcbN_a nmos 1 2 {vss icp vbq}} \
    {XcbP_b pmos 5 2 {vdd vbq vcn} XcbN_b nmos 1 2 {vss icp vcp}} \
    {XcbP_d pmos 1 4 {vdd vcp vcp} XcbN_d nmos 0.5 4 {vss vcn vcn}} \
    {XswP_dum pmoslvt 6 0.35 {psum upd vbuf} XswN_dum nmoslvt 3 0.15 {nsum dnb vbuf}} \
    {XswP_out pmoslvt 6 0.35 {psum upb cpout} XswN_out nmoslvt 3 0.15 {nsum dn cpout}} \
    {XcalP pmos 4 0.15 {vmid calb cpout} XcalN nmos 2 0.15 {vmid cal cpout}}] \
    [select_columns 2] [select_columns 3]]

# Place the middle columns so that the two switch pairs sit under the middle unit
set middle_gap 0.8
set widths {}
foreach column $middle_columns {
    lassign $column - - - lp - - - - ln
    if {$ln eq ""} { set ln 0 }
    lappend widths [expr {max($lp, $ln) + 0.58}]
}
set switch_index [lsearch -index 0 $middle_columns XswP_out]
set x [expr {$unit_x0 + 9.5 * $unit_pitch - $middle_gap / 2.0}]
for {set i [expr {$switch_index - 1}]} {$i >= 0} {incr i -1} {
    set x [expr {$x - [lindex $widths $i] - $middle_gap}]
}
set middle_x {}
foreach width $widths {
    lappend middle_x [expr {$x + $width / 2.0}]
    set x [expr {$x + $width + $middle_gap}]
}

# Draw the PMOS middle row
set row pmiddle
dict set row_block $row pump
set top_nets {vdd psum cpout vbuf vbq vcn vcp vbp gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 vmid}
set gate_nets {upb upd vbq vcp pdb en0 en1 en2 en3 enb0 enb1 enb2 enb3 calb}
set y [expr {$y - 1.2}]
set y [channel $row top [lreverse $top_nets] $y -1]
set pmiddle_top [expr {$y - 0.9}]
set deepest [expr {$pmiddle_top - [tcl::mathfunc::max {*}[lmap c $middle_columns {lindex $c 2}]]}]
set y [channel $row bottom $gate_nets [expr {$deepest - 1.0}] -1]
foreach column $middle_columns cx $middle_x {
    lassign $column name type w l nets
    device $row $type $cx [expr {$pmiddle_top - $w}] $w $l bottom $nets
}
set p_bottom [expr {$y - 1.2}]

# Draw the NMOS middle row
set row nmiddle
dict set row_block $row pump
set top_nets {vss nsum cpout vbuf vbq vcn vcp icp gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 vmid}
set gate_nets {dnb dn icp vcn pd en0 en1 en2 en3 enb0 enb1 enb2 enb3 cal}
set n_top [expr {$p_bottom - 1.5}]
set y [expr {$n_top - 1.2}]
set y [channel $row top [lreverse $top_nets] $y -1]
set nmiddle_top [expr {$y - 0.9}]
set widths_n [lmap c $middle_columns {expr {[lindex $c 7] eq "" ? 0 : [lindex $c 7]}}]
set deepest [expr {$nmiddle_top - [tcl::mathfunc::max {*}$widths_n]}]
set y [channel $row bottom $gate_nets [expr {$deepest - 1.0}] -1]
foreach column $middle_columns cx $middle_x {
    lassign $column - - - - - name type w l nets
    if {$name eq ""} { continue }
    device $row $type $cx [expr {$nmiddle_top - $w}] $w $l bottom $nets
}

# Draw the sink row
set row sink
dict set row_block $row pump
set y [expr {$y - 1.0}]
set y [channel $row top {vss vcn gn0 gn1 gn2 gn3} $y -1]
set sink_top [expr {$y - 0.9}]
track_add $row body_c nsum [expr {$sink_top - 0.7}]
track_add $row body_c2 vbp [expr {$sink_top - 1.5}]
track_add $row body_c3 icp [expr {$sink_top - 2.3}]
track_add $row body_c4 vss [expr {$sink_top - 3.1}]
track_add $row body_m vss [expr {$sink_top - 6.6}]
set y [channel $row bottom {icp vss} [expr {$sink_top - 8.6 - 0.9}] -1]
set i 0
foreach bit $sink_order {
    sink_column $row [expr {$unit_x0 + 1.29 + $i * $unit_pitch}] $sink_top $bit
    incr i
}
set n_bottom [expr {$y - 1.2}]

# Draw the guard rings and the well
set ring_x1 0.0
set ring_x2 [expr {max($pump_x2, [lindex $middle_x end] + 2.0) + 1.0}]
ring ntap $ring_x1 $p_bottom $ring_x2 0.0
ring ptap $ring_x1 $n_bottom $ring_x2 $n_top
rect nwell [expr {$ring_x1 - 0.2}] [expr {$p_bottom - 0.2}] [expr {$ring_x2 + 0.2}] 0.2

# Keep every PMOS within 15 um of an N tap
tap_bar ntap $ring_x1 $ring_x2 [expr {$source_top - 20.65}]
tap_bar ntap $ring_x1 $ring_x2 [expr {$pmiddle_top + 0.6}]

# Tie each ring to its net where the net's tracks cross the ring's side
proc ring_tie {rows net x} {
    global tracks
    dict for {key track} $tracks {
        lassign [split $key /] row chan name
        if {$name eq $net && $row in $rows} {
            via1 $x [dict get $track y]
            track_touch $key $x
        }
    }
}
ring_tie {source pmiddle} vdd [expr {$ring_x2 - 0.25}]
ring_tie {nmiddle sink} vss [expr {$ring_x2 - 0.25}]

# Assign the pump spines
set pump_spine_x0 [expr {$ring_x2 + 1.5}]
set pump_nets {vdd vss vbp psum nsum cpout vbuf vbq vcn vcp icp gn0 gn1 gn2 gn3 gp0 gp1 gp2 gp3 vmid pd pdb}
set i 0
foreach net $pump_nets {
    spine_add pump $net [expr {$pump_spine_x0 + $i * $spine_pitch}]
    incr i
}

# Draw pfd_cp_logic
source [file join $root layout pfd_cp_logic.tcl]
pfd_cp_logic::draw

# Read the pins from the cell's labels
load pfd_cp_logic
select top cell
set logic_height [expr {[lindex [box values] 3] * 0.005}]
set logic_pins {}
foreach net {pd cal pdb calb en0 enb0 en1 enb1 en2 enb2 en3 enb3 upd upb dnb dn
             ref fb cp0 cp1 cp2 cp3 vdd vss} {
    set count [llength [findlabel -glob $net]]
    for {set i 0} {$i < $count} {incr i} {
        findlabel $net $i
        lassign [box values] x1 y1 x2 y2
        lappend logic_pins [list $net [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
    }
}
load pfd_cp

# Place the cell
set logic_x0 [expr {$unit_x0 + 1.0}]
set logic_y0 [expr {$n_bottom - 3.0 - $logic_height}]
set logic_top [expr {$logic_y0 + $logic_height}]
box values [on_grid $logic_x0]um [on_grid $logic_y0]um [on_grid $logic_x0]um [on_grid $logic_y0]um
getcell pfd_cp_logic

proc pin_riser {net x y_pin} {
    global tracks row_block
    set y_top $y_pin
    dict for {key track} $tracks {
        lassign [split $key /] row chan name
        if {$name ne $net || [dict get $row_block $row] ne "pump"} { continue }
        set y [dict get $track y]
        via2 $x $y
        track_touch $key $x
        set y_top [expr {max($y_top, $y)}]
    }
    rect metal3 [expr {$x - 0.2}] $y_pin [expr {$x + 0.2}] [expr {$y_top + 0.2}]
}

# Raise the north pins into the pump and label the south pins
set east_vdd 0
set east_vss 0
foreach pin $logic_pins {
    lassign $pin net px py
    set x [expr {$logic_x0 + $px}]
    if {$net in {vdd vss}} {
        if {$net eq "vdd"} { set east_vdd [expr {max($east_vdd, $x)}] }
        if {$net eq "vss"} { set east_vss [expr {max($east_vss, $x)}] }
    } elseif {$py > $logic_height / 2.0} {
        rect metal2 [expr {$x - 0.15}] [expr {$logic_top - 0.3}] [expr {$x + 0.15}] [expr {$logic_top + 1.0}]
        via2 $x [expr {$logic_top + 0.75}]
        pin_riser $net $x [expr {$logic_top + 0.55}]
    } else {
        rect metal2 [expr {$x - 0.15}] [expr {$logic_y0 - 1.0}] [expr {$x + 0.15}] [expr {$logic_y0 + 0.3}]
        label_at $net metal2 $x [expr {$logic_y0 - 0.7}]
    }
}

# Join the east supply straps, vss to the NMOS ring and vdd to its spine
rect metal2 [expr {$east_vss - 0.3}] [expr {$logic_top - 0.3}] [expr {$east_vss + 0.3}] [expr {$n_bottom + 0.25}]
via1 $east_vss [expr {$n_bottom + 0.25}]
set vdd_join [expr {$logic_top + 2.0}]
rect metal2 [expr {$east_vdd - 0.3}] [expr {$logic_top - 0.3}] [expr {$east_vdd + 0.3}] [expr {$vdd_join + 0.3}]
set x [dict get $spines pump/vdd x]
rect metal2 [expr {$east_vdd - 0.3}] [expr {$vdd_join - 0.3}] $x [expr {$vdd_join + 0.3}]
via2 $x $vdd_join
spine_touch pump vdd $vdd_join

# Draw a row of devices with their tops aligned and their gates down
proc device_row {row block x0 ytop top_nets gate_nets devices} {
    global row_block
    dict set row_block $row $block
    set y [channel $row top [lreverse $top_nets] [expr {$ytop - 1.2}] -1]
    set dtop [expr {$y - 0.9}]
    set wmax [tcl::mathfunc::max {*}[lmap d $devices {lindex $d 1}]]
    set y [channel $row bottom $gate_nets [expr {$dtop - $wmax - 1.0}] -1]
    set x $x0
    foreach d $devices {
        lassign $d type w l nets
        set cx [expr {$x + $l / 2.0 + 0.29}]
        device $row $type $cx [expr {$dtop - $w}] $w $l bottom $nets
        set x [expr {$x + $l + 0.58 + 0.8}]
    }
    return [list [expr {$y - 1.2}] $x]
}

proc fingers {count device} {
    lrepeat $count $device
}

set buffer_nets {vdd vss cpout vbuf vcn vcp pd pdb ibuf vpb tailp top1 top2 bot1 bot2 x y}
set buffer_spine_x0 [expr {$pump_spine_x0 + [llength $pump_nets] * $spine_pitch + 1.5}]
set buffer_x0 [expr {$buffer_spine_x0 + [llength $buffer_nets] * $spine_pitch + 1.0}]
set i 0
foreach net $buffer_nets {
    spine_add buffer $net [expr {$buffer_spine_x0 + $i * $spine_pitch}]
    incr i
}
set bx [expr {$buffer_x0 + 1.5}]

# Draw the buffer's PMOS row
set t1 {pmos 8 0.5 {vdd vpb top1}}
set t2 {pmos 8 0.5 {vdd vpb top2}}
set tc1 {pmos 10 0.5 {top1 vcp x}}
set tc2 {pmos 10 0.5 {top2 vcp y}}
set buffer_p [concat \
    [list {pmos 0.42 0.15 {vdd pdb vpb}} {pmos 8 0.5 {vdd vpb vpb}} {pmos 8 0.5 {vdd vpb tailp}}] \
    [list $t1 $t2 $t2 $t1 $tc1 $tc2 $tc2 $tc1] \
    [fingers 4 {pmos 10 0.5 {vdd y vbuf}}] \
    [list {pmos 0.42 0.15 {vdd pdb y}}]]
set buffer_top [expr {$pmiddle_top + 6.0}]
lassign [device_row bufp buffer $bx $buffer_top {vdd vpb tailp top1 top2 x y vbuf} \
    {vpb vcp y pdb} $buffer_p] bufp_bottom bufp_x2

# Draw the PMOS input pair in its own well
set p1 {pmoslvt 10 0.5 {tailp vbuf bot1}}
set p2 {pmoslvt 10 0.5 {tailp cpout bot2}}
set pair_top [expr {$bufp_bottom - 2.5}]
lassign [device_row bufpair buffer $bx $pair_top {tailp bot1 bot2} {vbuf cpout} \
    [list $p1 $p2 $p2 $p1]] pair_bottom pair_x2

# Draw the buffer's NMOS row
set n1 {nmoslvt 2 0.5 {tailn vbuf top1}}
set n2 {nmoslvt 2 0.5 {tailn cpout top2}}
set buffer_n [concat \
    [list {nmos 0.42 0.15 {vss pd ibuf}} {nmos 4 1 {vss ibuf ibuf}} {nmos 4 1 {vss ibuf tailn}} \
        {nmos 4 1 {vss ibuf vpb}}] \
    [list $n1 $n2 $n2 $n1] \
    [list {nmos 10 0.5 {bot1 vcn x}} {nmos 10 0.5 {bot2 vcn y}} {nmos 8 1 {vss x bot1}} \
        {nmos 8 1 {vss x bot2}}] \
    [fingers 4 {nmos 10 1 {vss ibuf vbuf}}]]
set bufn_top [expr {$pair_bottom - 1.5}]
lassign [device_row bufn buffer $bx $bufn_top \
    {vss ibuf tailn vpb top1 top2 bot1 bot2 x y vbuf} {ibuf vbuf cpout vcn x pd} \
    $buffer_n] bufn_bottom bufn_x2

# Draw the buffer's guard rings and wells
set buffer_x2 [expr {max($bufp_x2, $pair_x2, $bufn_x2) + 1.0}]
ring ntap $buffer_x0 $bufp_bottom $buffer_x2 $buffer_top
rect nwell [expr {$buffer_x0 - 0.2}] [expr {$bufp_bottom - 0.2}] [expr {$buffer_x2 + 0.2}] [expr {$buffer_top + 0.2}]
ring ntap $buffer_x0 $pair_bottom $buffer_x2 $pair_top
rect nwell [expr {$buffer_x0 - 0.2}] [expr {$pair_bottom - 0.2}] [expr {$buffer_x2 + 0.2}] [expr {$pair_top + 0.2}]
ring ptap $buffer_x0 $bufn_bottom $buffer_x2 $bufn_top
ring_tie bufp vdd [expr {$buffer_x0 + 0.25}]
ring_tie bufpair tailp [expr {$buffer_x0 + 0.25}]
ring_tie bufn vss [expr {$buffer_x0 + 0.25}]

# Draw a 16 x 16 um MIM as the kit's generator does and join its plates to their spines
proc mim {cx cy top_net bottom_net} {
    global spines
    rect metal3 [expr {$cx - 8.2}] [expr {$cy - 8.2}] [expr {$cx + 9.66}] [expr {$cy + 8.2}]
    rect mimcap [expr {$cx - 8.0}] [expr {$cy - 8.0}] [expr {$cx + 8.0}] [expr {$cy + 8.0}]
    rect mimcapcontact [expr {$cx - 7.8}] [expr {$cy - 7.8}] [expr {$cx + 7.8}] [expr {$cy + 7.8}]
    rect metal4 [expr {$cx - 7.805}] [expr {$cy - 7.805}] [expr {$cx + 7.805}] [expr {$cy + 7.805}]
    rect via3 [expr {$cx + 9.24}] [expr {$cy - 8.06}] [expr {$cx + 9.56}] [expr {$cy + 8.06}]
    rect metal4 [expr {$cx + 9.16}] [expr {$cy - 8.14}] [expr {$cx + 9.64}] [expr {$cy + 9.9}]

    set x [dict get $spines "buffer/$top_net" x]
    rect metal4 [expr {$x - 0.3}] [expr {$cy - 0.5}] [expr {$cx - 7.0}] [expr {$cy + 0.5}]
    via3 $x $cy
    spine_touch buffer $top_net $cy

    set x [dict get $spines "buffer/$bottom_net" x]
    set y [expr {$cy + 9.65}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$cx + 9.64}] [expr {$y + 0.25}]
    via3 $x $y
    spine_touch buffer $bottom_net $y
}

set mim_x [expr {($buffer_x0 + $buffer_x2) / 2.0 - 0.7}]
set mim_y [expr {$buffer_top - 9.5}]
# Hold the dummy node
mim $mim_x $mim_y vbuf vss
# Add the Miller capacitor
mim $mim_x [expr {$mim_y - 20.4}] y vbuf

# Join the nets shared with the buffer on metal4
set y [expr {$buffer_top + 1.5}]
foreach net {vdd vss cpout vbuf vcn vcp pd pdb} {
    set x1 [dict get $spines "pump/$net" x]
    set x2 [dict get $spines "buffer/$net" x]
    via3 $x1 $y
    via3 $x2 $y
    rect metal4 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    spine_touch pump $net $y
    spine_touch buffer $net $y
    set y [expr {$y + 1.2}]
}

# Finish the wiring
finish_tracks
finish_spines

# Label the ports
foreach net {vdd vss icp vmid cpout vbuf} {
    label_spine pump $net
}
label_spine buffer ibuf
port makeall

# Write the layout
select top cell
cd $out_dir
save pfd_cp
gds write pfd_cp.gds
puts "pfd_cp: [lmap v [box values] {expr {$v * 0.005}}] um"
quit -noprompt
