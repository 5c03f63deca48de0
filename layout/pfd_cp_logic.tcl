# PFD and pump control logic

namespace eval pfd_cp_logic {
    variable row_height 2.72

    # Instances, per row, west to east: name, cell, orientation (N or FN)
    variable row_lower {
        {Xfeed_pd   sky130_fd_sc_hd__tapvpwrvgnd_1 N}
        {Xfeed_gap  sky130_fd_sc_hd__tapvpwrvgnd_1 N}
        {Xfeed_cal  sky130_fd_sc_hd__tapvpwrvgnd_1 N}
        {Xinv_pd    sky130_fd_sc_hd__inv_1 N}
        {Xinv_cal   sky130_fd_sc_hd__inv_1 N}
        {Xen0_and   sky130_fd_sc_hd__and2_1 N}
        {Xen0_nand  sky130_fd_sc_hd__nand2_1 N}
        {Xen1_and   sky130_fd_sc_hd__and2_1 N}
        {Xen1_nand  sky130_fd_sc_hd__nand2_1 N}
        {Xtap_en    sky130_fd_sc_hd__tapvpwrvgnd_1 N}
        {Xen2_and   sky130_fd_sc_hd__and2_1 N}
        {Xen2_nand  sky130_fd_sc_hd__nand2_1 N}
        {Xen3_and   sky130_fd_sc_hd__and2_1 N}
        {Xen3_nand  sky130_fd_sc_hd__nand2_1 N}
        {Xtap_ctl   sky130_fd_sc_hd__tapvpwrvgnd_1 N}
        {Xff_up     sky130_fd_sc_hd__dfrtp_1 N}
        {Xdly2      pfd_cp_delay FN}
        {Xdly1      pfd_cp_delay FN}
        {Xrst       sky130_fd_sc_hd__a211oi_1 FN}
        {Xtap_rst   sky130_fd_sc_hd__tapvpwrvgnd_1 N}
        {Xdly3      pfd_cp_delay FN}
        {Xdly4      pfd_cp_delay FN}
        {Xtap_dn1   sky130_fd_sc_hd__tapvpwrvgnd_1 N}
        {Xtap_dn2   sky130_fd_sc_hd__tapvpwrvgnd_1 N}
        {Xtap_dn3   sky130_fd_sc_hd__tapvpwrvgnd_1 N}
        {Xff_dn     sky130_fd_sc_hd__dfrtp_1 FN}
        {Xtap_end   sky130_fd_sc_hd__tapvpwrvgnd_1 N}
    }

    # Upper row holds the pulse path, the DN half mirroring the UP half
    variable row_upper_half {
        {tap  sky130_fd_sc_hd__tapvpwrvgnd_1 N}
        {drv_upd  pfd_cp_inv FN}
        {spl_up   pfd_cp_split FN}
        {drv_upb  pfd_cp_inv N}
        {gate_up  sky130_fd_sc_hd__and2_4 FN}
        {tap  sky130_fd_sc_hd__tapvpwrvgnd_1 N}
    }

    # Pin access points in cell coordinates (um), unflipped
    variable access {
        sky130_fd_sc_hd__inv_1   {A {0.445 1.19} Y {0.905 1.19}}
        sky130_fd_sc_hd__nand2_1 {A {1.145 1.19} B {0.225 1.19} Y {0.685 1.19}}
        sky130_fd_sc_hd__and2_1  {A {0.23 1.19} B {1.15 1.19} X {2.07 1.19}}
        sky130_fd_sc_hd__and2_4  {A {0.28 1.19} B {0.79 1.16} X {2.995 1.19}}
        sky130_fd_sc_hd__a211oi_1 {A1 {0.69 1.19} A2 {0.23 1.19} B1 {1.61 1.19}
                                   C1 {2.07 1.19} Y {2.53 1.19}}
        sky130_fd_sc_hd__dfrtp_1 {CLK {0.235 1.53} RESET_B {7.19 1.175} Q {8.965 1.53}}
        pfd_cp_inv   {A {0.71 1.16} Y {1.15 1.68}}
        pfd_cp_delay {A {0.71 1.16} Y {1.15 1.68}}
        pfd_cp_split {A {2.05 1.16} T {1.325 2.0} C {2.815 2.0}}
        sky130_fd_sc_hd__tapvpwrvgnd_1 {C {0.23 1.36}}
    }

    variable widths {
        pfd_cp_inv 3.22 pfd_cp_delay 2.30 pfd_cp_split 4.14
    }
    variable kit_widths {
        sky130_fd_sc_hd__tapvpwrvgnd_1 0.46 sky130_fd_sc_hd__inv_1 1.38
        sky130_fd_sc_hd__nand2_1 1.38 sky130_fd_sc_hd__and2_1 2.30
        sky130_fd_sc_hd__and2_4 3.22
        sky130_fd_sc_hd__a211oi_1 2.76 sky130_fd_sc_hd__dfrtp_1 9.20
    }

    # Strap and channel geometry (um)
    variable strap_width 0.6
    variable track_pitch 0.4
    variable pin_depth 0.6
    variable pin_width 0.3

    variable segments {}
    variable pins {}

    variable ports {
        vdd vss ref fb cp0 cp1 cp2 cp3 cal pd pdb calb
        en0 en1 en2 en3 enb0 enb1 enb2 enb3 upd upb dnb dn
    }
}

# Label the metal2 under the box as a port of the cell
proc pfd_cp_logic::port_label {net} {
    variable ports
    label $net FreeSans 0.2um 0 0 0 c metal2
    port make [expr {[lsearch -exact $ports $net] + 1}]
    if {$net eq "vdd"} {port use power; port class inout}
    if {$net eq "vss"} {port use ground; port class inout}
}

# Length of a net's drawn metal1 and metal2 centre lines
proc pfd_cp_logic::wire_length {net} {
    variable segments
    variable trunks
    set length 0.0
    foreach segment $segments {
        lassign $segment other x y1 y2
        if {$other eq $net} {set length [expr {$length + $y2 - $y1}]}
    }
    foreach existing $trunks {
        lassign $existing other channel track x1 x2
        if {$other eq $net} {set length [expr {$length + $x2 - $x1}]}
    }
    return $length
}

# Set the placement used by rect: origin, width and flip of the cell being drawn
proc pfd_cp_logic::place {x y {width 0} {orientation N}} {
    variable origin [list $x $y $width $orientation]
}

# Draw one rectangle in um, in the coordinates of the cell being drawn
proc pfd_cp_logic::rect {layer x1 y1 x2 y2} {
    variable origin
    lassign $origin ox oy width orientation
    if {$orientation eq "FN"} {
        lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
    }
    set coords {}
    foreach value [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]] {
        lappend coords [expr {int(round($value * 200.0))}]i
    }
    box values {*}$coords
    paint $layer
}

# Draw a square contact of the given size centred on a point
proc pfd_cp_logic::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw the li1 and metal1 rails, nwell and rail contacts of a row cell
proc pfd_cp_logic::draw_rails {width} {
    variable row_height
    rect nwell -0.19 1.305 [expr {$width + 0.19}] [expr {$row_height + 0.19}]
    rect locali 0 -0.085 $width 0.085
    rect locali 0 [expr {$row_height - 0.085}] $width [expr {$row_height + 0.085}]
    rect metal1 0 -0.24 $width 0.24
    rect metal1 0 [expr {$row_height - 0.24}] $width [expr {$row_height + 0.24}]
    for {set x 0.23} {$x < $width} {set x [expr {$x + 0.46}]} {
        square viali $x 0 0.17
        square viali $x $row_height 0.17
    }
}

# Draw an inverter with a two-finger PMOS whose diffusion starts at x0
proc pfd_cp_logic::draw_inverter {x0 wn nfingers wp} {
    set n_top [expr {0.235 + $wn}]
    set p_bottom [expr {2.485 - $wp}]
    set n_right [expr {$nfingers == 2 ? $x0 + 1.13 : $x0 + 0.69}]

    # Diffusion and gates
    rect ndiff $x0 0.235 $n_right $n_top
    rect pdiff $x0 $p_bottom [expr {$x0 + 1.13}] 2.485
    rect poly [expr {$x0 + 0.27}] 0.105 [expr {$x0 + 0.42}] 2.615
    set g2_bottom [expr {$nfingers == 2 ? 0.105 : 0.995}]
    rect poly [expr {$x0 + 0.71}] $g2_bottom [expr {$x0 + 0.86}] 2.615
    rect poly [expr {$x0 - 0.04}] 0.995 [expr {$x0 + 0.86}] 1.325
    rect pc [expr {$x0 + 0.04}] 1.075 [expr {$x0 + 0.21}] 1.245
    rect locali [expr {$x0 + 0.04}] 0.995 [expr {$x0 + 0.21}] 1.325

    # Sources to the rails. Their contacts stop short of the input pad to keep li1 spacing.
    set sources [list [expr {$x0 + 0.04}]]
    if {$nfingers == 2} {lappend sources [expr {$x0 + 0.92}]}
    foreach x $sources {
        set n_contact_top [expr {min($n_top - 0.06, 0.655)}]
        rect ndc $x 0.295 [expr {$x + 0.17}] $n_contact_top
        rect locali $x -0.085 [expr {$x + 0.17}] [expr {$n_contact_top + 0.08}]
    }
    foreach x [list [expr {$x0 + 0.04}] [expr {$x0 + 0.92}]] {
        set p_contact_bottom [expr {max($p_bottom + 0.06, 1.715)}]
        rect pdc $x $p_contact_bottom [expr {$x + 0.17}] 2.425
        rect locali $x [expr {$p_contact_bottom - 0.08}] [expr {$x + 0.17}] 2.805
    }

    # Shared drain
    set xd [expr {$x0 + 0.48}]
    rect ndc $xd 0.295 [expr {$xd + 0.17}] [expr {$n_top - 0.06}]
    rect pdc $xd [expr {$p_bottom + 0.06}] [expr {$xd + 0.17}] 2.425
    rect locali [expr {$xd - 0.08}] 0.295 [expr {$xd + 0.25}] 2.425
}

# Draw the switch driver or a reset delay stage at the current placement
proc pfd_cp_logic::draw_inv {type} {
    variable widths
    draw_rails [dict get $widths $type]
    if {$type eq "pfd_cp_inv"} {
        # Two inverters share the middle source, and metal1 joins their drains
        draw_inverter 0.585 0.5 2 1.0
        draw_inverter 1.465 0.5 2 1.0
        square viali 1.15 1.68 0.17
        square viali 2.03 1.68 0.17
        rect metal1 1.01 1.52 2.19 1.84
    } else {
        draw_inverter 0.585 0.65 1 0.65
    }
}

# Draw the true and complement splitter at the current placement
proc pfd_cp_logic::draw_split {} {
    variable widths
    draw_rails [dict get $widths pfd_cp_split]

    # Pass gate NMOS, gate tied high
    rect ndiff 0.51 0.235 1.2 0.655
    rect poly 0.78 0.105 0.93 2.30
    rect poly 0.72 2.22 0.99 2.55
    rect pc 0.77 2.30 0.94 2.47
    rect locali 0.77 2.22 0.94 2.805
    rect ndc 0.55 0.335 0.72 0.595
    rect ndc 0.99 0.295 1.16 0.595

    # Pass gate PMOS, gate tied low
    rect pdiff 1.2 1.645 1.89 2.485
    rect poly 1.47 0.42 1.62 2.615
    rect poly 1.41 0.17 1.68 0.50
    rect pc 1.46 0.25 1.63 0.42
    rect locali 1.46 -0.085 1.63 0.50
    rect pdc 1.24 1.705 1.41 2.425
    rect pdc 1.68 1.705 1.85 2.385

    # Pass gate terminals
    rect locali 0.55 0.255 0.72 1.325
    rect locali 1.68 0.995 1.85 2.465
    rect locali 0.91 0.295 1.24 1.90
    rect locali 1.16 1.705 1.49 2.425

    # Complement inverter, the same as the switch driver
    draw_inverter 2.25 0.5 2 1.0

    # Join the input to both pass gate terminals and the inverter gate
    square viali 0.635 1.16 0.17
    square viali 1.765 1.16 0.17
    square viali 2.375 1.16 0.17
    rect metal1 0.52 1.0 2.49 1.32
}

# Place one instance of a kit cell or draw one transistor cell
proc pfd_cp_logic::put {name cell orientation x y} {
    variable widths
    variable kit_widths
    variable placed
    if {[dict exists $widths $cell]} {
        set width [dict get $widths $cell]
        place $x $y $width $orientation
        if {$cell eq "pfd_cp_split"} {draw_split} else {draw_inv $cell}
    } else {
        set corner [list [expr {int(round($x * 200))}]i [expr {int(round($y * 200))}]i]
        box values {*}$corner {*}$corner
        if {$orientation eq "FN"} {getcell $cell h} else {getcell $cell}
        identify $name
        set width [dict get $kit_widths $cell]
    }
    dict set placed $name [list $cell $orientation $x $y $width]
    return $width
}

# Absolute position of an instance pin's access point
proc pfd_cp_logic::terminal {spec} {
    variable access
    variable placed
    lassign [split $spec .] name pin
    lassign [dict get $placed $name] cell orientation x y width
    lassign [dict get $access $cell $pin] px py
    if {$orientation eq "FN"} {set px [expr {$width - $px}]}
    return [list [expr {$x + $px}] [expr {$y + $py}] $cell $pin]
}

# Record a metal2 vertical and refuse one that comes too close to another net
proc pfd_cp_logic::vertical {net x y1 y2} {
    variable segments
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    foreach segment $segments {
        lassign $segment other ox oy1 oy2
        if {$other eq $net} continue
        if {abs($ox - $x) < 0.4 && $y1 < $oy2 + 0.3 && $oy1 < $y2 + 0.3} {
            error "metal2 of $net at x $x runs into $other at x $ox"
        }
    }
    lappend segments [list $net $x $y1 $y2]
    rect metal2 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2
}

# Record a metal1 trunk and refuse one that overlaps another net on its track
proc pfd_cp_logic::trunk {net channel track x1 x2} {
    variable trunks
    foreach existing $trunks {
        lassign $existing other ochannel otrack ox1 ox2
        if {$other ne $net && $ochannel eq $channel && $otrack == $track
                && $x1 < $ox2 + 0.455 && $ox1 < $x2 + 0.455} {
            error "trunk of $net overlaps $other in channel $channel track $track"
        }
    }
    lappend trunks [list $net $channel $track $x1 $x2]
}

# Draw a metal1 to metal2 via centred on a channel track
proc pfd_cp_logic::track_via {x y} {
    square via1 $x $y 0.26
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Draw the via stack of a cell pin, from li1 unless the pin is already on metal1
proc pfd_cp_logic::pin_stack {cell pin x y} {
    if {$cell eq "pfd_cp_split" && $pin eq "A"} {
        square via1 $x $y 0.26
    } elseif {$cell eq "sky130_fd_sc_hd__dfrtp_1" && $pin eq "RESET_B"} {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.21}] [expr {$x + 0.145}] [expr {$y + 0.225}]
        square via1 $x $y 0.26
    } else {
        square viali $x $y 0.17
        rect metal1 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
        square via1 $x $y 0.26
    }
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Draw a pin pad and its label at the north or south edge
proc pfd_cp_logic::edge_pin {net edge x} {
    variable height
    variable pin_depth
    variable pin_width
    variable pins
    if {$edge eq "S"} {
        set y1 0
        set y2 $pin_depth
    } else {
        set y1 [expr {$height - $pin_depth}]
        set y2 $height
    }
    set half [expr {$pin_width / 2.0}]
    rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    port_label $net
    lappend pins [list $net $edge [format %.3f $x]]
}

# Connect one net: cell pins and edge pins joined by an optional channel trunk
proc pfd_cp_logic::route {net channel track terminals edges} {
    variable channels
    variable height
    set points {}
    foreach spec $terminals {
        lassign [terminal $spec] x y cell pin
        pin_stack $cell $pin $x $y
        lappend points [list $x $y]
    }
    set edge_points {}
    foreach {edge spec} $edges {
        set x [lindex [terminal $spec] 0]
        set y [expr {$edge eq "S" ? 0 : $height}]
        edge_pin $net $edge $x
        lappend edge_points [list $x $y]
    }

    # Nets without a trunk run straight from the edge to their one pin
    if {$channel eq ""} {
        lassign [lindex $points 0] x y
        lassign [lindex $edge_points 0] ex ey
        vertical $net $x $y $ey
        return
    }

    set ty [expr {[dict get $channels $channel] + $track * [set [namespace current]::track_pitch]}]
    set xs {}
    foreach point [concat $points $edge_points] {
        lassign $point x y
        vertical $net $x $y $ty
        track_via $x $ty
        lappend xs $x
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    trunk $net $channel $track $x1 $x2
    rect metal1 $x1 [expr {$ty - 0.07}] $x2 [expr {$ty + 0.07}]
}

# Build pfd_cp_logic in the current Magic session
proc pfd_cp_logic::draw {} {
    variable row_lower
    variable row_upper_half
    variable widths
    variable kit_widths
    variable row_height
    variable strap_width
    variable placed {}
    variable segments {}
    variable trunks {}
    variable pins {}
    variable channels
    variable height
    variable width

    set previous [cellname list self]
    load pfd_cp_logic -silent
    select top cell
    catch {delete}
    place 0 0

    # Rows and channels, bottom to top
    set west 2.3
    set lower_y 2.72
    set upper_y 7.4
    set channels [dict create S 0.9 M 6.0 N 10.65]
    set height 12.0

    # Lower row
    set x $west
    foreach entry $row_lower {
        lassign $entry name cell orientation
        set x [expr {$x + [put $name $cell $orientation $x $lower_y]}]
    }
    set row_end $x

    # Upper row, mirrored about the middle of the flip-flop pair
    lassign [dict get $placed Xff_up] - - up_x
    lassign [dict get $placed Xff_dn] - - dn_x - dn_width
    set axis [expr {($up_x + $dn_x + $dn_width) / 2.0}]
    set x $axis
    set index 0
    foreach entry [lreverse $row_upper_half] {
        lassign $entry name cell orientation
        if {$name eq "tap"} {set name "Xtap_up[incr index]"} else {set name "X$name"}
        set w [dict get [dict merge $widths $kit_widths] $cell]
        set x [expr {$x - $w}]
        put $name $cell $orientation $x $upper_y
        set mirror [string map {_upd _dn _upb _dnb _up _dn} $name]
        put $mirror $cell [expr {$orientation eq "N" ? "FN" : "N"}] [expr {2 * $axis - $x - $w}] $upper_y
    }
    place 0 0

    # Tie the flip-flops' D inputs high on li1, from the D pin to the rail
    foreach name {Xff_up Xff_dn} {
        lassign [dict get $placed $name] cell orientation x y w
        place $x $y $w $orientation
        rect locali 1.355 2.40 1.68 2.635
    }
    place 0 0

    # Control inputs and outputs
    route pd S 3 {Xinv_pd.A Xrst.C1} {S Xfeed_pd.C N Xfeed_pd.C}
    route cal S 2 {Xinv_cal.A Xrst.B1} {S Xfeed_cal.C N Xfeed_cal.C}
    route pdb M 0 {Xinv_pd.Y Xen0_and.B Xen0_nand.B Xen1_and.B Xen1_nand.B
        Xen2_and.B Xen2_nand.B Xen3_and.B Xen3_nand.B} {N Xinv_pd.Y}
    route calb "" 0 {Xinv_cal.Y} {N Xinv_cal.Y}
    foreach k {0 1 2 3} {
        route cp$k S [expr {$k % 2}] [list Xen${k}_and.A Xen${k}_nand.A] [list S Xen${k}_and.A]
        route en$k "" 0 [list Xen${k}_and.X] [list N Xen${k}_and.X]
        route enb$k "" 0 [list Xen${k}_nand.Y] [list N Xen${k}_nand.Y]
    }

    # Phase detector and reset path
    route ref "" 0 {Xff_up.CLK} {S Xff_up.CLK}
    route fb "" 0 {Xff_dn.CLK} {S Xff_dn.CLK}

    # The reset gate sits with its A1 and A2 pins either side of the axis, so qup and qdn
    # share one track and are drawn exactly alike
    route qup M 1 {Xff_up.Q Xrst.A1 Xgate_up.A} {}
    route qdn M 1 {Xff_dn.Q Xrst.A2 Xgate_dn.A} {}
    route rstb_aoi S 0 {Xrst.Y Xdly1.A} {}
    route rst_d1 S 1 {Xdly1.Y Xdly2.A} {}
    route rstb_d2 M 2 {Xdly2.Y Xdly3.A} {}
    route rst_d3 S 0 {Xdly3.Y Xdly4.A} {}
    route rstb M 0 {Xdly4.Y Xff_up.RESET_B Xff_dn.RESET_B Xgate_up.B Xgate_dn.B} {}

    # Pulse path, the same track and span on both sides
    foreach side {up dn} true [list upb dnb] complement [list upd dn] {
        route ${side}_pulse N 1 [list Xgate_$side.X Xspl_$side.A] {}
        route ${side}_t N 0 [list Xspl_$side.T Xdrv_$true.A] {}
        route ${side}_c N 0 [list Xspl_$side.C Xdrv_$complement.A] {}
        route $true "" 0 [list Xdrv_$true.Y] [list N Xdrv_$true.Y]
        route $complement "" 0 [list Xdrv_$complement.Y] [list N Xdrv_$complement.Y]
    }

    # Supply straps at both ends, joined to every rail
    set width [expr {$row_end + $west}]
    set straps [list \
        vdd 0.3 vss 1.2 vss [expr {$width - 1.8}] vdd [expr {$width - 0.9}]]
    foreach {net x} $straps {
        rect metal2 $x 0 [expr {$x + $strap_width}] $height
        port_label $net
    }
    foreach {net y} [list vss $lower_y vdd [expr {$lower_y + $row_height}] \
                          vss $upper_y vdd [expr {$upper_y + $row_height}]] {
        rect metal1 0.3 [expr {$y - 0.24}] [expr {$width - 0.3}] [expr {$y + 0.24}]
        foreach {strap x} $straps {
            if {$strap eq $net} {
                rect via1 [expr {$x + 0.03}] [expr {$y - 0.21}] \
                    [expr {$x + $strap_width - 0.03}] [expr {$y + 0.21}]
            }
        }
    }

    property FIXED_BBOX "0 0 [expr {int(round($width * 200))}] [expr {int(round($height * 200))}]"
    if {$previous ne "" && $previous ne "pfd_cp_logic" && $previous ne "(UNNAMED)"} {
        load $previous -silent
    }
}

# Standalone run: draw the cell and write its GDS
if {[string match *pfd_cp_logic.tcl [lindex $::argv end]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    pfd_cp_logic::draw
    load pfd_cp_logic
    file mkdir $root/build/layout
    gds write $root/build/layout/pfd_cp_logic.gds
    puts "wrote build/layout/pfd_cp_logic.gds"
    puts "pfd_cp_logic: [format %.2f $pfd_cp_logic::width] x [format %.2f $pfd_cp_logic::height] um"
    foreach net {qup qdn up_pulse dn_pulse up_t dn_t up_c dn_c upd upb dnb dn} {
        puts [format "  %-9s %6.2f um" $net [pfd_cp_logic::wire_length $net]]
    }
    quit -noprompt
}
