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

proc slicer {} {
    load slicer
}

# ------------------------------------------------------------------------------
# Summer
# ------------------------------------------------------------------------------

# Rectangle with corners rounded to the 5 nm grid
proc summer_rect {layer x0 y0 x1 y1} {
    rect $layer [format %.3f $x0] [format %.3f $y0] [format %.3f $x1] [format %.3f $y1]
}

# Via1 centred at x y; metal1 is stretched along a vertical (v) or horizontal (h) wire
proc summer_via {x y {along v}} {
    if {$along eq "v"} {
        summer_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        summer_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    summer_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    summer_rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Horizontal metal2 line, 0.26 um high
proc summer_line {x0 x1 y} {
    summer_rect metal2 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
}

# Vertical metal1 wire, 0.23 um wide
proc summer_stub {x y0 y1} {
    summer_rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

# Vertical metal1 over a short gate's pad, as wide as the pad
proc summer_pad {x y0 y1} {
    summer_rect metal1 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] $y1
}

# Single-finger MOS centred at x y, gate contacted at both ends
proc summer_fet {name model x y w l} {
    if {$model eq "pfet"} {
        set width  [expr {$l + 0.94}]
        set height [expr {$w + 1.0}]
    } else {
        set width  [expr {$l + 0.58}]
        set height [expr {$w + 0.88}]
    }
    place $name sky130_fd_pr__${model}_01v8 [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
        [list w $w l $l nf 1 guard 0]

    # Short gates get gate pads below the metal1 minimum area, so both are lengthened outwards
    if {$l < 0.3} {
        set edge [expr {$w / 2 + ($model eq "pfet" ? 0.205 : 0.16)}]
        summer_rect metal1 [expr {$x - 0.145}] [expr {$y + $edge}] [expr {$x + 0.145}] [expr {$y + $edge + 0.31}]
        summer_rect metal1 [expr {$x - 0.145}] [expr {$y - $edge - 0.31}] [expr {$x + 0.145}] [expr {$y - $edge}]
    }
}

# Centre x of a device's source/drain strip (side -1 left, 1 right)
proc summer_strip {x l side} {
    return [expr {$x + $side * ($l / 2 + 0.145)}]
}

# Dummy shorted over its strips and gate pads, reaching down to y0
proc summer_dummy {x y w l y0} {
    summer_rect metal1 [expr {$x - $l / 2 - 0.26}] $y0 [expr {$x + $l / 2 + 0.26}] [expr {$y + $w / 2 + 0.39}]
}

# Substrate tap strip centred on y
proc summer_ptap {x0 x1 y} {
    summer_rect psd     $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    summer_rect psc     [expr {$x0 + 0.1}] [expr {$y - 0.085}] [expr {$x1 - 0.1}] [expr {$y + 0.085}]
    summer_rect locali  [expr {$x0 + 0.02}] [expr {$y - 0.085}] [expr {$x1 - 0.02}] [expr {$y + 0.085}]
    summer_rect mcon    [expr {$x0 + 0.15}] [expr {$y - 0.085}] [expr {$x1 - 0.15}] [expr {$y + 0.085}]
    summer_rect metal1  [expr {$x0 + 0.09}] [expr {$y - 0.145}] [expr {$x1 - 0.09}] [expr {$y + 0.145}]
}

proc summer {} {
    load summer

    # Floorplan
    set width  43.2
    set height 44.0
    set rail   1.6
    set top    [expr {$height - $rail}]

    # Trunks, left channel outside in, right channel mirrored
    set xVbn   16.5
    set xTapS  17.2
    set xVssA  17.9
    set xSdn   18.6
    set xInp   19.3
    set xSump  20.0
    set xc     30.115
    set xSumn  [expr {2 * $xc - $xSump}]
    set xInn   [expr {2 * $xc - $xInp}]
    set xSdp   [expr {2 * $xc - $xSdn}]
    set xVssR  [expr {2 * $xc - $xVssA}]

    # Row centres
    set yTail  {4.15 8.25 12.35 16.45}
    set yRes   20.6
    set yPair  24.8
    set yData  31.2
    set yLoad  38.6
    set yBit   {39.4 34.8 30.2 25.6 21.0}
    set yVbnPin 10.6

    # Rails
    summer_rect metal1 0 0 $width $rail
    summer_rect metal1 0 $top $width $height
    pin vss metal1 0 0 $width $rail
    pin vdd metal1 0 $top $width $height

    # ------------------------------------------------------------------
    # Load resistors: dummy, R1, R2, dummy
    # ------------------------------------------------------------------

    place XR12 sky130_fd_pr__res_high_po_1p41 [expr {$xc - 3.54}] [expr {$yLoad - 3.38}] \
        {l 2.6 nx 4 guard 0}
    foreach k {0 1 2 3} {
        set x [expr {$xc + ($k - 1.5) * 1.89}]
        summer_rect metal1 [expr {$x - 0.655}] [expr {$yLoad + 1.245}] [expr {$x + 0.655}] $top
        if {$k == 0 || $k == 3} {
            summer_rect metal1 [expr {$x - 0.655}] [expr {$yLoad - 3.35}] [expr {$x + 0.655}] $top
        }
    }
    set yOut [expr {$yLoad - 2.3}]
    foreach {x trunk} [list [expr {$xc - 0.945}] $xSump [expr {$xc + 0.945}] $xSumn] {
        summer_via $x $yOut
        summer_via $trunk $yOut
        summer_line [expr {min($x, $trunk) - 0.16}] [expr {max($x, $trunk) + 0.16}] $yOut
    }

    # ------------------------------------------------------------------
    # Data pair: dummy A B B A A B B A dummy, A = XM1, B = XM2
    # ------------------------------------------------------------------

    set pattern {D A B B A A B B A D}
    set lines [dict create sump 1.2 sdn 0.6 vss 0.0 sdp -0.6 sumn -1.2]
    set yInp [expr {$yData + 2.83}]
    set yInn [expr {$yData + 3.43}]
    summer_ptap [expr {$xc - 5.3}] [expr {$xc + 5.3}] [expr {$yData - 3.045}]
    for {set k 0} {$k < 10} {incr k} {
        set x [expr {$xc + $k - 4.5}]
        set kind [lindex $pattern $k]
        summer_fet XD$k nfet $x $yData 4 0.15
        if {$kind eq "D"} {
            summer_dummy $x $yData 4 0.15 [expr {$yData - 3.045}]
            summer_via $x $yData
            continue
        }
        if {$kind eq "A"} {
            set nets {sumn sdp}
            set yGate $yInp
        } else {
            set nets {sump sdn}
            set yGate $yInn
        }

        # Drains face outwards in each half
        set side [expr {$k < 5 ? -1 : 1}]
        summer_via [summer_strip $x 0.15 $side] [expr {$yData + [dict get $lines [lindex $nets 0]]}]
        summer_via [summer_strip $x 0.15 [expr {-$side}]] [expr {$yData + [dict get $lines [lindex $nets 1]]}]
        summer_pad $x [expr {$yData + 2.16}] [expr {$yGate + 0.16}]
        summer_via $x $yGate
    }
    set xFirst [expr {$xc - 3.5}]
    set xLast  [expr {$xc + 3.5}]
    summer_line [expr {$xSump - 0.16}] [expr {$xLast - 0.5}] [expr {$yData + 1.2}]
    summer_line [expr {$xSdn - 0.16}] [expr {$xLast - 0.5}] [expr {$yData + 0.6}]
    summer_line [expr {$xVssA - 0.16}] [expr {$xVssR + 0.16}] $yData
    summer_line [expr {$xFirst - 0.5}] [expr {$xSdp + 0.16}] [expr {$yData - 0.6}]
    summer_line [expr {$xFirst - 0.5}] [expr {$xSumn + 0.16}] [expr {$yData - 1.2}]
    foreach {trunk dy} [list $xSump 1.2 $xSdn 0.6 $xVssA 0 $xVssR 0 $xSdp -0.6 $xSumn -1.2] {
        summer_via $trunk [expr {$yData + $dy}]
    }

    # Inputs from the top edge
    summer_line [expr {$xInp - 0.2}] [expr {$xLast + 0.2}] $yInp
    summer_line [expr {$xFirst + 0.8}] [expr {$xInn + 0.2}] $yInn
    summer_rect metal2 [expr {$xInp - 0.2}] [expr {$yInp - 0.13}] [expr {$xInp + 0.2}] $height
    summer_rect metal2 [expr {$xInn - 0.2}] [expr {$yInn - 0.13}] [expr {$xInn + 0.2}] $height
    pin inp metal2 [expr {$xInp - 0.2}] [expr {$height - 0.4}] [expr {$xInp + 0.2}] $height
    pin inn metal2 [expr {$xInn - 0.2}] [expr {$height - 0.4}] [expr {$xInn + 0.2}] $height

    # ------------------------------------------------------------------
    # Tap pair: dummy, XM5, XM6, dummy
    # ------------------------------------------------------------------

    set yTapp [expr {$yPair + 1.73}]
    set yTapn [expr {$yPair + 2.33}]
    summer_ptap [expr {$xc - 2.3}] [expr {$xc + 2.3}] [expr {$yPair - 2.045}]
    foreach k {0 1 2 3} {
        set x [expr {$xc + $k - 1.5}]
        summer_fet XP$k nfet $x $yPair 2 0.15
    }
    foreach x [list [expr {$xc - 1.5}] [expr {$xc + 1.5}]] {
        summer_dummy $x $yPair 2 0.15 [expr {$yPair - 2.045}]
        summer_via $x $yPair
    }
    set xM5 [expr {$xc - 0.5}]
    set xM6 [expr {$xc + 0.5}]
    summer_via [summer_strip $xM5 0.15 -1] [expr {$yPair + 0.5}]
    summer_via [summer_strip $xM6 0.15 1] [expr {$yPair + 0.5}]
    summer_via [summer_strip $xM5 0.15 1] [expr {$yPair - 0.5}]
    summer_via [summer_strip $xM6 0.15 -1] [expr {$yPair - 0.5}]
    summer_pad $xM5 [expr {$yPair + 1.16}] [expr {$yTapp + 0.16}]
    summer_pad $xM6 [expr {$yPair + 1.16}] [expr {$yTapn + 0.16}]
    summer_via $xM5 $yTapp
    summer_via $xM6 $yTapn
    summer_line [expr {$xSump - 0.16}] [expr {$xM5 - 0.06}] [expr {$yPair + 0.5}]
    summer_line [expr {$xM6 + 0.06}] [expr {$xSumn + 0.16}] [expr {$yPair + 0.5}]
    summer_line [expr {$xTapS - 0.16}] [expr {$xM6 - 0.06}] [expr {$yPair - 0.5}]
    summer_line [expr {$xVssA - 0.16}] [expr {$xVssR + 0.16}] $yPair
    foreach {trunk dy} [list $xSump 0.5 $xSumn 0.5 $xTapS -0.5 $xVssA 0 $xVssR 0] {
        summer_via $trunk [expr {$yPair + $dy}]
    }

    # Tap inputs from the right edge, both drawn across the whole pair
    foreach {name y} [list tapp $yTapp tapn $yTapn] {
        summer_line [expr {$xc - 2.2}] $width $y
        summer_rect metal2 [expr {$width - 0.6}] [expr {$y - 0.2}] $width [expr {$y + 0.2}]
        pin $name metal2 [expr {$width - 0.6}] [expr {$y - 0.2}] $width [expr {$y + 0.2}]
    }

    # ------------------------------------------------------------------
    # Degeneration resistor, turned to lie between the trunks
    # ------------------------------------------------------------------

    place XR3 sky130_fd_pr__res_high_po_1p41 [expr {$xc - 6.88}] [expr {$yRes - 0.705}] {l 9.6 guard 0}
    select cell XR3
    clockwise 90
    select clear
    foreach {x trunk} [list [expr {$xc - 5.8}] $xSdn [expr {$xc + 5.8}] $xSdp] {
        summer_via $x $yRes
        summer_via $trunk $yRes
        summer_line [expr {min($x, $trunk) - 0.16}] [expr {max($x, $trunk) + 0.16}] $yRes
    }

    # ------------------------------------------------------------------
    # Tails: XM3 and XM4 as 48 unit fingers in a checkerboard
    # ------------------------------------------------------------------

    set x0 21.34
    foreach y $yTail {
        summer_ptap [expr {$x0 - 0.7}] [expr {$x0 + 13 * 1.35 + 0.7}] [expr {$y - 2.045}]
    }
    summer_ptap [expr {$x0 - 0.7}] [expr {$x0 + 13 * 1.35 + 0.7}] [expr {[lindex $yTail end] + 2.045}]
    set row 0
    foreach y $yTail {
        for {set s 0} {$s < 14} {incr s} {
            set x [expr {$x0 + 1.35 * $s}]
            summer_fet XT${row}_$s nfet $x $y 2 0.5
            if {$s == 0 || $s == 13} {
                summer_dummy $x $y 2 0.5 [expr {$y - 2.045}]
                summer_rect metal1 [expr {$x - 0.51}] $y [expr {$x + 0.51}] [expr {$y + 2.045}]
                summer_via $x [expr {$y - 0.6}]
                continue
            }
            set dy [expr {($row + $s) % 2 ? 0.6 : 0.0}]
            summer_via [summer_strip $x 0.5 -1] [expr {$y + $dy}]
            summer_via [summer_strip $x 0.5 1] [expr {$y - 0.6}]
        }

        # Gate bar to the bias trunk
        set xGate [expr {$x0 + 1.35}]
        summer_rect metal1 [expr {$xGate - 0.23}] [expr {$y + 1.16}] [expr {$x0 + 12 * 1.35 + 0.23}] [expr {$y + 1.39}]
        summer_via $xGate [expr {$y + 1.275}] h
        summer_via $xVbn [expr {$y + 1.275}]
        summer_line [expr {$xVbn - 0.16}] [expr {$xGate + 0.16}] [expr {$y + 1.275}]

        summer_line [expr {$xSdn - 0.16}] [expr {$x0 + 12 * 1.35 + 0.6}] [expr {$y + 0.6}]
        summer_line [expr {$x0 + 1.35 - 0.6}] [expr {$xSdp + 0.16}] $y
        summer_line [expr {$xVssA - 0.16}] [expr {$xVssR + 0.16}] [expr {$y - 0.6}]
        foreach {trunk dy} [list $xSdn 0.6 $xSdp 0 $xVssA -0.6 $xVssR -0.6] {
            summer_via $trunk [expr {$y + $dy}]
        }
        incr row
    }

    # ------------------------------------------------------------------
    # Tap DAC: one switch row and one row of unit slots per bit
    # ------------------------------------------------------------------

    # Unit slots (dummy, or source/drain nets of one unit) for each bit
    set slots {
        {D {tap_s s0a} {s0a s0b} {s0b s0c} {s0c vss} D}
        {D D {tap_s s1} {s1 vss} D D}
        {D D {tap_s vss} D D D}
        {D D {tap_s vss} {vss tap_s} D D}
        {D {tap_s vss} {vss tap_s} {tap_s vss} {vss tap_s} D}
    }
    set xM21 1.2
    set xM20 2.5
    set xM23 4.3
    set xM22 5.6
    set xM24 6.7
    set xUnit 8.4
    set xWell0 [expr {$xM20 - 0.545}]
    set xWell1 [expr {$xM23 + 0.545}]
    set yLow  [expr {[lindex $yBit end] - 1.6}]
    set yWell0 [expr {[lindex $yBit end] - 0.9}]
    set yWell1 [expr {[lindex $yBit 0] + 0.9}]

    # Shared well and its tap column
    summer_rect nwell $xWell0 [expr {[lindex $yBit end] - 1.1}] $xWell1 [expr {[lindex $yBit 0] + 1.1}]
    summer_rect nsd    3.165 $yWell0 3.575 $yWell1
    summer_rect nsc    3.285 [expr {$yWell0 + 0.12}] 3.455 [expr {$yWell1 - 0.12}]
    summer_rect locali 3.285 [expr {$yWell0 + 0.04}] 3.455 [expr {$yWell1 - 0.04}]
    summer_rect mcon   3.285 [expr {$yWell0 + 0.12}] 3.455 [expr {$yWell1 - 0.12}]
    summer_rect metal1 3.225 $yLow 3.515 $top

    set bit 0
    foreach y $yBit units $slots {
        set yTap  [expr {$y + 1.23}]
        set yTapb [expr {$y + 1.73}]
        set yBias [expr {$y + 2.23}]
        set yGate [expr {$y - 0.79}]
        set yTie  [expr {$y - 1.4}]

        # Inverter, pass pair and pull-down
        summer_fet XS${bit}_21 nfet $xM21 $y 0.42 0.15
        summer_fet XS${bit}_20 pfet $xM20 $y 0.84 0.15
        summer_fet XS${bit}_23 pfet $xM23 $y 0.42 0.15
        summer_fet XS${bit}_22 nfet $xM22 $y 0.42 0.15
        summer_fet XS${bit}_24 nfet $xM24 $y 0.42 0.15

        # Ties to the rails
        summer_ptap 0.4 1.6 $yTie
        summer_ptap 5.2 [expr {$xUnit + 5 * 1.35 + 0.75}] $yTie
        summer_via 1.2 $yTie h
        summer_via 5.6 $yTie h
        summer_line 1.04 5.76 $yTie
        summer_stub 0.75 [expr {$yTie + 0.1}] [expr {$y + 0.21}]
        summer_stub 7.15 [expr {$yTie + 0.1}] [expr {$y + 0.21}]
        summer_rect metal1 [expr {$xM20 + 0.335}] [expr {$y - 0.42}] 3.225 [expr {$y + 0.42}]

        # Jumpers between neighbouring strips
        summer_rect metal1 [expr {$xM21 + 0.335}] [expr {$y - 0.21}] [expr {$xM20 - 0.335}] [expr {$y + 0.21}]
        summer_rect metal1 [expr {$xM23 + 0.335}] [expr {$y - 0.21}] [expr {$xM22 - 0.335}] [expr {$y + 0.21}]
        summer_rect metal1 [expr {$xM22 + 0.335}] [expr {$y - 0.21}] [expr {$xM24 - 0.335}] [expr {$y + 0.21}]

        # Tap input to three gates
        summer_pad $xM21 [expr {$y + 0.37}] [expr {$yTap + 0.16}]
        summer_pad $xM20 [expr {$y + 0.625}] [expr {$yTap + 0.16}]
        summer_pad $xM22 [expr {$y + 0.37}] [expr {$yTap + 0.16}]
        foreach x [list $xM21 $xM20 $xM22] { summer_via $x $yTap }
        summer_line 0 [expr {$xM22 + 0.3}] $yTap
        summer_rect metal2 0 [expr {$yTap - 0.2}] 0.6 [expr {$yTap + 0.2}]
        pin tap$bit metal2 0 [expr {$yTap - 0.2}] 0.6 [expr {$yTap + 0.2}]

        # Inverted tap to the other two gates
        summer_stub 1.85 [expr {$y - 0.21}] [expr {$yTapb + 0.16}]
        summer_pad $xM23 [expr {$y + 0.415}] [expr {$yTapb + 0.16}]
        summer_pad $xM24 [expr {$y + 0.37}] [expr {$yTapb + 0.16}]
        foreach x [list 1.85 $xM23 $xM24] { summer_via $x $yTapb }
        summer_line 1.65 [expr {$xM24 + 0.2}] $yTapb

        # Bias in
        summer_stub 4.95 [expr {$y - 0.21}] [expr {$yBias + 0.16}]
        summer_via 4.95 $yBias
        summer_via $xVbn $yBias
        summer_line 4.79 [expr {$xVbn + 0.16}] $yBias

        # Gate line to the unit slots
        summer_stub 3.85 [expr {$yGate - 0.16}] [expr {$y + 0.21}]
        summer_stub 6.15 [expr {$yGate - 0.16}] [expr {$y + 0.21}]
        summer_via 3.85 $yGate
        summer_via 6.15 $yGate
        set xEnd 6.15

        # Unit slots
        for {set k 0} {$k < 6} {incr k} {
            set x [expr {$xUnit + 1.35 * $k}]
            set nets [lindex $units $k]
            summer_fet XU${bit}_$k nfet $x $y 1 0.5
            if {$nets eq "D"} {
                summer_dummy $x $y 1 0.5 [expr {$yTie + 0.1}]
                summer_via $x [expr {$y - 0.31}]
                continue
            }
            summer_rect metal1 [expr {$x - 0.23}] [expr {$yGate - 0.13}] [expr {$x + 0.23}] [expr {$y - 0.66}]
            summer_rect via1   [expr {$x - 0.13}] [expr {$yGate - 0.13}] [expr {$x + 0.13}] [expr {$yGate + 0.13}]
            set xEnd $x
            foreach side {-1 1} net $nets {
                set xs [summer_strip $x 0.5 $side]
                if {$net eq "tap_s"} {
                    summer_via $xs [expr {$y + 0.31}]
                } elseif {$net eq "vss"} {
                    summer_via $xs [expr {$y - 0.31}]
                } elseif {$side == 1} {
                    summer_rect metal1 [expr {$x + 0.51}] [expr {$y - 0.5}] [expr {$x + 0.84}] [expr {$y + 0.5}]
                }
            }
        }
        summer_line 3.69 [expr {$xEnd + 0.23}] $yGate

        summer_line [expr {$xUnit - 0.6}] [expr {$xTapS + 0.16}] [expr {$y + 0.31}]
        summer_line [expr {$xUnit - 0.6}] [expr {$xVssA + 0.16}] [expr {$y - 0.31}]
        summer_via $xTapS [expr {$y + 0.31}]
        summer_via $xVssA [expr {$y - 0.31}]
        incr bit
    }

    # Bias input
    summer_rect metal2 0 [expr {$yVbnPin - 0.2}] [expr {$xVbn + 0.16}] [expr {$yVbnPin + 0.2}]
    summer_via $xVbn $yVbnPin
    pin vbn metal2 0 [expr {$yVbnPin - 0.2}] 0.6 [expr {$yVbnPin + 0.2}]

    # ------------------------------------------------------------------
    # Trunks and outputs
    # ------------------------------------------------------------------

    set yLowTail [lindex $yTail 0]
    foreach {x y0 y1} [list \
        $xVssA $rail                       [expr {[lindex $yBit 0] - 0.11}] \
        $xVssR $rail                       [expr {$yData + 0.2}] \
        $xTapS [expr {[lindex $yBit end] + 0.1}] [expr {[lindex $yBit 0] + 0.51}] \
        $xVbn  [expr {$yLowTail + 1.075}]  [expr {[lindex $yBit 0] + 2.43}] \
        $xSdn  [expr {$yLowTail + 0.4}]    [expr {$yData + 0.8}] \
        $xSdp  [expr {$yLowTail - 0.2}]    [expr {$yData - 0.4}] \
        $xSump 1.9                         [expr {$yOut + 0.2}] \
        $xSumn 1.9                         [expr {$yOut + 0.2}]] {
        summer_rect metal1 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    }
    foreach {name x} [list sump $xSump sumn $xSumn] {
        summer_via $x 2.1
        summer_rect metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 2.26
        pin $name metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4
    }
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
