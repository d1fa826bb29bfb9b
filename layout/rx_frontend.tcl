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
# A generated FET with its own tap ring. Returns the geometry that the wiring
# needs, in cell coordinates: the strip pitch, the lower-left of the strip
# row, the strip height and the ring's tie metal.
proc draw_rx_tia_core_fet {name type x y w l nf params} {
    lassign [bw_device $name $type $x $y [concat [list w $w l $l nf $nf] $params]] x1 y1 x2 y2
    set ox [expr {$x1 + 0.265}]
    set oy [expr {$y1 + 0.265}]
    # With its bottom gate contact off, the generator draws the fingers
    # 0.355 um lower inside the same kind of box.
    if {[dict exists $params botc] && ![dict get $params botc]} {
        set oy [expr {$oy - 0.355}]
    }
    set pmos [string match *pfet* $type]
    set pitch [expr {$nf == 1 ? $l + 0.29 : max($l + 0.29, 0.48)}]
    set yb [expr {$oy + ($pmos ? 0.83 : 0.785)}]
    set yt [expr {$yb + $w}]
    set gap [expr {$pmos ? 0.205 : 0.16}]
    set right [expr {$ox + 0.455 + $nf * $pitch + 0.23}]
    set ringtop [expr {$yt + ($pmos ? 0.915 : 0.87)}]
    return [dict create ox $ox oy $oy pitch $pitch nf $nf yb $yb yt $yt \
        right $right box [list $x1 $y1 $x2 $y2] \
        bottom_pad [list [expr {$oy + 0.395}] [expr {$oy + 0.625}]] \
        top_pad [list [expr {$yt + $gap}] [expr {$yt + $gap + 0.23}]] \
        ring_bottom [list [expr {$oy - 0.115}] [expr {$oy + 0.115}]] \
        ring_top [list [expr {$ringtop - 0.2}] [expr {$ringtop + 0.03}]]]
}

# Left edge of strip i
proc draw_rx_tia_core_strip {fet i} {
    return [expr {[dict get $fet ox] + 0.455 + $i * [dict get $fet pitch]}]
}

# A via1 field over x1..x2, y1..y2 with 30 nm of m1 and m2 around it. Magic
# fills the field with cuts when it writes the GDS.
proc draw_rx_tia_core_via {x1 y1 x2 y2} {
    bw_rect m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    bw_rect m2 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    bw_rect via1 $x1 $y1 $x2 $y2
}

# Via1 on every strip of one parity (0 even, 1 odd) between y1 and y2
proc draw_rx_tia_core_strip_vias {fet parity y1 y2} {
    set y1 [expr {max($y1, [dict get $fet yb] + 0.05)}]
    set y2 [expr {min($y2, [dict get $fet yt] - 0.05)}]
    for {set i $parity} {$i <= [dict get $fet nf]} {incr i 2} {
        set centre [expr {[draw_rx_tia_core_strip $fet $i] + 0.115}]
        draw_rx_tia_core_via [expr {$centre - 0.13}] $y1 [expr {$centre + 0.13}] $y2
    }
}

# Gate straps on both pad rows, joined at the given ends of the finger row
proc draw_rx_tia_core_gates {fet sides} {
    set pitch [dict get $fet pitch]
    set first [expr {[dict get $fet ox] + 0.685 + ($pitch - 0.23) / 2.0}]
    set last [expr {$first + ([dict get $fet nf] - 1) * $pitch}]
    set left [expr {"left" in $sides ? [dict get $fet ox] - 0.06 : $first - 0.17}]
    set right [expr {"right" in $sides ? [dict get $fet right] + 0.51 : $last + 0.17}]
    lassign [dict get $fet bottom_pad] b1 b2
    lassign [dict get $fet top_pad] t1 t2
    bw_rect m1 $left $b1 $right $b2
    bw_rect m1 $left $t1 $right $t2
    if {"left" in $sides} {
        bw_rect m1 $left $b1 [expr {$left + 0.26}] $t2
    }
    if {"right" in $sides} {
        bw_rect m1 [expr {$right - 0.26}] $b1 $right $t2
    }
}

# Ring ties to a rail: m1 tabs every 2 um along the ring's tie metal, each
# with a via1 inside the rail band y1..y2
proc draw_rx_tia_core_ties {fet side y1 y2} {
    lassign [dict get $fet ring_$side] r1 r2
    set x [expr {[dict get $fet ox] + 0.1}]
    set last [expr {[dict get $fet right] - 0.1}]
    while {$x + 0.5 <= $last} {
        bw_rect m1 $x [expr {min($r1, $y1)}] [expr {$x + 0.5}] [expr {max($r2, $y2)}]
        draw_rx_tia_core_via [expr {$x + 0.12}] $y1 [expr {$x + 0.38}] $y2
        set x [expr {$x + 2.0}]
    }
}

proc draw_rx_tia_core {} {
    bw_cell rx_tia_core

    # FLOORPLAN
    set vss_top 2.8
    set vdd_bottom 20.2
    set vdd_top 23.2
    set nrow 3.035 ;# NMOS bounding boxes, rings tie down to vss
    set prow 11.6  ;# PMOS bounding boxes, above the 8 um feedback resistors

    # DEVICES
    set nmos_ring {viagb 100 viagt 0}
    set pmos_ring {viagb 0 viagt 100}
    set enn [draw_rx_tia_core_fet xenn sky130_fd_pr__nfet_01v8 1.0 $nrow 0.42 0.15 1 [concat $nmos_ring topc 0]]
    set park [draw_rx_tia_core_fet xpark sky130_fd_pr__nfet_01v8 31.5 $nrow 0.42 0.15 1 [concat $nmos_ring topc 0]]
    set fb [draw_rx_tia_core_fet xfb sky130_fd_pr__nfet_01v8_lvt 40.4 $nrow 6 0.15 4 $nmos_ring]
    set n [draw_rx_tia_core_fet xn sky130_fd_pr__nfet_01v8 46.0 $nrow 4.67 0.15 12 $nmos_ring]
    set enp [draw_rx_tia_core_fet xenp sky130_fd_pr__pfet_01v8 2.735 $prow 0.84 0.15 1 [concat $pmos_ring botc 0]]
    set head [draw_rx_tia_core_fet xhead sky130_fd_pr__pfet_01v8 21.0 $prow 3.5 0.15 32 $pmos_ring]
    set p2 [draw_rx_tia_core_fet xp2 sky130_fd_pr__pfet_01v8 [lindex [dict get $head box] 2] $prow 6 0.15 8 $pmos_ring]
    set p [draw_rx_tia_core_fet xp sky130_fd_pr__pfet_01v8_lvt [lindex [dict get $p2 box] 2] $prow 5 0.35 16 $pmos_ring]
    set width [expr {[lindex [dict get $p box] 2] + 0.3}]
    set degen {}
    foreach i {0 1 2 3} x {6.2 9.8 13.4 17.0} {
        lappend degen [bw_device xdegen$i sky130_fd_pr__res_high_po_2p85 $x $prow {w 2.85 l 0.5 guard 0}]
    }
    # Keep the feedback resistors 3 um or more from xp. Magic's GDS input
    # reads any PMOS gate within 3 um of the diffusion-resistor marker as a
    # standard-threshold device, whatever its LVTN.
    set feedback {}
    foreach i {0 1 2 3} x {34.0 35.5 37.0 38.5} {
        lappend feedback [bw_device xrf$i sky130_fd_pr__res_generic_nd $x 3.1 {w 1 l 7 guard 0}]
    }

    # RAILS
    bw_pin rx_tia_core vss m2 0 0 $width $vss_top
    bw_pin rx_tia_core vdd m2 0 $vdd_bottom $width $vdd_top
    foreach fet [list $enn $park $fb] {
        draw_rx_tia_core_ties $fet bottom 2.35 2.61
    }
    foreach fet [list $enp $head $p2 $p] {
        draw_rx_tia_core_ties $fet top 20.35 20.61
    }

    # PULL-DOWN
    # The vss band climbs over the lower half of xn.
    set nx1 [expr {[draw_rx_tia_core_strip $n 0] - 0.045}]
    set nx2 [expr {[draw_rx_tia_core_strip $n 12] + 0.275}]
    bw_rect m2 $nx1 0 $nx2 6.0
    draw_rx_tia_core_strip_vias $n 0 [dict get $n yb] 5.94
    lassign [dict get $n ring_bottom] r1 r2
    set ring [expr {($r1 + $r2) / 2.0}]
    draw_rx_tia_core_via [expr {[dict get $n ox] + 0.1}] [expr {$ring - 0.13}] [expr {[dict get $n right] + 0.3}] [expr {$ring + 0.13}]
    draw_rx_tia_core_gates $n {left right}

    # OUT
    set outx1 [expr {[draw_rx_tia_core_strip $n 1] - 0.3}]
    bw_rect m2 $outx1 6.3 $nx2 8.85
    draw_rx_tia_core_strip_vias $n 1 6.36 [dict get $n yt]
    set px1 [expr {[draw_rx_tia_core_strip $p2 1] - 0.045}]
    set px2 [expr {[draw_rx_tia_core_strip $p 16] + 0.275}]
    bw_rect m2 $px1 11.6 $px2 14.4
    draw_rx_tia_core_strip_vias $p2 1 [dict get $p2 yb] 14.34
    draw_rx_tia_core_strip_vias $p 1 [dict get $p yb] 14.34
    bw_rect m2 $nx2 6.3 $width 8.3
    bw_pin rx_tia_core out m2 [expr {$width - 0.5}] 6.3 $width 8.3
    bw_rect m2 32.1 10.6 $outx1 11.2

    # PULL-UP
    bw_rect m2 [expr {[draw_rx_tia_core_strip $head 1] - 0.045}] 14.7 $px2 17.6
    draw_rx_tia_core_strip_vias $head 1 14.76 [dict get $head yt]
    draw_rx_tia_core_strip_vias $p2 0 14.76 17.54
    draw_rx_tia_core_strip_vias $p 0 14.76 17.54
    bw_pin rx_tia_core top m2 30.0 15.0 31.0 16.0
    draw_rx_tia_core_gates $p2 {left right}
    draw_rx_tia_core_gates $p {}
    lassign [dict get $p2 bottom_pad] b1 b2
    bw_rect m1 [dict get $p2 right] $b1 [expr {[dict get $p ox] + 1.0}] $b2

    # IN STRAPS AND OUT BARS
    # The gates of xn and xp are joined by narrow m1 fingers, and out climbs
    # from xn to xp in m2 bars between them rather than over them, to keep
    # the in to out capacitance down.
    lassign [dict get $n top_pad] t1 t2
    set in_top [lindex [dict get $p bottom_pad] 1]
    set ox [dict get $n ox]
    set fingers [list [expr {$ox - 0.06}] [expr {$ox + 1.94}] [expr {$ox + 3.94}] [expr {[dict get $n right] - 0.09}]]
    foreach x $fingers {
        bw_rect m1 $x $t1 [expr {$x + 0.6}] $in_top
    }
    foreach x1 [lrange $fingers 0 end-1] x2 [lrange $fingers 1 end] {
        bw_rect m2 [expr {max($x1 + 0.65, $outx1)}] 8.5 [expr {$x2 - 0.05}] 11.9
    }

    # DEGENERATION
    set dx2 [expr {[draw_rx_tia_core_strip $head 32] + 0.275}]
    bw_rect m2 6.2 11.6 $dx2 14.4
    draw_rx_tia_core_strip_vias $head 0 [dict get $head yb] 14.34
    foreach box $degen {
        lassign $box x1 y1 x2 y2
        draw_rx_tia_core_via [expr {$x1 + 0.2}] [expr {$y1 + 0.3}] [expr {$x2 - 0.2}] [expr {$y1 + 1.9}]
        draw_rx_tia_core_via [expr {$x1 + 0.2}] [expr {$y1 + 3.0}] [expr {$x2 - 0.2}] [expr {$y1 + 4.4}]
        bw_rect m2 [expr {$x1 + 0.1}] [expr {$y1 + 3.0}] [expr {$x2 - 0.1}] $vdd_bottom
    }
    bw_pin rx_tia_core degen m2 8.0 12.0 9.0 13.0
    draw_rx_tia_core_gates $head {left}

    # FEEDBACK
    bw_rect m2 34.0 3.13 [expr {[draw_rx_tia_core_strip $fb 3] + 0.275}] 4.8
    draw_rx_tia_core_strip_vias $fb 1 [dict get $fb yb] 4.74
    foreach box $feedback {
        lassign $box x1 y1 x2 y2
        draw_rx_tia_core_via [expr {$x1 + 0.15}] [expr {$y1 + 0.09}] [expr {$x2 - 0.15}] [expr {$y1 + 0.4}]
        draw_rx_tia_core_via [expr {$x1 + 0.15}] [expr {$y2 - 0.4}] [expr {$x2 - 0.15}] [expr {$y2 - 0.09}]
    }
    bw_pin rx_tia_core fbmid m2 36.0 3.6 37.0 4.6
    draw_rx_tia_core_gates $fb {left right}

    # IN
    bw_pin rx_tia_core in m2 0 6.3 0.6 8.3
    bw_rect m2 0 6.3 [expr {[dict get $n ox] + 0.2}] 8.3
    draw_rx_tia_core_strip_vias $fb 0 6.36 8.24
    draw_rx_tia_core_via [expr {[dict get $n ox] - 0.06}] 6.36 [expr {[dict get $n ox] + 0.2}] 8.24

    # ENABLE
    # The single-finger devices have their gate contact on one side only, so
    # that their strips run straight out to the en and enb tracks in m1.
    set en1 5.0
    set en2 5.5
    set enb1 9.0
    set enb2 9.5
    bw_pin rx_tia_core en m2 0 $en1 0.6 $en2
    bw_rect m2 0 $en1 [expr {[dict get $fb ox] + 0.2}] $en2
    bw_rect m2 2.1 $enb1 [expr {[dict get $park ox] + 0.25}] $enb2
    foreach fet [list $enn $park] down {0 1} up {1 0} {
        set down_x [expr {[draw_rx_tia_core_strip $fet $down] + 0.115}]
        draw_rx_tia_core_via [expr {$down_x - 0.13}] [expr {[dict get $fet yb] + 0.05}] [expr {$down_x + 0.13}] [expr {[dict get $fet yt] - 0.05}]
        bw_rect m2 [expr {$down_x - 0.16}] 0 [expr {$down_x + 0.16}] [expr {[dict get $fet yt] - 0.02}]
        set up_x [draw_rx_tia_core_strip $fet $up]
        set gate_x [expr {[dict get $fet ox] - 0.06}]
        lassign [dict get $fet bottom_pad] b1 b2
        bw_rect m1 $gate_x $b1 [expr {[dict get $fet ox] + 0.935}] $b2
        if {$fet eq $enn} {
            bw_rect m1 $up_x [dict get $fet yt] [expr {$up_x + 0.23}] $enb2
            draw_rx_tia_core_via [expr {$up_x - 0.015}] [expr {$enb1 + 0.12}] [expr {$up_x + 0.245}] [expr {$enb2 - 0.12}]
            bw_rect m1 $gate_x $b1 [expr {$gate_x + 0.26}] $en2
            draw_rx_tia_core_via $gate_x [expr {$en1 + 0.12}] [expr {$gate_x + 0.26}] [expr {$en2 - 0.12}]
        } else {
            bw_rect m1 $up_x [dict get $fet yt] [expr {$up_x + 0.23}] 11.2
            draw_rx_tia_core_via [expr {$up_x - 0.015}] 10.73 [expr {$up_x + 0.245}] 11.07
            bw_rect m1 $gate_x $b1 [expr {$gate_x + 0.26}] $enb2
            draw_rx_tia_core_via $gate_x [expr {$enb1 + 0.12}] [expr {$gate_x + 0.26}] [expr {$enb2 - 0.12}]
        }
    }

    set source_x [expr {[draw_rx_tia_core_strip $enp 0] + 0.115}]
    draw_rx_tia_core_via [expr {$source_x - 0.13}] [expr {[dict get $enp yb] + 0.05}] [expr {$source_x + 0.13}] [expr {[dict get $enp yt] - 0.05}]
    bw_rect m2 [expr {$source_x - 0.16}] [expr {[dict get $enp yb] + 0.02}] [expr {$source_x + 0.16}] $vdd_bottom
    set drain_x [draw_rx_tia_core_strip $enp 1]
    bw_rect m1 $drain_x $enb1 [expr {$drain_x + 0.23}] [dict get $enp yb]
    draw_rx_tia_core_via [expr {$drain_x - 0.015}] [expr {$enb1 + 0.12}] [expr {$drain_x + 0.245}] [expr {$enb2 - 0.12}]
    set gate_x [expr {[dict get $enp ox] - 0.06}]
    lassign [dict get $enp top_pad] t1 t2
    bw_rect m1 $gate_x $t1 [expr {[dict get $enp ox] + 0.935}] $t2
    bw_rect m1 $gate_x $en1 [expr {$gate_x + 0.26}] $t2
    draw_rx_tia_core_via $gate_x [expr {$en1 + 0.12}] [expr {$gate_x + 0.26}] [expr {$en2 - 0.12}]
    draw_rx_tia_core_via [expr {[dict get $fb ox] - 0.06}] [expr {$en1 + 0.12}] [expr {[dict get $fb ox] + 0.2}] [expr {$en2 - 0.12}]

    # xhead takes enb from the left end of its lower gate strap
    lassign [dict get $head bottom_pad] b1 b2
    bw_rect m1 20.4 $b1 [expr {[dict get $head ox] + 0.2}] $b2
    bw_rect m1 20.4 $enb1 20.66 $b2
    draw_rx_tia_core_via 20.4 [expr {$enb1 + 0.12}] 20.66 [expr {$enb2 - 0.12}]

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
