# ==============================================================================
# dcore.tcl   decision core layout: summers, data slicers, tap routes
# ==============================================================================

# Run headless from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dcore.tcl
# Cells go to build/mag, streams to build/gds.

drc off
snap internal
file mkdir build/mag build/gds
cd build/mag

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# Paint one rectangle, corners in um
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# One kit device from its generator, its origin placed at x y (um)
proc place {name device x y {params {}}} {
    set p [sky130::${device}_defaults]
    foreach {key value} $params { dict set p $key $value }
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $name {*}$p
}

# A port label on metal, numbered in the order drawn
proc pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# ------------------------------------------------------------------------------
# Slicer trim and threshold ladders
# ------------------------------------------------------------------------------

proc slicer_dac {} {
    load slicer_dac
}

# ------------------------------------------------------------------------------
# Slicer
# ------------------------------------------------------------------------------

# Device columns sit on a 1.5 um pitch either side of the latch axis, and
# u is the signed distance from that axis. Vertical wires run on metal1 in the
# channels between columns, horizontal ones on metal2.

set slicer_pitch 1.5

proc slicer_x {u} {
    global slicer_axis
    return [format %.3f [expr {$slicer_axis + $u}]]
}

# Channel between columns k-1 and k on the side s
proc slicer_ch {s k} {
    global slicer_pitch
    return [expr {$s * $k * $slicer_pitch}]
}

proc slicer_col {k} {
    global slicer_pitch
    return [expr {($k + 0.5) * $slicer_pitch}]
}

# Via1 with metal1 and metal2 wires by centre line, 0.26 um wide. The via's
# metal1 is widened sideways, because the strips it lands on are only 0.23 um.
proc slicer_via {u y} {
    set x [slicer_x $u]
    rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc slicer_m1 {u y0 y1} {
    set x [slicer_x $u]
    rect metal1 [expr {$x - 0.13}] [expr {min($y0, $y1) - 0.16}] [expr {$x + 0.13}] [expr {max($y0, $y1) + 0.16}]
}

proc slicer_m2 {y u0 u1} {
    rect metal2 [expr {[slicer_x [expr {min($u0, $u1)}]] - 0.16}] [expr {$y - 0.13}] \
                [expr {[slicer_x [expr {max($u0, $u1)}]] + 0.16}] [expr {$y + 0.13}]
}

# A metal2 wire with a via at each listed point
proc slicer_track {y u0 u1 vias} {
    slicer_m2 $y $u0 $u1
    foreach u $vias { slicer_via $u $y }
}

# Gate pad widened for a via
proc slicer_pad {u y} {
    set x [slicer_x $u]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

# Gate contacts sit 0.16 um from the strips, so a stub or line starts at the
# pad's centre and never runs past it toward the device.
proc slicer_line {u y0 y1} {
    set x [slicer_x $u]
    set far [expr {$y1 > $y0 ? $y1 + 0.16 : $y1 - 0.16}]
    rect metal1 [expr {$x - 0.13}] [expr {min($y0, $far)}] [expr {$x + 0.13}] [expr {max($y0, $far)}]
}

proc slicer_stub {u y0 y1} {
    slicer_pad $u $y0
    slicer_line $u $y0 $y1
    slicer_via $u $y1
}

# One-finger devices centred on u: nfets hang below a top line with the gate
# contact above it, pfets stand on a bottom line with the gate contact below.
proc slicer_nfet {name u top w} {
    place $name sky130_fd_pr__nfet_01v8 [expr {[slicer_x $u] - 0.365}] [expr {$top - 0.13 - $w}] \
        [list w $w l 0.15 nf 1 guard 0 topc 1 botc 0]
}

proc slicer_pfet {name u bottom w} {
    place $name sky130_fd_pr__pfet_01v8 [expr {[slicer_x $u] - 0.545}] [expr {$bottom - 0.5}] \
        [list w $w l 0.15 nf 1 guard 0 topc 0 botc 1]
}

# Source or drain strip of the device at u, toward (+1) or away from (-1) the axis
proc slicer_strip {u side} {
    set sign [expr {$u < 0 ? -1 : 1}]
    return [expr {$u - $side * $sign * 0.22}]
}

# Strip carried on metal1 to a rail
proc slicer_tie {u y0 y1} {
    set x [slicer_x $u]
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

# Dummy nfet: both strips and the gate joined over the top of the device
proc slicer_dummy {u top} {
    set x [slicer_x $u]
    rect metal1 [expr {$x - 0.335}] [expr {$top - 0.2}] [expr {$x + 0.335}] [expr {$top + 0.39}]
}

proc slicer {} {
    global slicer_axis slicer_pitch
    load slicer

    # Rows and wiring levels (um)
    set top1   5.5
    set top2   9.0
    set top3  14.5
    set base4 19.0
    set row1_a [expr {$top1 - 0.2}]
    set row1_b [expr {$top1 - 0.6}]
    set row1_g [expr {$top1 + 0.275}]
    set row2_c [expr {$top2 - 1.0}]
    set row2_b [expr {$top2 - 0.6}]
    set row2_a [expr {$top2 - 0.2}]
    set row2_g [expr {$top2 + 0.275}]
    set row2_p [expr {$top2 + 0.675}]
    set row2_n [expr {$top2 + 1.075}]
    set row3_a [expr {$top3 - 0.2}]
    set row3_b [expr {$top3 - 0.6}]
    set row3_g [expr {$top3 + 0.275}]
    set row4_g [expr {$base4 - 0.32}]
    set row4_h [expr {$base4 - 0.75}]
    set row4_a [expr {$base4 + 0.2}]
    set row4_b [expr {$base4 + 0.6}]
    set cross_clk  10.55
    set cross_b    {-1 11.1 1 12.8}
    set cross_q    {-1 11.65 1 12.25}
    set cross_aux  13.4
    set cross_o    {-1 15.2 1 15.6}
    set own_x      {-1 8.0 1 8.8}

    # Ladder cell on the left, above the ground rail. An empty one counts as
    # the span of its pins, so the latch never lands on them.
    set dac_y 2.0
    box 0um ${dac_y}um 0um ${dac_y}um
    getcell slicer_dac
    identify dac
    set dac_box [box values]
    set unit [cif scale out]
    set dac_w [format %.3f [expr {max(26.0, ([lindex $dac_box 2] - [lindex $dac_box 0]) * $unit)}]]
    set dac_h [format %.3f [expr {max(10.0, ([lindex $dac_box 3] - [lindex $dac_box 1]) * $unit)}]]
    # Its right edge ends 2.7 um short of the latch, room for four wires
    set slicer_axis [expr {$dac_w + 18.8}]
    set edge 17.6
    set width  [format %.3f [expr {$slicer_axis + $edge}]]
    set height [expr {max(25.3, $dac_y + $dac_h + 2.0)}]
    set rail [expr {$height - 1.5}]

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------

    # Tail fingers, dummies and the latch's pull-downs, with the strips that
    # go to ground (away from or toward the axis)
    set row1 {
        0  2   xm1a   xm1b   {-1}
        1  2   xm1c   xm1d   {-1}
        2  2   dum1l  dum1r  {-1 1}
        4  2   xm55   xm57   {-1}
        5  3   xm63a  xm67a  {1}
        6  3   xm63b  xm67b  {1}
        7  3   xm62a  xm66a  {}
        8  3   xm62b  xm66b  {}
        9  2   xm69a  xm68a  {1}
        10 2   xm69b  xm68b  {1}
    }
    foreach {k w left right ground} $row1 {
        slicer_nfet $left  -[slicer_col $k] $top1 $w
        slicer_nfet $right  [slicer_col $k] $top1 $w
    }

    # Input pair in ABBA order, the trim pair outside it
    set row2 {
        0 2    xm3a   xm3b
        1 2    xm2a   xm2b
        2 1.25 xm112a xm113a
        3 1.25 xm112b xm113b
        4 2    dum2l  dum2r
    }
    foreach {k w left right} $row2 {
        slicer_nfet $left  -[slicer_col $k] $top2 $w
        slicer_nfet $right  [slicer_col $k] $top2 $w
    }

    # Cross-coupled nfets, and the latch's first pull-downs beside them
    slicer_nfet xm4  -[slicer_col 0] $top3 4
    slicer_nfet xm5   [slicer_col 0] $top3 4
    slicer_nfet xm51 -[slicer_col 3] $top3 1.5
    slicer_nfet xm53  [slicer_col 3] $top3 1.5

    # Precharge, cross-coupled and latch pull-up pfets
    set row4 {
        0 2 xm6   xm7
        1 2 xm8   xm9
        2 2 xm10  xm11
        3 3 xm50  xm52
        4 4 xm54  xm56
        5 2 xm60a xm64a
        6 2 xm60b xm64b
        7 2 xm60c xm64c
        8 2 xm60d xm64d
        9 1 xm61  xm65
    }
    foreach {k w left right} $row4 {
        slicer_pfet $left  -[slicer_col $k] $base4 $w
        slicer_pfet $right  [slicer_col $k] $base4 $w
    }

    # ------------------------------------------------------------------------
    # Rails, taps and well
    # ------------------------------------------------------------------------

    rect metal1 0 0 $width 1.5
    rect psubdiff 0.3 0.25 [expr {$width - 0.3}] 1.25
    rect psubdiffcont 0.45 0.4 [expr {$width - 0.45}] 1.1
    rect viali 0.45 0.4 [expr {$width - 0.45}] 1.1

    set well_left [slicer_x -17.0]
    rect nwell $well_left 17.0 $width $height
    rect metal1 0 $rail $width $height
    rect nsubdiff [expr {$well_left + 0.4}] [expr {$rail + 0.25}] [expr {$width - 0.3}] [expr {$height - 0.25}]
    rect nsubdiffcont [expr {$well_left + 0.55}] [expr {$rail + 0.4}] [expr {$width - 0.45}] [expr {$height - 0.4}]
    rect viali [expr {$well_left + 0.55}] [expr {$rail + 0.4}] [expr {$width - 0.45}] [expr {$height - 0.4}]

    # Extra well tap over the pfets, where a tall ladder cell lifts the rail
    set tap_y [expr {$base4 + 4.5}]
    if {$rail - $tap_y > 1.0} {
        rect nsubdiff [expr {$well_left + 0.4}] $tap_y [expr {$width - 0.3}] [expr {$tap_y + 0.6}]
        rect nsubdiffcont [expr {$well_left + 0.55}] [expr {$tap_y + 0.15}] [expr {$width - 0.45}] [expr {$tap_y + 0.45}]
        rect locali [expr {$well_left + 0.47}] [expr {$tap_y + 0.15}] [expr {$width - 0.37}] [expr {$tap_y + 0.45}]
        foreach {k w left right} $row4 {
            foreach s {-1 1} {
                set x [slicer_x [slicer_strip [expr {$s * [slicer_col $k]}] -1]]
                rect viali [expr {$x - 0.085}] [expr {$tap_y + 0.215}] [expr {$x + 0.085}] [expr {$tap_y + 0.385}]
            }
        }
    }

    # Sources on the rails
    foreach {k w left right ground} $row1 {
        foreach s {-1 1} {
            set u [expr {$s * [slicer_col $k]}]
            foreach side $ground {
                slicer_tie [slicer_strip $u $side] 1.0 [expr {$top1 - $w + 0.1}]
            }
        }
    }
    foreach {k w left right} $row4 {
        foreach s {-1 1} {
            slicer_tie [slicer_strip [expr {$s * [slicer_col $k]}] -1] [expr {$base4 + $w - 0.1}] [expr {$rail + 0.5}]
        }
    }
    foreach s {-1 1} {
        slicer_dummy [expr {$s * [slicer_col 2]}] $top1
        slicer_dummy [expr {$s * [slicer_col 4]}] $top2
    }

    # ------------------------------------------------------------------------
    # Wiring of each half
    # ------------------------------------------------------------------------

    # Each half is drawn by u = s * distance. The own nets are those of the
    # left half's names (o1, x1, b1, s1, sr1, q) for s = -1.
    foreach s {-1 1} {
        set lvl_b [dict get $cross_b $s]
        set lvl_b_other [dict get $cross_b [expr {-$s}]]
        set lvl_q [dict get $cross_q $s]
        set lvl_q_other [dict get $cross_q [expr {-$s}]]
        set lvl_o [dict get $cross_o $s]
        set lvl_x [dict get $own_x $s]
        set c {}
        for {set k 0} {$k <= 10} {incr k} { lappend c [expr {$s * [slicer_col $k]}] }
        set inner {}
        set outer {}
        foreach u $c {
            lappend inner [slicer_strip $u 1]
            lappend outer [slicer_strip $u -1]
        }

        # Tail
        slicer_track $row1_a 0 [lindex $inner 1] [list [lindex $inner 0] [lindex $inner 1] [slicer_ch $s 1]]
        slicer_m1 [slicer_ch $s 1] $row1_a $row2_b
        slicer_track $row2_b 0 [lindex $inner 3] [list [lindex $inner 0] [lindex $inner 1] [lindex $inner 2] [lindex $inner 3] [slicer_ch $s 1]]

        # Clock gates
        slicer_track $row1_g 0 [lindex $c 1] [list [lindex $c 0] [lindex $c 1]]
        foreach k {0 1} { slicer_pad [lindex $c $k] $row1_g }
        slicer_track $row4_g 0 [lindex $c 2] [list [lindex $c 1] [lindex $c 2]]
        foreach k {1 2} { slicer_pad [lindex $c $k] $row4_g }

        # Cross-coupled pair: drains to the precharge pfets, gates on one line
        slicer_track $row3_a [lindex $inner 0] [slicer_ch $s 1] [list [lindex $inner 0] [slicer_ch $s 1]]
        slicer_m1 [slicer_ch $s 1] $row3_a $row4_b
        slicer_track $row4_b [lindex $inner 0] [lindex $inner 1] [list [lindex $inner 0] [slicer_ch $s 1] [lindex $inner 1]]
        foreach k {0 3} {
            set x [slicer_x [lindex $c $k]]
            rect metal1 [expr {$x - 0.13}] $row3_g [expr {$x + 0.13}] $row4_g
        }
        slicer_track $lvl_o [lindex $c 3] [expr {-[lindex $c 0]}] [list [slicer_ch $s 1] [lindex $c 3] [expr {-[lindex $c 0]}]]

        # Internal node: input drains, cross-coupled source, reset pfet
        slicer_track $row3_b [lindex $outer 0] [slicer_ch $s 2] [list [lindex $outer 0] [slicer_ch $s 2]]
        slicer_m1 [slicer_ch $s 2] $lvl_x $row4_a
        slicer_via [slicer_ch $s 2] $lvl_x
        slicer_track $row4_a [slicer_ch $s 2] [lindex $inner 2] [list [slicer_ch $s 2] [lindex $inner 2]]

        # First inverter, o to b, its gates on the line from row 3 to row 4
        slicer_track $row3_a [lindex $inner 3] [slicer_ch $s 4] [list [lindex $inner 3] [slicer_ch $s 4]]
        slicer_m1 [slicer_ch $s 4] $row1_g $row4_a
        slicer_track $row4_a [lindex $inner 3] [slicer_ch $s 4] [list [lindex $inner 3] [slicer_ch $s 4]]
        slicer_track $row3_b [lindex $outer 3] [slicer_ch $s 7] [list [lindex $outer 3] [slicer_ch $s 7]]

        # Second inverter, b to s
        slicer_pad [lindex $c 4] $row1_g
        slicer_track $row1_g [lindex $c 4] [slicer_ch $s 4] [list [lindex $c 4] [slicer_ch $s 4]]
        slicer_pad [lindex $c 4] $row4_g
        slicer_track $row4_g [lindex $c 4] [slicer_ch $s 4] [list [lindex $c 4] [slicer_ch $s 4]]
        slicer_track $row1_b [lindex $inner 4] [slicer_ch $s 5] [list [lindex $inner 4] [slicer_ch $s 5]]
        slicer_m1 [slicer_ch $s 5] $row1_b $row4_a
        slicer_track $row4_a [lindex $inner 4] [slicer_ch $s 5] [list [lindex $inner 4] [slicer_ch $s 5]]

        # Output stage gates from s
        foreach k {5 6} { slicer_pad [lindex $c $k] $row1_g }
        slicer_track $row1_g [slicer_ch $s 5] [lindex $c 6] [list [slicer_ch $s 5] [lindex $c 5] [lindex $c 6]]
        foreach k {5 6 7 8} { slicer_pad [lindex $c $k] $row4_g }
        slicer_track $row4_g [slicer_ch $s 5] [lindex $c 8] [list [slicer_ch $s 5] [lindex $c 5] [lindex $c 6] [lindex $c 7] [lindex $c 8]]

        # Stacked pull-down node
        slicer_track $row1_a [lindex $outer 5] [lindex $inner 8] \
            [list [lindex $outer 5] [lindex $outer 6] [lindex $inner 7] [lindex $inner 8]]

        # Output: drains, the far half's gates, the pin on the inner edge
        slicer_track $row1_b [lindex $outer 7] [lindex $outer 10] \
            [list [lindex $outer 7] [lindex $outer 8] [lindex $outer 9] [lindex $outer 10] [slicer_ch $s 9]]
        slicer_m1 [slicer_ch $s 9] $row1_b $row4_b
        slicer_track $row4_b [lindex $inner 5] [lindex $inner 9] \
            [list [lindex $inner 5] [lindex $inner 6] [lindex $inner 7] [lindex $inner 8] [lindex $inner 9] [slicer_ch $s 9]]
        slicer_track $lvl_q [slicer_ch -1 9] [expr {$edge - 0.16}] [list [slicer_ch $s 9] [expr {-[slicer_ch $s 8]}]]
        rect metal2 [expr {$width - 0.5}] [expr {$lvl_q - 0.2}] $width [expr {$lvl_q + 0.2}]

        # Far half's output on this half's keeper and stack gates
        foreach k {7 8} { slicer_pad [lindex $c $k] $row1_g }
        slicer_track $row1_g [lindex $c 7] [lindex $c 8] [list [lindex $c 7] [lindex $c 8] [slicer_ch $s 8]]
        slicer_m1 [slicer_ch $s 8] $row1_g $row4_h
        slicer_via [slicer_ch $s 8] $lvl_q_other
        slicer_stub [lindex $c 9] $row4_g $row4_h
        slicer_track $row4_h [slicer_ch $s 8] [lindex $c 9] [slicer_ch $s 8]

        # b to the far half's reset pull-downs, far b on this half's
        slicer_track $lvl_b [slicer_ch $s 4] [expr {-[slicer_ch $s 10]}] [list [slicer_ch $s 4] [expr {-[slicer_ch $s 10]}]]
        foreach k {9 10} { slicer_pad [lindex $c $k] $row1_g }
        slicer_track $row1_g [lindex $c 9] [lindex $c 10] [list [lindex $c 9] [lindex $c 10] [slicer_ch $s 10]]
        slicer_m1 [slicer_ch $s 10] $row1_g $lvl_b_other

        # Ground for the input row's dummy and the first pull-down
        slicer_m1 [slicer_ch $s 7] 0.75 $row3_b
        slicer_track $row2_a [lindex $outer 4] [slicer_ch $s 7] [list [lindex $outer 4] [slicer_ch $s 7]]
    }

    # ------------------------------------------------------------------------
    # Shared wiring
    # ------------------------------------------------------------------------

    # Clock: axis line from the tail gates to the pfet gates, fed from the pin
    slicer_m1 0 $row1_g $row4_g
    foreach y [list $row1_g $cross_clk $row4_g] { slicer_via 0 $y }
    set clk_u [expr {$edge - 0.7}]
    slicer_m2 $cross_clk 0 $clk_u
    rect metal2 [expr {[slicer_x $clk_u] - 0.2}] 0 [expr {[slicer_x $clk_u] + 0.2}] [expr {$cross_clk + 0.2}]

    # Input pair drains, ABBA: x1 on the lower track, x2 on the upper
    set c0 [slicer_col 0]
    set c1 [slicer_col 1]
    set c2 [slicer_col 2]
    set c3 [slicer_col 3]
    slicer_track $row2_c -[expr {$c3 + 0.22}] [expr {$c1 + 0.22}] \
        [list -[expr {$c3 + 0.22}] -[expr {$c2 + 0.22}] -[expr {$c1 + 0.22}] [expr {$c1 + 0.22}] -3.0]
    slicer_track $row2_a -[expr {$c1 + 0.22}] [expr {$c3 + 0.22}] \
        [list [expr {$c3 + 0.22}] [expr {$c2 + 0.22}] [expr {$c0 + 0.22}] -[expr {$c0 + 0.22}] 3.0]

    # Input gates from the top edge
    set drop [expr {$rail - 0.4}]
    foreach u [list -$c1 $c1] { slicer_stub $u $row2_g $row2_p }
    slicer_track $row2_p -4.5 $c1 -4.5
    foreach u [list -$c0 $c0] { slicer_stub $u $row2_g $row2_n }
    slicer_track $row2_n -$c0 4.5 4.5
    foreach {u level name} [list -4.5 $row2_p inp 4.5 $row2_n inn] {
        slicer_m1 $u $level $drop
        slicer_via $u $drop
        set x [slicer_x $u]
        rect metal2 [expr {$x - 0.2}] [expr {$drop - 0.2}] [expr {$x + 0.2}] $height
        pin $name metal2 [expr {$x - 0.2}] [expr {$height - 0.4}] [expr {$x + 0.2}] $height
    }

    # Trim pair gates
    foreach u [list -$c2 -$c3 $c2 $c3] { slicer_pad $u $row2_g }
    set aux1_u [expr {-$slicer_axis + $dac_w + 1.5}]
    slicer_track $row2_g $aux1_u -$c2 [list -$c3 -$c2]
    slicer_track $row2_g $c2 9.0 [list $c2 $c3 9.0]
    slicer_m1 9.0 $row2_g $cross_aux
    set aux2_u [expr {$aux1_u + 0.5}]
    slicer_track $cross_aux $aux2_u 9.0 [list $aux2_u 9.0]

    # Ladder cell: its supplies and trim outputs
    set dac_edge [expr {$dac_w}]
    set lines [list aux1 [expr {$dac_y + 2.25}] $aux1_u $row2_g \
                    aux2 [expr {$dac_y + 4.25}] $aux2_u $cross_aux \
                    vdd  [expr {$dac_y + 6.5}] [expr {$aux1_u - 0.5}] [expr {$height - 0.75}] \
                    vss  [expr {$dac_y + 8.5}] [expr {$aux1_u - 1.0}] 0.75]
    foreach {name y u end} $lines {
        rect metal2 [expr {$dac_edge - 0.5}] [expr {$y - 0.13}] [expr {[slicer_x $u] + 0.16}] [expr {$y + 0.13}]
        slicer_via $u $y
        slicer_m1 $u $y $end
        if {$name eq "aux1" || $name eq "aux2"} { slicer_via $u $end }
    }
    set names {trim0 trim1 trim2 trim3 trim4 trim5 thr0 thr1 thr2 thr3 thr4 thr5 thr6}
    for {set i 0} {$i < 13} {incr i} {
        set x0 [expr {1.0 + 2.0 * $i}]
        rect metal2 $x0 0 [expr {$x0 + 0.5}] [expr {$dac_y + 1.0}]
        pin [lindex $names $i] metal2 $x0 0 [expr {$x0 + 0.5}] [expr {$dac_y + 1.0}]
    }

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------

    pin vdd metal1 0 $rail $width $height
    pin vss metal1 0 0 $width 1.5
    set x [slicer_x $clk_u]
    pin clk metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4
    foreach {s name} {-1 q 1 qb} {
        set y [dict get $cross_q $s]
        pin $name metal2 [expr {$width - 0.5}] [expr {$y - 0.2}] $width [expr {$y + 0.2}]
    }
}

# ------------------------------------------------------------------------------
# Summer
# ------------------------------------------------------------------------------

proc summer {} {
    load summer
}

# ------------------------------------------------------------------------------
# Decision core
# ------------------------------------------------------------------------------

proc dcore {} {
    load dcore
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

foreach cell {slicer_dac slicer summer dcore} {
    $cell
    select top cell
    save $cell
}
foreach cell {slicer summer dcore} {
    load $cell
    gds write ../gds/$cell.gds
}
quit -noprompt
