# ==============================================================================
# dcore.tcl   decision core layout: summers, data slicers, tap routes
# ==============================================================================

# Run headless from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dcore.tcl
# Cells go to build/mag, the core's stream to build/gds.

drc off
snap internal
file mkdir build/mag build/gds
cd build/mag

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# Rectangle by corners in um, rounded to 1 nm so that float error never
# reaches Magic as an off-grid corner
proc rect {layer x0 y0 x1 y1} {
    box {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.3fum $value}]
    paint $layer
}

# Wires centred on a line, each end carried on past its point by extend
proc hwire {layer x0 x1 y width {extend 0}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $extend}] [expr {$y - $half}] [expr {max($x0, $x1) + $extend}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 width {extend 0}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $extend}] [expr {$x + $half}] [expr {max($y0, $y1) + $extend}]
}

# Rectangle centred at x y, of half sizes {dx dy} or one half size
proc pad {layer x y half} {
    lassign $half dx dy
    if {$dy eq ""} { set dy $dx }
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Via stack from metal FROM up to metal TO, centred at x y. Pads lists the
# half sizes of the metal pads from the lowest up, each {dx dy} or one
# number for a square, and cuts those of the cuts; the last entry of a list
# serves every level above it. The default suits metal1 running vertically
# and metal2 horizontally.
proc via {x y {from 1} {to 2} {pads {{0.13 0.16} {0.16 0.13}}} {cuts 0.13}} {
    for {set level $from} {$level <= $to} {incr level} {
        set index [expr {$level - $from}]
        pad metal$level $x $y [lindex $pads [expr {min($index, [llength $pads] - 1)}]]
        if {$level < $to} {
            pad via$level $x $y [lindex $cuts [expr {min($index, [llength $cuts] - 1)}]]
        }
    }
}

# Substrate or well tap on metal1, centred at x y
proc tap {diffusion contact x y} {
    pad $diffusion $x $y 0.205
    pad $contact   $x $y 0.085
    pad locali     $x $y {0.085 0.165}
    pad viali      $x $y 0.085
    pad metal1     $x $y 0.145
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
# Slicer trim and threshold converters
# ------------------------------------------------------------------------------

# Metal1 runs vertically and metal2 horizontally throughout, so wires of the
# two directions cross freely. The leg inverters sit along the bottom under
# a channel of metal2 tracks, and the four R-2R ladders stand in one row of
# res_high_po units above it. The series strings to the aux gates (sign
# legs, gate resistors and dividers) stand in a second row above the
# slicer's vdd rail, with a channel of their own that metal3 risers feed. A
# unit of length L stands L + 4.16 um tall, with 2.105 um metal1 heads
# 0.03 um in from its ends.

set slicer_dac_pitch  0.83
set slicer_dac_unit   38.5
set slicer_dac_track  0.5
set slicer_dac_slot   2.0

# Nets that the inverters and the ladders both reach. An inverter rises only
# to a net's L track and a ladder drops only to its H track, so no riser
# meets a drop; a jumper at the right joins the two.
set slicer_dac_legs {
    thr0 thr1 thr2 thr3 thr4 thr5 thrb0 thrb1 thrb2 thrb3 thrb4 thrb5
    trim0 trim1 trim2 trim3 trim4 trim_leg0 trim_leg1 trim_leg2 trim_leg3 trim_leg4
}

# Nets carried up to the strings: the sign legs from L tracks, the ladder
# outputs and the supplies and aux gates from H tracks
set slicer_dac_risers {
    L:thr6 L:thr_leg6 L:trim5 L:trim_leg5
    H:thr_node5 H:cmp_node5 H:trim_node4 H:trim2_node4
    H:vdd H:vss H:aux1 H:aux2
}

# Track order of each channel, lowest first
set slicer_dac_channels [dict create lower {} upper {}]
foreach net [concat $slicer_dac_legs {thr6 thr_leg6 trim5 trim_leg5}] {
    dict lappend slicer_dac_channels lower L:$net
}
foreach net [concat $slicer_dac_legs {thr_node5 cmp_node5 trim_node4 trim2_node4 aux1 aux2 vdd vss}] {
    dict lappend slicer_dac_channels lower H:$net
}
foreach riser $slicer_dac_risers {
    dict lappend slicer_dac_channels upper U:[string range $riser 2 end]
}

# Height of a track, named CHANNEL-LETTER:NET
proc slicer_dac_track_y {track} {
    global slicer_dac_channels slicer_dac_base slicer_dac_track
    set channel [expr {[string index $track 0] eq "U" ? "upper" : "lower"}]
    set index [lsearch -exact [dict get $slicer_dac_channels $channel] $track]
    if {$index < 0} { error "slicer_dac: no track $track" }
    return [expr {[dict get $slicer_dac_base $channel] + $slicer_dac_track * $index}]
}

# Metal1 drop from y to a track
proc slicer_dac_drop {track x y} {
    global slicer_dac_ends
    set level [slicer_dac_track_y $track]
    vwire metal1 $x $y $level 0.25
    via $x $level 1 2 0.16
    dict lappend slicer_dac_ends $track $x
}

# Row of res_high_po units from x, returns the column centres
proc slicer_dac_units {name x count} {
    global slicer_dac_pitch slicer_dac_row slicer_dac_unit
    place $name sky130_fd_pr__res_high_po_0p35 $x $slicer_dac_row [list l $slicer_dac_unit nx $count guard 0]
    set columns {}
    for {set i 0} {$i < $count} {incr i} {
        lappend columns [expr {$x + 0.175 + $slicer_dac_pitch * $i}]
    }
    return $columns
}

# Metal1 strap between two unit ends, at the bottom or the top of the row
proc slicer_dac_strap {x0 x1 end} {
    global slicer_dac_row slicer_dac_unit
    if {$end eq "bottom"} {
        set y0 [expr {$slicer_dac_row + 0.03}]
    } else {
        set y0 [expr {$slicer_dac_row + $slicer_dac_unit + 4.16 - 2.135}]
    }
    rect metal1 [expr {$x0 - 0.125}] $y0 [expr {$x1 + 0.125}] [expr {$y0 + 2.105}]
}

# Units in series from column first to last. The first end is left at the
# bottom, and so is the last where the count of units is even.
proc slicer_dac_series {columns first last} {
    for {set i $first} {$i < $last} {incr i} {
        set end [expr {($i - $first) % 2 ? "bottom" : "top"}]
        slicer_dac_strap [lindex $columns $i] [lindex $columns [expr {$i + 1}]] $end
    }
}

# Dummy unit shorted end to end and strapped to its neighbour
proc slicer_dac_dummy {columns dummy neighbour} {
    global slicer_dac_row slicer_dac_unit
    set x [lindex $columns $dummy]
    vwire metal1 $x [expr {$slicer_dac_row + 0.03}] [expr {$slicer_dac_row + $slicer_dac_unit + 4.13}] 0.25
    set pair [lsort -real [list $x [lindex $columns $neighbour]]]
    slicer_dac_strap [lindex $pair 0] [lindex $pair 1] bottom
}

# Upper end of a unit brought down to the right of its column, clear of the
# via on its lower end's drop, then dropped
proc slicer_dac_gap_drop {track column} {
    global slicer_dac_row slicer_dac_unit
    set top [expr {$slicer_dac_row + $slicer_dac_unit + 4.13}]
    set gap [expr {$column + 0.515}]
    rect metal1 [expr {$column - 0.125}] [expr {$top - 2.105}] [expr {$gap + 0.125}] $top
    slicer_dac_drop $track $gap $top
}

# R-2R ladder of single units with a dummy at each end: a step is one unit,
# a leg and the end resistor from the rail two. A step has its upper end
# brought down in the gap to its right.
proc slicer_dac_ladder {name x rail legs output} {
    global slicer_dac_row slicer_dac_unit
    set count [expr {6 + 3 * ([llength $legs] - 1)}]
    set columns [slicer_dac_units $name $x $count]
    set base [expr {$slicer_dac_row + 1.08}]
    set head [expr {$slicer_dac_row + 1.0}]
    set top  [expr {$slicer_dac_row + $slicer_dac_unit + 4.13}]

    slicer_dac_dummy $columns 0 1
    slicer_dac_dummy $columns [expr {$count - 1}] [expr {$count - 2}]
    slicer_dac_series $columns 1 2
    slicer_dac_drop $rail [lindex $columns 1] $head

    set left 3
    foreach leg $legs {
        set previous [expr {$left - 1}]
        set near [lindex $columns $previous]
        set far  [lindex $columns $left]
        if {$left > 3} {
            # Node jumper over the previous leg
            set from [lindex $columns [expr {$previous - 2}]]
            via $from $base 1 2 0.16
            via $near $base 1 2 0.16
            hwire metal2 $from $near $base 0.32

            set gap [expr {$near + 0.415}]
            rect metal1 [expr {$near - 0.125}] [expr {$top - 2.105}] [expr {$gap + 0.07}] $top
            vwire metal1 $gap [expr {$slicer_dac_row + 0.03}] $top 0.14
            rect metal1 [expr {$gap - 0.07}] [expr {$slicer_dac_row + 0.03}] [expr {$far + 0.125}] [expr {$slicer_dac_row + 2.135}]
        } else {
            slicer_dac_strap $near $far bottom
        }
        set right [expr {$left + 1}]
        slicer_dac_series $columns $left $right
        slicer_dac_drop $leg [lindex $columns $right] $head
        incr left 3
    }
    slicer_dac_drop $output [lindex $columns [expr {$left - 3}]] $head
    return [expr {[lindex $columns end] + 0.175}]
}

# Series strings in one row, each {from to units} and each its own array,
# with a dummy unit at each end. A string's first end is at the bottom, and
# so is its last where the count of units is even; an odd one brings its
# last end down in the gap to its right, and the next string stands clear
# of that drop's via.
proc slicer_dac_strings {x strings} {
    global slicer_dac_row slicer_dac_pitch
    set head [expr {$slicer_dac_row + 1.0}]
    set left [slicer_dac_units sd0 $x 1]
    set x [expr {$x + $slicer_dac_pitch}]
    set index 0
    foreach string $strings {
        lassign $string from to units
        set columns [slicer_dac_units s$index $x $units]
        if {$index == 0} { slicer_dac_dummy [concat $left $columns] 0 1 }
        set last [expr {$units - 1}]
        slicer_dac_series $columns 0 $last
        slicer_dac_drop $from [lindex $columns 0] $head
        set x [expr {$x + $slicer_dac_pitch * $units}]
        if {$units % 2} {
            slicer_dac_gap_drop $to [lindex $columns $last]
            set x [expr {$x + 0.35}]
        } else {
            slicer_dac_drop $to [lindex $columns $last] $head
        }
        incr index
    }
    set right [slicer_dac_units sd1 $x 1]
    slicer_dac_dummy [concat $columns $right] [llength $columns] $last
    return [expr {$x + $slicer_dac_pitch}]
}

# Leg inverter at x, its gate from the pin below or from its input track,
# its output up to its own track
proc slicer_dac_inverter {index x input output} {
    place n$index sky130_fd_pr__nfet_01v8 [expr {$x - 0.365}] 2.1  {w 0.42 l 0.15 nf 1 guard 0}
    place p$index sky130_fd_pr__pfet_01v8 [expr {$x - 0.545}] 4.39 {w 0.42 l 0.15 nf 1 guard 0}

    # Gate, from the pin below where there is one
    via $x 2.2 1 2 0.16
    vwire metal1 $x 3.12 4.685 0.29

    # Upper gate pad grown to the minimum metal1 area
    vwire metal1 $x 5.5 5.9 0.29

    # Sources to the rails
    rect metal1 [expr {$x - 0.75}] 2.54 [expr {$x - 0.105}] 2.96
    rect metal1 [expr {$x - 0.75}] 1.0  [expr {$x - 0.49}]  2.96
    tap psd psc [expr {$x - 0.62}] 1.0
    rect metal1 [expr {$x - 0.75}] 4.89 [expr {$x - 0.105}] 5.31
    rect metal1 [expr {$x - 0.75}] 4.89 [expr {$x - 0.49}]  6.6
    tap nsd nsc [expr {$x - 0.62}] 6.4
    via [expr {$x - 0.62}] 6.4 1 2 0.16

    # Drains joined into the output riser
    rect metal1 [expr {$x + 0.105}] 2.54 [expr {$x + 0.75}] 2.96
    rect metal1 [expr {$x + 0.105}] 4.89 [expr {$x + 0.75}] 5.31
    rect metal1 [expr {$x + 0.49}]  2.54 [expr {$x + 0.75}] 5.31
    slicer_dac_drop L:$output [expr {$x + 0.62}] 5.31

    # Gate up to its input track
    slicer_dac_drop L:$input $x 5.6
}

# MIM capacitor from aux to vss over the ladder row, each plate taken down
# to its own track. The top plate's metal3 island keeps the 1.34 um that an
# unrelated metal3 needs from the capacitor.
proc slicer_dac_capacitor {name x y aux} {
    global slicer_dac_ends
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y {w 10 l 10}

    # Top plate
    set level [slicer_dac_track_y H:$aux]
    vwire metal4 [expr {$x + 4.5}] [expr {$level - 0.3}] [expr {$y + 1.0}] 1.0
    via [expr {$x + 4.5}] $level 2 4 {{0.2 0.16} {0.5 0.3}} {0.14 0.16}
    dict lappend slicer_dac_ends H:$aux [expr {$x + 4.5}]

    # Bottom plate
    set level [slicer_dac_track_y H:vss]
    vwire metal3 [expr {$x + 10.65}] [expr {$level - 0.3}] [expr {$y + 0.5}] 0.5
    via [expr {$x + 10.65}] $level 2 3 {{0.2 0.16} 0.25} 0.14
    dict lappend slicer_dac_ends H:vss [expr {$x + 10.65}]
}

# Metal3 riser from a lower track to the same net's upper track
proc slicer_dac_riser {track x} {
    global slicer_dac_ends
    set upper U:[string range $track 2 end]
    set y0 [slicer_dac_track_y $track]
    set y1 [slicer_dac_track_y $upper]
    via $x $y0 2 3 {{0.2 0.16} 0.2} 0.14
    via $x $y1 2 3 {{0.2 0.16} 0.2} 0.14
    vwire metal3 $x $y0 $y1 0.4
    dict lappend slicer_dac_ends $track $x
    dict lappend slicer_dac_ends $upper $x
}

proc slicer_dac {} {
    global slicer_dac_ends slicer_dac_base slicer_dac_row slicer_dac_legs slicer_dac_risers
    global slicer_dac_slot slicer_dac_unit slicer_dac_lower slicer_dac_track slicer_dac_pitch
    load slicer_dac
    set slicer_dac_ends [dict create]

    # Heights: the lower channel and the ladders, the slicer's rail, then
    # the strings' channel and row
    set lower [llength [dict get $::slicer_dac_channels lower]]
    set upper [llength [dict get $::slicer_dac_channels upper]]
    set ladder_row [expr {7.8 + $slicer_dac_track * $lower + 0.2}]
    set slicer_dac_lower [expr {$ladder_row + $slicer_dac_unit + 4.7}]
    set string_base [expr {$slicer_dac_lower + 2.5}]
    set string_row [expr {$string_base + $slicer_dac_track * $upper + 0.2}]
    set slicer_dac_base [dict create lower 7.8 upper $string_base]

    # Bottom pins, each under its first inverter. The larger legs take more
    # inverters in parallel further along the row (1, 2, 4 or 8 in all).
    set names   {trim0 trim1 trim2 trim3 trim4 trim5 thr0 thr1 thr2 thr3 thr4 thr5 thr6}
    set outputs {trim_leg0 trim_leg1 trim_leg2 trim_leg3 trim_leg4 trim_leg5 thrb0 thrb1 thrb2 thrb3 thrb4 thrb5 thr_leg6}
    set counts  {1 1 1 2 4 8 1 1 1 1 2 4 8}
    set slot 0
    foreach name $names output $outputs {
        set x [expr {1.25 + $slicer_dac_slot * $slot}]
        vwire metal2 $x 0 2.36 0.5
        pin $name metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 1.0
        slicer_dac_inverter $slot $x $name $output
        incr slot
    }
    foreach name $names output $outputs count $counts {
        for {set i 1} {$i < $count} {incr i} {
            slicer_dac_inverter $slot [expr {1.25 + $slicer_dac_slot * $slot}] $name $output
            incr slot
        }
    }
    set x [expr {1.25 + $slicer_dac_slot * ($slot - 1) + 0.75}]

    # Inverter rails and wells
    rect nwell 0.2 4.0 [expr {$x + 0.3}] 7.3
    slicer_dac_drop H:vss [expr {$x + 0.6}] 1.0

    # Risers to the strings, then the jumpers between L and H tracks
    set x [expr {$x + 1.4}]
    foreach track $slicer_dac_risers {
        slicer_dac_riser $track $x
        set x [expr {$x + 0.8}]
    }
    foreach net $slicer_dac_legs {
        set y0 [slicer_dac_track_y L:$net]
        set y1 [slicer_dac_track_y H:$net]
        vwire metal1 $x $y0 $y1 0.25
        via $x $y0 1 2 0.16
        via $x $y1 1 2 0.16
        dict lappend slicer_dac_ends L:$net $x
        dict lappend slicer_dac_ends H:$net $x
        set x [expr {$x + 0.5}]
    }
    set width [expr {$x + 3.8}]

    # Ladders, with the filter capacitors over them
    set slicer_dac_row $ladder_row
    set x [slicer_dac_ladder thr  0.5 H:vss {H:thr0 H:thr1 H:thr2 H:thr3 H:thr4 H:thr5} H:thr_node5]
    set x [slicer_dac_ladder thrb [expr {$x + 1.0}] H:vdd {H:thrb0 H:thrb1 H:thrb2 H:thrb3 H:thrb4 H:thrb5} H:cmp_node5]
    set x [slicer_dac_ladder trim [expr {$x + 1.0}] H:vdd {H:trim_leg0 H:trim_leg1 H:trim_leg2 H:trim_leg3 H:trim_leg4} H:trim_node4]
    set x [slicer_dac_ladder trim2 [expr {$x + 1.0}] H:vss {H:trim0 H:trim1 H:trim2 H:trim3 H:trim4} H:trim2_node4]
    slicer_dac_capacitor c1 8.0  [expr {$slicer_dac_row + 6.0}] aux1
    slicer_dac_capacitor c2 38.0 [expr {$slicer_dac_row + 6.0}] aux2

    # Strings above the slicer's vdd rail, aux2's mirrored by aux1's
    set slicer_dac_row $string_row
    slicer_dac_strings 0.5 {
        {U:trim_leg5 U:aux2 14} {U:trim2_node4 U:aux2 13} {U:thr_leg6 U:aux2 5}
        {U:thr_node5 U:aux2 4} {U:vdd U:aux2 1} {U:aux2 U:vss 7}
        {U:vss U:aux1 7} {U:vdd U:aux1 1} {U:cmp_node5 U:aux1 4}
        {U:thr6 U:aux1 5} {U:trim_node4 U:aux1 13} {U:trim5 U:aux1 14}
    }

    # Metal1 rail along the bottom edge, so that the slicer's own vss rail
    # can run over it, and the inverters' vdd rail on metal2 into its pin
    rect metal1 0 0 $width 1.6
    rect metal2 0 6.2 [expr {$width - 2.5}] 6.6

    # Right-hand pins, each with a riser to its track
    foreach {name y0 y1 offset} {aux1 2.0 2.5 3.7 aux2 4.0 4.5 3.1 vdd 6.0 7.0 2.5 vss 8.0 9.0 1.9} {
        set x [expr {$width - $offset}]
        rect metal2 [expr {$x - 0.16}] $y0 $width $y1
        via $x [expr {($y0 + $y1) / 2}] 1 2 0.16
        slicer_dac_drop H:$name $x [expr {($y0 + $y1) / 2}]
        pin $name metal2 [expr {$width - 1.0}] $y0 $width $y1
    }

    # Channel tracks
    dict for {track ends} $slicer_dac_ends {
        set y [slicer_dac_track_y $track]
        set ends [lsort -real $ends]
        hwire metal2 [lindex $ends 0] [lindex $ends end] $y 0.32 0.16
    }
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

# Via1 and 0.26 um wires by centre line. The via's metal1 is widened
# sideways, because the strips it lands on are only 0.23 um.
proc slicer_via {u y}    { via [slicer_x $u] $y 1 2 {{0.16 0.13}} }
proc slicer_m1 {u y0 y1} { vwire metal1 [slicer_x $u] $y0 $y1 0.26 0.16 }
proc slicer_m2 {y u0 u1} { hwire metal2 [slicer_x $u0] [slicer_x $u1] $y 0.26 0.16 }

# A metal2 wire with a via at each listed point
proc slicer_track {y u0 u1 vias} {
    slicer_m2 $y $u0 $u1
    foreach u $vias { slicer_via $u $y }
}

# Gate pad widened for a via
proc slicer_pad {u y} { pad metal1 [slicer_x $u] $y {0.16 0.13} }

# Gate contacts sit 0.16 um from the strips, so a stub or line starts at the
# pad's centre and never runs past it toward the device.
proc slicer_line {u y0 y1} {
    vwire metal1 [slicer_x $u] $y0 [expr {$y1 > $y0 ? $y1 + 0.16 : $y1 - 0.16}] 0.26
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
proc slicer_tie {u y0 y1} { vwire metal1 [slicer_x $u] $y0 $y1 0.23 }

# Dummy nfet: both strips and the gate joined over the top of the device
proc slicer_dummy {u top} { vwire metal1 [slicer_x $u] [expr {$top - 0.2}] [expr {$top + 0.39}] 0.67 }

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
    set cross_clk   2.6
    set cross_b    {-1 11.1 1 12.8}
    set cross_q    {-1 11.65 1 12.25}
    set shield_y   10.55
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
    # The strings above the converters' lower part stand over the vdd rail
    set dac_h [format %.3f $::slicer_dac_lower]
    # Its right edge ends 2.7 um short of the latch, room for four wires
    set slicer_axis [expr {$dac_w + 18.8}]
    set edge 17.6
    set width  [format %.3f [expr {$slicer_axis + $edge}]]
    set height [expr {max($base4 + 8.2, $dac_y + $dac_h + 2.0)}]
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
                pad viali [slicer_x [slicer_strip [expr {$s * [slicer_col $k]}] -1]] [expr {$tap_y + 0.3}] 0.085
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
        foreach k {0 3} { vwire metal1 [slicer_x [lindex $c $k]] $row3_g $row4_g 0.26 }
        slicer_track $lvl_o [lindex $c 3] [expr {-[lindex $c 0]}] [list [slicer_ch $s 1] [lindex $c 3] [expr {-[lindex $c 0]}]]

        # Internal node: input drains, cross-coupled source, reset pfet
        slicer_track $row3_b [lindex $outer 0] [slicer_ch $s 2] [list [lindex $outer 0] [slicer_ch $s 2]]
        slicer_m1 [slicer_ch $s 2] $row2_c $row4_a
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
    # under the right half's bottom row, away from the input and x tracks
    slicer_m1 0 $cross_clk $row4_g
    foreach y [list $cross_clk $row1_g $row4_g] { slicer_via 0 $y }
    set clk_u [expr {$edge - 0.7}]
    slicer_m2 $cross_clk 0 $clk_u
    vwire metal2 [slicer_x $clk_u] 0 [expr {$cross_clk + 0.2}] 0.4

    # Input pair drains, ABBA: x1 crosses the axis on the lower track, x2 on
    # the upper. Over its own trim pair each takes both tracks, so the two
    # nets carry the same wire and the same neighbours there.
    set c0 [slicer_col 0]
    set c1 [slicer_col 1]
    set c2 [slicer_col 2]
    set c3 [slicer_col 3]
    slicer_track $row2_c -[expr {$c3 + 0.22}] [expr {$c1 + 0.22}] \
        [list -[expr {$c3 + 0.22}] -[expr {$c2 + 0.22}] -[expr {$c1 + 0.22}] [expr {$c1 + 0.22}] -3.0]
    slicer_track $row2_a -[expr {$c1 + 0.22}] [expr {$c3 + 0.22}] \
        [list [expr {$c3 + 0.22}] [expr {$c2 + 0.22}] [expr {$c0 + 0.22}] -[expr {$c0 + 0.22}] 3.0]
    slicer_track $row2_a -[expr {$c3 + 0.22}] -2.95 [list -[expr {$c3 + 0.22}] -[expr {$c2 + 0.22}] -3.0]
    slicer_track $row2_c [expr {$c3 + 0.22}] 2.95 [list [expr {$c3 + 0.22}] [expr {$c2 + 0.22}] 3.0]

    # Ground shield between the input tracks and the cross tracks above
    set shield_u [slicer_ch 1 7]
    slicer_track $shield_y -$shield_u $shield_u [list -$shield_u $shield_u]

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
        vwire metal2 $x [expr {$drop - 0.2}] $height 0.4
        pin $name metal2 [expr {$x - 0.2}] [expr {$height - 0.4}] [expr {$x + 0.2}] $height
    }

    # Trim pair gates. A ladder output is a high impedance that holds a kick
    # for many cycles, so both come over the pfets, clear of the switching
    # nets, and drop to their gates at mirrored points.
    foreach u [list -$c2 -$c3 $c2 $c3] { slicer_pad $u $row2_g }
    set aux1_u [expr {-$slicer_axis + $dac_w + 1.5}]
    set aux2_u [expr {$aux1_u + 0.5}]
    set aux_drop [slicer_ch 1 6]
    set aux1_y [expr {$base4 + 5.6}]
    set aux2_y [expr {$base4 + 6.2}]
    foreach {s level u} [list -1 $aux1_y $aux1_u 1 $aux2_y $aux2_u] {
        set drop_u [expr {$s * $aux_drop}]
        slicer_track $row2_g [expr {$s * $c2}] $drop_u [list [expr {$s * $c2}] [expr {$s * $c3}] $drop_u]
        slicer_m1 $drop_u $row2_g $level
        slicer_track $level $u $drop_u [list $u $drop_u]
    }

    # Ladder cell: its supplies and trim outputs
    set dac_edge [expr {$dac_w}]
    set lines [list aux1 [expr {$dac_y + 2.25}] $aux1_u $aux1_y \
                    aux2 [expr {$dac_y + 4.25}] $aux2_u $aux2_y \
                    vdd  [expr {$dac_y + 6.5}] [expr {$aux1_u - 0.5}] [expr {$height - 0.75}] \
                    vss  [expr {$dac_y + 8.5}] [expr {$aux1_u - 1.0}] 0.75]
    foreach {name y u end} $lines {
        hwire metal2 [expr {$dac_edge - 0.5}] [expr {[slicer_x $u] + 0.16}] $y 0.26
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
        vwire metal1 $x [expr {$y + $edge}] [expr {$y + $edge + 0.31}] 0.29
        vwire metal1 $x [expr {$y - $edge - 0.31}] [expr {$y - $edge}] 0.29
    }
}

# Centre x of a device's source/drain strip (side -1 left, 1 right)
proc summer_strip {x l side} {
    return [expr {$x + $side * ($l / 2 + 0.145)}]
}

# Dummy shorted over its strips and gate pads, reaching down to y0
proc summer_dummy {x y w l y0} {
    rect metal1 [expr {$x - $l / 2 - 0.26}] $y0 [expr {$x + $l / 2 + 0.26}] [expr {$y + $w / 2 + 0.39}]
}

# Substrate tap strip centred on y
proc summer_ptap {x0 x1 y} {
    rect psd     $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    rect psc     [expr {$x0 + 0.1}] [expr {$y - 0.085}] [expr {$x1 - 0.1}] [expr {$y + 0.085}]
    rect locali  [expr {$x0 + 0.02}] [expr {$y - 0.085}] [expr {$x1 - 0.02}] [expr {$y + 0.085}]
    rect mcon    [expr {$x0 + 0.15}] [expr {$y - 0.085}] [expr {$x1 - 0.15}] [expr {$y + 0.085}]
    rect metal1  [expr {$x0 + 0.09}] [expr {$y - 0.145}] [expr {$x1 - 0.09}] [expr {$y + 0.145}]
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
    rect metal1 0 0 $width $rail
    rect metal1 0 $top $width $height
    pin vss metal1 0 0 $width $rail
    pin vdd metal1 0 $top $width $height

    # ------------------------------------------------------------------
    # Load resistors: dummy, R1, R2, dummy
    # ------------------------------------------------------------------

    place XR12 sky130_fd_pr__res_high_po_1p41 [expr {$xc - 3.54}] [expr {$yLoad - 3.38}] \
        {l 2.6 nx 4 guard 0}
    foreach k {0 1 2 3} {
        set x [expr {$xc + ($k - 1.5) * 1.89}]
        rect metal1 [expr {$x - 0.655}] [expr {$yLoad + 1.245}] [expr {$x + 0.655}] $top
        if {$k == 0 || $k == 3} {
            rect metal1 [expr {$x - 0.655}] [expr {$yLoad - 3.35}] [expr {$x + 0.655}] $top
        }
    }
    set yOut [expr {$yLoad - 2.3}]
    foreach {x trunk} [list [expr {$xc - 0.945}] $xSump [expr {$xc + 0.945}] $xSumn] {
        via $x $yOut
        via $trunk $yOut
        hwire metal2 $x $trunk $yOut 0.26 0.16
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
            via $x $yData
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
        via [summer_strip $x 0.15 $side] [expr {$yData + [dict get $lines [lindex $nets 0]]}]
        via [summer_strip $x 0.15 [expr {-$side}]] [expr {$yData + [dict get $lines [lindex $nets 1]]}]
        vwire metal1 $x [expr {$yData + 2.16}] [expr {$yGate + 0.16}] 0.29
        via $x $yGate
    }
    set xFirst [expr {$xc - 3.5}]
    set xLast  [expr {$xc + 3.5}]
    hwire metal2 [expr {$xSump - 0.16}] [expr {$xLast - 0.5}] [expr {$yData + 1.2}] 0.26
    hwire metal2 [expr {$xSdn - 0.16}] [expr {$xLast - 0.5}] [expr {$yData + 0.6}] 0.26
    hwire metal2 [expr {$xVssA - 0.16}] [expr {$xVssR + 0.16}] $yData 0.26
    hwire metal2 [expr {$xFirst - 0.5}] [expr {$xSdp + 0.16}] [expr {$yData - 0.6}] 0.26
    hwire metal2 [expr {$xFirst - 0.5}] [expr {$xSumn + 0.16}] [expr {$yData - 1.2}] 0.26
    foreach {trunk dy} [list $xSump 1.2 $xSdn 0.6 $xVssA 0 $xVssR 0 $xSdp -0.6 $xSumn -1.2] {
        via $trunk [expr {$yData + $dy}]
    }

    # Inputs from the top edge
    hwire metal2 [expr {$xInp - 0.2}] [expr {$xLast + 0.2}] $yInp 0.26
    hwire metal2 [expr {$xFirst + 0.8}] [expr {$xInn + 0.2}] $yInn 0.26
    vwire metal2 $xInp [expr {$yInp - 0.13}] $height 0.4
    vwire metal2 $xInn [expr {$yInn - 0.13}] $height 0.4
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
        via $x $yPair
    }
    set xM5 [expr {$xc - 0.5}]
    set xM6 [expr {$xc + 0.5}]
    via [summer_strip $xM5 0.15 -1] [expr {$yPair + 0.5}]
    via [summer_strip $xM6 0.15 1] [expr {$yPair + 0.5}]
    via [summer_strip $xM5 0.15 1] [expr {$yPair - 0.5}]
    via [summer_strip $xM6 0.15 -1] [expr {$yPair - 0.5}]
    vwire metal1 $xM5 [expr {$yPair + 1.16}] [expr {$yTapp + 0.16}] 0.29
    vwire metal1 $xM6 [expr {$yPair + 1.16}] [expr {$yTapn + 0.16}] 0.29
    via $xM5 $yTapp
    via $xM6 $yTapn
    hwire metal2 [expr {$xSump - 0.16}] [expr {$xM5 - 0.06}] [expr {$yPair + 0.5}] 0.26
    hwire metal2 [expr {$xM6 + 0.06}] [expr {$xSumn + 0.16}] [expr {$yPair + 0.5}] 0.26
    hwire metal2 [expr {$xTapS - 0.16}] [expr {$xM6 - 0.06}] [expr {$yPair - 0.5}] 0.26
    hwire metal2 [expr {$xVssA - 0.16}] [expr {$xVssR + 0.16}] $yPair 0.26
    foreach {trunk dy} [list $xSump 0.5 $xSumn 0.5 $xTapS -0.5 $xVssA 0 $xVssR 0] {
        via $trunk [expr {$yPair + $dy}]
    }

    # Tap inputs from the right edge, both drawn across the whole pair
    foreach {name y} [list tapp $yTapp tapn $yTapn] {
        hwire metal2 [expr {$xc - 2.2}] $width $y 0.26
        rect metal2 [expr {$width - 0.6}] [expr {$y - 0.2}] $width [expr {$y + 0.2}]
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
        via $x $yRes
        via $trunk $yRes
        hwire metal2 $x $trunk $yRes 0.26 0.16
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
                rect metal1 [expr {$x - 0.51}] $y [expr {$x + 0.51}] [expr {$y + 2.045}]
                via $x [expr {$y - 0.6}]
                continue
            }
            set dy [expr {($row + $s) % 2 ? 0.6 : 0.0}]
            via [summer_strip $x 0.5 -1] [expr {$y + $dy}]
            via [summer_strip $x 0.5 1] [expr {$y - 0.6}]
        }

        # Gate bar to the bias trunk
        set xGate [expr {$x0 + 1.35}]
        rect metal1 [expr {$xGate - 0.23}] [expr {$y + 1.16}] [expr {$x0 + 12 * 1.35 + 0.23}] [expr {$y + 1.39}]
        via $xGate [expr {$y + 1.275}] 1 2 {{0.16 0.13}}
        via $xVbn [expr {$y + 1.275}]
        hwire metal2 [expr {$xVbn - 0.16}] [expr {$xGate + 0.16}] [expr {$y + 1.275}] 0.26

        hwire metal2 [expr {$xSdn - 0.16}] [expr {$x0 + 12 * 1.35 + 0.6}] [expr {$y + 0.6}] 0.26
        hwire metal2 [expr {$x0 + 1.35 - 0.6}] [expr {$xSdp + 0.16}] $y 0.26
        hwire metal2 [expr {$xVssA - 0.16}] [expr {$xVssR + 0.16}] [expr {$y - 0.6}] 0.26
        foreach {trunk dy} [list $xSdn 0.6 $xSdp 0 $xVssA -0.6 $xVssR -0.6] {
            via $trunk [expr {$y + $dy}]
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
    rect nwell $xWell0 [expr {[lindex $yBit end] - 1.1}] $xWell1 [expr {[lindex $yBit 0] + 1.1}]
    rect nsd    3.165 $yWell0 3.575 $yWell1
    rect nsc    3.285 [expr {$yWell0 + 0.12}] 3.455 [expr {$yWell1 - 0.12}]
    rect locali 3.285 [expr {$yWell0 + 0.04}] 3.455 [expr {$yWell1 - 0.04}]
    rect mcon   3.285 [expr {$yWell0 + 0.12}] 3.455 [expr {$yWell1 - 0.12}]
    rect metal1 3.225 $yLow 3.515 $top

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
        via 1.2 $yTie 1 2 {{0.16 0.13}}
        via 5.6 $yTie 1 2 {{0.16 0.13}}
        hwire metal2 1.04 5.76 $yTie 0.26
        vwire metal1 0.75 [expr {$yTie + 0.1}] [expr {$y + 0.21}] 0.23
        vwire metal1 7.15 [expr {$yTie + 0.1}] [expr {$y + 0.21}] 0.23
        rect metal1 [expr {$xM20 + 0.335}] [expr {$y - 0.42}] 3.225 [expr {$y + 0.42}]

        # Jumpers between neighbouring strips
        rect metal1 [expr {$xM21 + 0.335}] [expr {$y - 0.21}] [expr {$xM20 - 0.335}] [expr {$y + 0.21}]
        rect metal1 [expr {$xM23 + 0.335}] [expr {$y - 0.21}] [expr {$xM22 - 0.335}] [expr {$y + 0.21}]
        rect metal1 [expr {$xM22 + 0.335}] [expr {$y - 0.21}] [expr {$xM24 - 0.335}] [expr {$y + 0.21}]

        # Tap input to three gates
        vwire metal1 $xM21 [expr {$y + 0.37}] [expr {$yTap + 0.16}] 0.29
        vwire metal1 $xM20 [expr {$y + 0.625}] [expr {$yTap + 0.16}] 0.29
        vwire metal1 $xM22 [expr {$y + 0.37}] [expr {$yTap + 0.16}] 0.29
        foreach x [list $xM21 $xM20 $xM22] { via $x $yTap}
        hwire metal2 0 [expr {$xM22 + 0.3}] $yTap 0.26
        rect metal2 0 [expr {$yTap - 0.2}] 0.6 [expr {$yTap + 0.2}]
        pin tap$bit metal2 0 [expr {$yTap - 0.2}] 0.6 [expr {$yTap + 0.2}]

        # Inverted tap to the other two gates
        vwire metal1 1.85 [expr {$y - 0.21}] [expr {$yTapb + 0.16}] 0.23
        vwire metal1 $xM23 [expr {$y + 0.415}] [expr {$yTapb + 0.16}] 0.29
        vwire metal1 $xM24 [expr {$y + 0.37}] [expr {$yTapb + 0.16}] 0.29
        foreach x [list 1.85 $xM23 $xM24] { via $x $yTapb}
        hwire metal2 1.65 [expr {$xM24 + 0.2}] $yTapb 0.26

        # Bias in
        vwire metal1 4.95 [expr {$y - 0.21}] [expr {$yBias + 0.16}] 0.23
        via 4.95 $yBias
        via $xVbn $yBias
        hwire metal2 4.79 [expr {$xVbn + 0.16}] $yBias 0.26

        # Gate line to the unit slots
        vwire metal1 3.85 [expr {$yGate - 0.16}] [expr {$y + 0.21}] 0.23
        vwire metal1 6.15 [expr {$yGate - 0.16}] [expr {$y + 0.21}] 0.23
        via 3.85 $yGate
        via 6.15 $yGate
        set xEnd 6.15

        # Unit slots
        for {set k 0} {$k < 6} {incr k} {
            set x [expr {$xUnit + 1.35 * $k}]
            set nets [lindex $units $k]
            summer_fet XU${bit}_$k nfet $x $y 1 0.5
            if {$nets eq "D"} {
                summer_dummy $x $y 1 0.5 [expr {$yTie + 0.1}]
                via $x [expr {$y - 0.31}]
                continue
            }
            vwire metal1 $x [expr {$yGate - 0.13}] [expr {$y - 0.66}] 0.46
            pad via1 $x $yGate 0.13
            set xEnd $x
            foreach side {-1 1} net $nets {
                set xs [summer_strip $x 0.5 $side]
                if {$net eq "tap_s"} {
                    via $xs [expr {$y + 0.31}]
                } elseif {$net eq "vss"} {
                    via $xs [expr {$y - 0.31}]
                } elseif {$side == 1} {
                    rect metal1 [expr {$x + 0.51}] [expr {$y - 0.5}] [expr {$x + 0.84}] [expr {$y + 0.5}]
                }
            }
        }
        hwire metal2 3.69 [expr {$xEnd + 0.23}] $yGate 0.26

        hwire metal2 [expr {$xUnit - 0.6}] [expr {$xTapS + 0.16}] [expr {$y + 0.31}] 0.26
        hwire metal2 [expr {$xUnit - 0.6}] [expr {$xVssA + 0.16}] [expr {$y - 0.31}] 0.26
        via $xTapS [expr {$y + 0.31}]
        via $xVssA [expr {$y - 0.31}]
        incr bit
    }

    # Bias input
    rect metal2 0 [expr {$yVbnPin - 0.2}] [expr {$xVbn + 0.16}] [expr {$yVbnPin + 0.2}]
    via $xVbn $yVbnPin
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
        vwire metal1 $x $y0 $y1 0.4
    }
    foreach {name x} [list sump $xSump sumn $xSumn] {
        via $x 2.1
        vwire metal2 $x 0 2.26 0.4
        pin $name metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4
    }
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

# Rectangles, vias and wires of the left half, or their mirror images for side 1
proc dcore_x {side x} { expr {$side ? -$x : $x} }
proc dcore_rect {side layer x0 y0 x1 y1} { rect $layer [dcore_x $side $x0] $y0 [dcore_x $side $x1] $y1 }
proc dcore_via {side x y from to} { via [dcore_x $side $x] $y $from $to 0.35 0.2 }
proc dcore_hwire {side layer x0 x1 y} {
    hwire $layer [dcore_x $side $x0] [dcore_x $side $x1] $y $::core(wire) [expr {$::core(wire) / 2}]
}
proc dcore_vwire {side layer x y0 y1} {
    vwire $layer [dcore_x $side $x] $y0 $y1 $::core(wire) [expr {$::core(wire) / 2}]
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

# Escape from an edge pin into the gap: a short stub, a jog away from the
# neighbouring pin, then along to the track
proc dcore_escape {side xpin ypin yother xtrack} {
    set sign [expr {$xtrack > $xpin ? 1 : -1}]
    set xjog [expr {$xpin + 0.65 * $sign}]
    set yout [expr {$ypin + ($ypin > $yother ? 1.2 : -1.2)}]
    dcore_rect $side metal2 [expr {min($xpin, $xjog) - 0.15}] [expr {$ypin - 0.15}] [expr {max($xpin, $xjog) + 0.15}] [expr {$ypin + 0.15}]
    dcore_rect $side metal2 [expr {$xjog - 0.15}] [expr {min($ypin, $yout) - 0.15}] [expr {$xjog + 0.15}] [expr {max($ypin, $yout) + 0.15}]
    dcore_hwire $side metal2 $xjog $xtrack $yout
    return $yout
}

proc dcore {} {
    global core
    set edge [expr {$core(gap) / 2}]

    # Rows: slicers below, summers above, each half's inner edge on the gap
    lassign [dcore_bbox slicer] sx0 sy0 sx1 sy1
    lassign [dcore_bbox summer] ux0 uy0 ux1 uy1
    # The converters' strings stand beside the summer, above the slicer's
    # vdd rail, so the summer row starts from that rail
    set slicer_y $core(bottom)
    set slicer_top [expr {$slicer_y - $sy0 + [lindex $::pins(slicer,vdd) 3]}]
    set summer_y [expr {$slicer_top + $core(band)}]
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
        set track $slicer_top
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
        foreach {q tap other_q other_tap} {q tapp qb tapn qb tapn q tapp} {
            lassign [dcore_pin slicer $q] xq yq
            lassign [dcore_pin summer $tap] xt yt
            set source [expr {-[dict get $core(source) $tap]}]
            set dest   [dict get $core(dest) $tap]
            set y [expr {$track + 2.0 + 1.5 * (2 * $level + $side)}]
            set yq_out [dcore_escape $side $xq $yq [lindex [dcore_pin slicer $other_q] 1] $source]
            dcore_via   $side $source $yq_out 2 4
            dcore_vwire $side metal4 $source $yq_out $y
            dcore_via   $side $source $y 3 4
            dcore_hwire $side metal3 $source $dest $y
            dcore_via   $side $dest $y 3 4
            set yt_out [dcore_escape $side [expr {-$xt}] $yt [lindex [dcore_pin summer $other_tap] 1] $dest]
            dcore_vwire $side metal4 $dest $y $yt_out
            dcore_via   $side $dest $yt_out 2 4
            set x [expr {$side ? -$xq - 0.2 : $xq + 0.2}]
            pin [expr {$q eq "q" ? "d_$half" : "d_${half}b"}] metal2 [expr {$x - 0.1}] [expr {$yq - 0.1}] [expr {$x + 0.1}] [expr {$yq + 0.1}]
            incr level
        }

        # Summer code lines and bias: out past the straps, up to tracks across the core
        foreach {name k} {inp 0 inn 1 tap0 2 tap1 3 tap2 4 tap3 5 tap4 6 vbn 7} {
            set y [expr {$summer_top + 2.0 + 1.5 * $k}]
            lassign [dcore_pin summer $name] xp yp
            if {$k < 2} {
                set span [expr {min([lindex [dcore_pin summer inp] 0], [lindex [dcore_pin summer inn] 0])}]
                dcore_vwire $side metal2 $xp $yp $y
                dcore_via   $side $xp $y 2 3
                dcore_hwire 0 metal3 $span [expr {-$span}] $y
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
            dcore_rect 0 metal1 [expr {-$edge - 0.5}] $y0 [expr {$edge + 0.5}] $y1
            if {$cell eq "slicer"} {
                dcore_rect $side metal1 [expr {$x - 0.5}] $y0 [expr {$inner + 0.5}] $y1
                dcore_rect $side via1 [expr {$x - 0.3}] [expr {$y0 + 0.1}] [expr {$x + 0.3}] [expr {$y1 - 0.1}]
                continue
            }

            # The summer's rails cross the slicer's strings on metal3
            dcore_rect $side metal3 [expr {$x - 0.5}] $y0 [expr {$inner + 0.9}] $y1
            dcore_rect $side via2 [expr {$x - 0.3}] [expr {$y0 + 0.1}] [expr {$x + 0.3}] [expr {$y1 - 0.1}]
            dcore_rect $side metal2 [expr {$inner + 0.1}] $y0 [expr {$inner + 0.9}] $y1
            dcore_rect $side via1 [expr {$inner + 0.2}] [expr {$y0 + 0.1}] [expr {$inner + 0.8}] [expr {$y1 - 0.1}]
            dcore_rect $side via2 [expr {$inner + 0.2}] [expr {$y0 + 0.1}] [expr {$inner + 0.8}] [expr {$y1 - 0.1}]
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
                pad via1 [dcore_x $side $xp] $tie_y 0.15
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
}
writeall force
# Magic streams each cell once a session, so only the top is streamed here
# (for plots); the checks read the .mag files.
load dcore
gds write ../gds/dcore.gds
quit -noprompt
