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

# A port label on metal, numbered in the order drawn; the level above reads
# its place from ::pins(CELL,NAME)
proc pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
    set ::pins([cellname list self],$name) [list $x0 $y0 $x1 $y1]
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

proc summer {} {
    load summer
}

# ------------------------------------------------------------------------------
# Decision core
# ------------------------------------------------------------------------------

# Core geometry (um): gap between the halves, band between the rows
set core(gap)    14.0
set core(band)   14.0
set core(bottom)  8.0
set core(wire)    0.5

# Vertical tracks in the gap, distance from the axis: the source side of a
# tap route (its own slicer) and the destination side (the other summer)
set core(source) {tapp 0.75 tapn 3.75}
set core(dest)   {tapp 2.25 tapn 5.25}

# Bounding box of a cell in um
proc dcore_bbox {cell} {
    load $cell
    select top cell
    return [lmap value [box values] {expr {$value / 200.0}}]
}

# A rectangle of the left half, or of its mirror image for side 1
proc dcore_rect {side layer x0 y0 x1 y1} {
    if {$side} { lassign [list [expr {-$x1}] [expr {-$x0}]] x0 x1 }
    rect $layer $x0 $y0 $x1 $y1
}

# Via stack between two metals at a point, with square pads
proc dcore_via {side x y from to} {
    set cuts {1 via1 2 via2 3 via3}
    set half 0.35
    for {set level $from} {$level <= $to} {incr level} {
        dcore_rect $side metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$level < $to} {
            dcore_rect $side [dict get $cuts $level] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# Wires of the left half (or the mirror), horizontal and vertical, centred on the line
proc dcore_hwire {side layer x0 x1 y} {
    set w [expr {$::core(wire) / 2}]
    dcore_rect $side $layer [expr {min($x0, $x1) - $w}] [expr {$y - $w}] [expr {max($x0, $x1) + $w}] [expr {$y + $w}]
}
proc dcore_vwire {side layer x y0 y1} {
    set w [expr {$::core(wire) / 2}]
    dcore_rect $side $layer [expr {$x - $w}] [expr {min($y0, $y1) - $w}] [expr {$x + $w}] [expr {max($y0, $y1) + $w}]
}

# Centre of a leaf pin in the core, for the left-hand instance
proc dcore_pin {cell name} {
    lassign $::pins($cell,$name) x0 y0 x1 y1
    lassign $::place($cell) dx dy
    return [list [expr {($x0 + $x1) / 2 + $dx}] [expr {($y0 + $y1) / 2 + $dy}]]
}

# Pin box of a leaf in the core, for the left-hand instance
proc dcore_pinbox {cell name} {
    lassign $::pins($cell,$name) x0 y0 x1 y1
    lassign $::place($cell) dx dy
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc dcore {} {
    global core
    set edge [expr {$core(gap) / 2}]

    # Rows: slicers below, summers above, each half's inner edge on the gap
    lassign [dcore_bbox slicer] sx0 sy0 sx1 sy1
    lassign [dcore_bbox summer] ux0 uy0 ux1 uy1
    set slicer_y $core(bottom)
    set summer_y [expr {$slicer_y + $sy1 - $sy0 + $core(band)}]
    set ::place(slicer) [list [expr {-$edge - $sx1}] [expr {$slicer_y - $sy0}]]
    set ::place(summer) [list [expr {-$edge - $ux1}] [expr {$summer_y - $uy0}]]
    set summer_top [expr {$summer_y + $uy1 - $uy0}]
    set outer [expr {$edge + max($sx1 - $sx0, $ux1 - $ux0)}]

    load dcore
    foreach {cell side name} {slicer 0 x_slice_de slicer 1 x_slice_do summer 0 x_sum_e summer 1 x_sum_o} {
        lassign $::place($cell) dx dy
        lassign [dcore_bbox $cell] x0 y0 x1 y1
        load dcore
        box 0um 0um 0um 0um
        getcell $cell
        if {$side} {
            sideways
            move to ${edge}um [expr {$dy + $y0}]um
        } else {
            move to [expr {$dx + $x0}]um [expr {$dy + $y0}]um
        }
        identify $name
    }

    foreach side {0 1} {
        set half [lindex {e o} $side]

        # Summer outputs down to the slicer inputs, two tracks in the band
        set track [expr {$slicer_y + $sy1 - $sy0}]
        foreach {out in step port} [list sump inp 9.0 sum_${half}p sumn inn 5.0 sum_${half}n] {
            lassign [dcore_pin summer $out] xo yo
            lassign [dcore_pin slicer $in] xi yi
            set y [expr {$track + $step}]
            dcore_vwire $side metal2 $xo $yo $y
            dcore_vwire $side metal2 $xi $yi $y
            dcore_via $side $xo $y 2 3
            dcore_via $side $xi $y 2 3
            dcore_hwire $side metal3 $xo $xi $y
            set x [expr {($xo + $xi) / 2}]
            if {$side} { set x [expr {-$x}] }
            pin $port metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }

        # First-tap routes: own slicer out, across the gap, into the other summer
        set level 0
        foreach {q tap} {q tapp qb tapn} {
            lassign [dcore_pin slicer $q] xq yq
            lassign [dcore_pin summer $tap] xt yt
            set source [expr {-[dict get $core(source) $tap]}]
            set dest   [dict get $core(dest) $tap]
            set y [expr {$track + 2.0 + 1.5 * (2 * $level + $side)}]
            dcore_hwire $side metal2 $xq $source $yq
            dcore_via   $side $source $yq 2 4
            dcore_vwire $side metal4 $source $yq $y
            dcore_via   $side $source $y 3 4
            dcore_hwire $side metal3 $source $dest $y
            dcore_via   $side $dest $y 3 4
            dcore_vwire $side metal4 $dest $y $yt
            dcore_via   $side $dest $yt 2 4
            dcore_hwire $side metal2 $dest [expr {-$xt}] $yt
            set x [expr {$side ? $edge - 1.0 : 1.0 - $edge}]
            pin [expr {$q eq "q" ? "d_$half" : "d_${half}b"}] metal2 [expr {$x - 0.2}] [expr {$yq - 0.2}] [expr {$x + 0.2}] [expr {$yq + 0.2}]
            incr level
        }

        # Summer code lines and bias: out past the straps, up to tracks across the core
        foreach {name k} {inp 0 inn 1 tap0 2 tap1 3 tap2 4 tap3 5 tap4 6 vbn 7} {
            set y [expr {$summer_top + 2.0 + 1.5 * $k}]
            lassign [dcore_pin summer $name] xp yp
            if {$k < 2} {
                dcore_vwire $side metal2 $xp $yp $y
                dcore_via   $side $xp $y 2 3
                dcore_hwire 0 metal3 $xp [expr {-$xp}] $y
                set xl $xp
            } else {
                set x [expr {-$outer - 4.0 - 1.5 * ($k - 2)}]
                dcore_via   $side $xp $yp 2 3
                dcore_hwire $side metal3 $xp $x $yp
                dcore_via   $side $x $yp 2 3
                dcore_vwire $side metal2 $x $yp $y
                dcore_via   $side $x $y 2 3
                dcore_hwire 0 metal3 $x [expr {-$x}] $y
                set xl $x
            }
            if {!$side} {
                pin $name metal3 [expr {$xl - 0.2}] [expr {$y - 0.2}] [expr {$xl + 0.2}] [expr {$y + 0.2}]
            }
        }

        # Supplies: rails out to straps beside the half, and across the gap
        set vss_x [expr {-$outer - 1.0}]
        set vdd_x [expr {-$outer - 2.5}]
        set tie_y 3.75
        foreach {cell rail} {slicer vdd slicer vss summer vdd summer vss} {
            lassign [dcore_pinbox $cell $rail] x0 y0 x1 y1
            lassign [dcore_bbox $cell] bx0 by0 bx1 by1
            load dcore
            set x [set ${rail}_x]
            set inner [expr {-$edge - ($bx1 - $bx0)}]
            dcore_rect $side metal1 [expr {$x - 0.5}] $y0 [expr {$inner + 0.5}] $y1
            dcore_rect 0 metal1 [expr {-$edge - 0.5}] $y0 [expr {$edge + 0.5}] $y1
            dcore_rect $side via1 [expr {$x - 0.3}] [expr {$y0 + 0.1}] [expr {$x + 0.3}] [expr {$y1 - 0.1}]
        }
        dcore_rect $side metal2 [expr {$vss_x - 0.5}] [expr {$tie_y - 0.75}] [expr {$vss_x + 0.5}] $summer_top
        dcore_rect $side metal2 [expr {$vdd_x - 0.5}] [lindex [dcore_pinbox slicer vdd] 1] [expr {$vdd_x + 0.5}] $summer_top
        dcore_rect $side metal1 [expr {$vss_x - 0.5}] [expr {$tie_y - 0.75}] [expr {$edge + 0.5}] [expr {$tie_y + 0.75}]
        dcore_rect $side via1 [expr {$vss_x - 0.3}] [expr {$tie_y - 0.6}] [expr {$vss_x + 0.3}] [expr {$tie_y + 0.6}]
        if {!$side} {
            pin vdd metal2 [expr {$vdd_x - 0.5}] [expr {$summer_top - 1.0}] [expr {$vdd_x + 0.5}] $summer_top
            pin vss metal2 [expr {$vss_x - 0.5}] [expr {$summer_top - 1.0}] [expr {$vss_x + 0.5}] $summer_top
        }

        # Clock, trims and the tied threshold code, down past the tie strap
        foreach name {clk trim0 trim1 trim2 trim3 trim4 trim5 thr0 thr1 thr2 thr3 thr4 thr5 thr6} {
            lassign [dcore_pin slicer $name] xp yp
            if {[string match thr* $name]} {
                dcore_vwire $side metal2 $xp $yp $tie_y
                dcore_rect  $side via1 [expr {$xp - 0.15}] [expr {$tie_y - 0.15}] [expr {$xp + 0.15}] [expr {$tie_y + 0.15}]
                continue
            }
            dcore_vwire $side metal2 $xp $yp 0.5
            set port [expr {$name eq "clk" ? "clk_$half" : "trim_d${half}[string index $name end]"}]
            set x [expr {$side ? -$xp : $xp}]
            pin $port metal2 [expr {$x - 0.2}] 0.3 [expr {$x + 0.2}] 0.7
        }
    }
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
