# rx_frontend layout: the data receiver's front end (rx_tia_core, rx_ref, the
# calibration switches and two rx_sa with their trim), drawn from the kit's
# device generators and wired with explicit rectangles and vias.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rx_frontend.tcl
#
# Run from the project's root. It writes build/layout/CELL.gds for
# each cell that it draws. BW_CELLS, when set, names the cells to draw (a cell
# draws the ones under it first); by default it draws rx_frontend whole.
#
# Units are microns on the 5 nm grid. Layers: li and m1 inside devices, m1 and
# m2 for wiring inside a sub-block, m3 and m4 between sub-blocks and for the
# supply straps.

drc off
units microns
snap internal
set out_dir build/layout
file mkdir $out_dir

# COMMON
# Pins of each drawn cell, in its own coordinates: pin(CELL,NET) is a list of
# {layer x1 y1 x2 y2}, filled by bw_pin and read by the level above.
array set pin {}

# A device from the kit's generator, with the lower-left corner of its
# bounding box at (x, y). params are the generator's (w, l, nf, ...), merged
# over its defaults. Returns the bounding box {x1 y1 x2 y2}.
proc bw_device {name type x y params} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [expr {$x - $x1}]um [expr {$y - $y1}]um
    select cell $name
    set placed [box values]
    select clear
    return $placed
}

# A rectangle of one layer.
proc bw_rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# A wire of the given width along a Manhattan path {x0 y0 x1 y1 ...}.
proc bw_wire {layer width points} {
    set h [expr {$width / 2.0}]
    foreach {xa ya} [lrange $points 0 end-2] {xb yb} [lrange $points 2 end] {
        if {$xb eq ""} break
        set lx [expr {min($xa, $xb) - $h}]
        set hx [expr {max($xa, $xb) + $h}]
        set ly [expr {min($ya, $yb) - $h}]
        set hy [expr {max($ya, $yb) + $h}]
        bw_rect $layer $lx $ly $hx $hy
    }
}

# A contact of Magic's type (mcon: li-m1, via1: m1-m2, via2: m2-m3,
# via3: m3-m4), centred on (x, y), w by h, with both layers' enclosure
# painted around it.
proc bw_via {type x y {w 0.34} {h 0.34}} {
    set below [dict get {mcon li via1 m1 via2 m2 via3 m3 via4 m4} $type]
    set above [dict get {mcon m1 via1 m2 via2 m3 via3 m4 via4 m5} $type]
    set e 0.085
    bw_rect $below [expr {$x - $w/2 - $e}] [expr {$y - $h/2 - $e}] [expr {$x + $w/2 + $e}] [expr {$y + $h/2 + $e}]
    bw_rect $above [expr {$x - $w/2 - $e}] [expr {$y - $h/2 - $e}] [expr {$x + $w/2 + $e}] [expr {$y + $h/2 + $e}]
    bw_rect $type [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}

# A labelled port on a rectangle of metal, recorded in pin().
proc bw_pin {cell net layer x1 y1 x2 y2} {
    global pin
    bw_rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $net c $layer
    port make
    lappend pin($cell,$net) [list $layer $x1 $y1 $x2 $y2]
}

# Start a new cell, or empty it if it exists.
proc bw_cell {cell} {
    load $cell -silent
    select top cell
    erase *
    select clear
    box values 0 0 0 0
}

proc bw_save {cell} {
    global out_dir
    load $cell
    gds write $out_dir/$cell.gds
}

# RX_SA
# Not drawn yet.
proc draw_rx_sa {} {
    bw_cell rx_sa
    bw_save rx_sa
}


# RX_TIA_CORE
# Not drawn yet.
proc draw_rx_tia_core {} {
    bw_cell rx_tia_core
    bw_save rx_tia_core
}


# RX_REF
# Not drawn yet.
proc draw_rx_ref {} {
    bw_cell rx_ref
    bw_save rx_ref
}


# RX_FRONTEND
# Not drawn yet.
proc draw_rx_frontend {} {
    draw_rx_sa
    draw_rx_tia_core
    draw_rx_ref
    bw_cell rx_frontend
    bw_save rx_frontend
}


# MAIN
set wanted rx_frontend
if {[info exists env(BW_CELLS)]} {
    set wanted $env(BW_CELLS)
}
foreach cell $wanted {
    draw_$cell
}
quit -noprompt
