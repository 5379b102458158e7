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
