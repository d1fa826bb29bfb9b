# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rx_frontend.tcl
# It writes build/layout/CELL.gds for each cell that it draws. BW_CELLS, when
# set, names the cells to draw; by default it draws rx_frontend whole.
#
# Units are microns on the 5 nm grid. Devices come from the kit's generators.
# Inside a block, source and drain straps are m2 over the devices, gates meet
# m1 lines in a channel beside their heads, and m3 jumpers join rows. m3 and
# m4 between blocks belong to the top cell.

drc off
units microns
snap internal
set out_dir build/layout
file mkdir $out_dir

# COMMON
# pin(CELL,NET) lists the pins of each drawn cell as {layer x1 y1 x2 y2}
array set pin {}

proc bw_rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc bw_box {layer x y w h} {
    bw_rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# A wire of the given width along a Manhattan path {x0 y0 x1 y1 ...}
proc bw_wire {layer width points} {
    set h [expr {$width / 2.0}]
    foreach {xa ya} [lrange $points 0 end-2] {xb yb} [lrange $points 2 end] {
        if {$xb eq ""} break
        bw_rect $layer [expr {min($xa, $xb) - $h}] [expr {min($ya, $yb) - $h}] [expr {max($xa, $xb) + $h}] [expr {max($ya, $yb) + $h}]
    }
}

# A contact field of Magic's type centred on (x, y), w by h, with both
# layers' enclosure around it
proc bw_via {type x y {w 0.34} {h 0.34}} {
    set below [dict get {mcon li via1 m1 via2 m2 via3 m3} $type]
    set above [dict get {mcon m1 via1 m2 via2 m3 via3 m4} $type]
    bw_box $below $x $y [expr {$w + 0.17}] [expr {$h + 0.17}]
    bw_box $above $x $y [expr {$w + 0.17}] [expr {$h + 0.17}]
    bw_box $type $x $y $w $h
}

# Least contacts. A via1's longer enclosure lies along y (v) or x (h).
proc bw_mcon {x y} {
    bw_box li $x $y 0.17 0.17
    bw_box m1 $x $y 0.29 0.23
    bw_box mcon $x $y 0.17 0.17
}

proc bw_via1 {x y {dir v}} {
    if {$dir eq "v"} {
        bw_box m1 $x $y 0.26 0.32
        bw_box m2 $x $y 0.26 0.32
    } else {
        bw_box m1 $x $y 0.32 0.26
        bw_box m2 $x $y 0.32 0.26
    }
    bw_box via1 $x $y 0.26 0.26
}

proc bw_via2 {x y} {
    bw_box m2 $x $y 0.37 0.28
    bw_box m3 $x $y 0.33 0.33
    bw_box via2 $x $y 0.28 0.28
}

proc bw_via3 {x y} {
    bw_box m3 $x $y 0.33 0.38
    bw_box m4 $x $y 0.33 0.33
    bw_box via3 $x $y 0.32 0.32
}

proc bw_pin {cell net layer x1 y1 x2 y2} {
    global pin
    bw_rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $net c $layer
    port make
    lappend pin($cell,$net) [list $layer $x1 $y1 $x2 $y2]
}

# A generated device with the lower-left of its box at (x, y)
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

# Start a cell, or empty it. metal is li when only supply strips keep the
# generator's m1 (see bw_fet), or full.
proc bw_cell {cell {metal full}} {
    global dev rows track line reach jumpers bw_metal
    foreach name {dev rows track line reach} {
        array unset $name
        array set $name {}
    }
    set jumpers {}
    set bw_metal $metal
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

# DEVICES
# A generated FET with no guard ring and its gate heads all on one side
# (top or bottom), with the head side of its diffusion at y and the
# diffusion's left edge at x. Heads at 0.48 um pitch are too close for poly
# and li spacing, so they are merged by a poly and li bar and the device has
# one gate. Longer fingers keep a head each, and a gate named tie is tied to
# its outer strip, which makes the finger a shorted dummy. A device with
# heads on both sides (side both, y at its diffusion's bottom) keeps the
# generator's own order, the even fingers' heads below and the odd ones'
# above, so that every finger can have a gate of its own.
proc bw_pitch {l nf} {
    return [expr {$nf == 1 ? $l + 0.29 : max($l + 0.29, 0.48)}]
}

proc bw_fet {name type x y w nf l side gates nets {cover ""}} {
    global dev bw_metal
    set pmos [string match *pfet* $type]

    # In li cells only supply strips keep the generator's m1, which carries
    # their current to the tap. Signal strips stay li with one contact at
    # their strap, because m1 along every strip more than doubles the
    # coupling between neighbouring strips. The generator's drains are the
    # even strips.
    foreach parity [expr {$cover eq "" ? {0 1} : {}}] {
        set full [expr {$bw_metal eq "full"}]
        for {set k $parity} {$k <= $nf} {incr k 2} {
            if {[lindex $nets $k] in {vdd vss}} {
                set full 1
            }
        }
        lappend cover [expr {$full ? 100 : 0}]
    }
    set params [list w $w l $l nf $nf guard 0 viagate 0 viadrn [lindex $cover 0] viasrc [lindex $cover 1]]
    if {$side ne "both"} {
        lappend params min_allc 0 topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}]
    }
    set sign [expr {$side eq "top" ? 1 : -1}]
    if {$side eq "top"} {
        set y1 [expr {$y - $w}]
        set box_y [expr {$y1 - ($pmos ? 0.31 : 0.13)}]
    } else {
        set y1 $y
        set box_y [expr {$y - ($pmos ? 0.5 : 0.44)}]
    }
    bw_device $name $type [expr {$x - ($pmos ? 0.18 : 0)}] $box_y $params

    # STRIPS AND HEADS
    set pitch [bw_pitch $l $nf]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + 0.145 + $k * $pitch}]
    }
    set heads {}
    for {set j 0} {$j < $nf} {incr j} {
        lappend heads [expr {$x + 0.145 + ($j + 0.5) * $pitch}]
    }
    set li_near [expr {$pmos ? 0.235 : 0.19}]
    set li_far [expr {$pmos ? 0.405 : 0.36}]
    set head_li [lsort -real [list [expr {$y + $sign * $li_near}] [expr {$y + $sign * $li_far}]]]
    if {[llength $gates] == 1 && $nf > 1} {
        set hx1 [expr {[lindex $heads 0] - 0.165}]
        set hx2 [expr {[lindex $heads end] + 0.165}]
        set poly [lsort -real [list [expr {$y + $sign * ($pmos ? 0.155 : 0.11)}] [expr {$y + $sign * ($pmos ? 0.485 : 0.44)}]]]
        bw_rect poly $hx1 [lindex $poly 0] $hx2 [lindex $poly 1]
        bw_rect li $hx1 [lindex $head_li 0] $hx2 [lindex $head_li 1]
        set heads [list [expr {($hx1 + $hx2) / 2.0}]]
        set span [expr {($hx2 - $hx1) / 2.0 - 0.085}]
    } else {
        set span 0
    }

    # DUMMY TIES
    set j 0
    foreach gate $gates head $heads {
        if {$gate eq "tie"} {
            set strip [lindex $strips [expr {$j == 0 ? 0 : $nf}]]
            bw_rect li [expr {min($strip, $head) - 0.085}] [lindex $head_li 0] [expr {max($strip, $head) + 0.085}] [lindex $head_li 1]
            set edge [expr {$y - $sign * 0.1}]
            set far [lindex $head_li [expr {$side eq "top"}]]
            bw_rect li [expr {$strip - 0.085}] [expr {min($edge, $far)}] [expr {$strip + 0.085}] [expr {max($edge, $far)}]
        }
        incr j
    }
    # HEADS BY SIDE
    set up {}
    set down {}
    set j 0
    foreach gate $gates head $heads {
        set both [expr {$side eq "both" && ($nf == 1 || $l >= 0.26)}]
        if {$side eq "top" || $both || ($side eq "both" && $j % 2)} {
            lappend up $gate $head $span
        }
        if {$side eq "bottom" || $both || ($side eq "both" && $j % 2 == 0)} {
            lappend down $gate $head $span
        }
        incr j
    }
    set metal {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend metal [expr {[lindex $cover [expr {$k % 2}]] == 100}]
    }
    set y2 [expr {$y1 + $w}]
    set dev($name) [dict create side $side x1 $x x2 [expr {$x + $nf * $pitch + 0.29}] y1 $y1 y2 $y2 \
        strips $strips nets $nets heads $heads gates $gates up $up down $down \
        li_up [list [expr {$y2 + $li_near}] [expr {$y2 + $li_far}]] li_down [list [expr {$y1 - $li_far}] [expr {$y1 - $li_near}]] \
        metal $metal]
}

# Strip nets of nf fingers, source first
proc sd {source drain nf} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend nets [expr {$k % 2 ? $drain : $source}]
    }
    return $nets
}

proc strip_x {name net {index 0}} {
    global dev
    set xs {}
    foreach x [dict get $dev($name) strips] strip_net [dict get $dev($name) nets] {
        if {$strip_net eq $net} {
            lappend xs $x
        }
    }
    return [lindex $xs $index]
}

proc gate_x {name {index 0}} {
    global dev
    return [lindex [dict get $dev($name) heads] $index]
}

# ROWS
# A row of devices {name type w nf l gates nets}, left to right with 0.35 um
# between diffusions and centred on xc. {gap G} widens one space and {at X}
# puts the next diffusion's left edge at X.
proc bw_width {entries} {
    set x 0
    foreach entry $entries {
        lassign $entry name type w nf l
        if {$name eq "gap"} {
            set x [expr {$x + $type}]
        } elseif {$name ne "at"} {
            set x [expr {$x + $nf * [bw_pitch $l $nf] + 0.29 + 0.35}]
        }
    }
    return [expr {$x - 0.35}]
}

proc bw_row {row side y xc entries} {
    global rows
    set x [expr {$xc - [bw_width $entries] / 2.0}]
    foreach entry $entries {
        lassign $entry name type w nf l gates nets cover
        if {$name eq "gap"} {
            set x [expr {$x + $type}]
        } elseif {$name eq "at"} {
            set x $type
        } else {
            bw_fet $name $type $x $y $w $nf $l $side $gates $nets $cover
            lappend rows($row) $name
            set x [expr {$x + $nf * [bw_pitch $l $nf] + 0.29 + 0.35}]
        }
    }
}

# WIRING
# track(ROW,NET) is the y of a net's m2 strap over a row, line(CHANNEL,NET)
# the y of its m1 line in a gate channel, and reach(LEVEL,NET) the further
# x that a strap or line must reach for a jumper or a pin.

# Lines of a gate channel from y0 up, a level each, where a level holds the
# nets whose lines share a y. Returns the last line's y.
proc bw_channel {channel y0 levels} {
    global line
    set y $y0
    foreach level $levels {
        foreach net $level {
            set line($channel,$net) $y
        }
        set y [expr {$y + 0.45}]
    }
    return [expr {$y - 0.45}]
}

# Distance from a row's heads to the nearest line, clear of li and poly
proc bw_clear {type} {
    return [expr {[string match *pfet* $type] ? 0.66 : 0.615}]
}

# m3 jumper at x through the levels of one net: {row R}, {line C}, {tap Y}
# (m1), {rail Y} (m2) or {edge Y}. A jumper that meets another net's moves
# sideways by the least step that clears it.
proc bw_jump {net x levels} {
    global track line reach jumpers
    set ys {}
    set ends {}
    foreach level $levels {
        lassign $level kind name
        switch $kind {
            row {set y $track($name,$net)}
            line {set y $line($name,$net)}
            default {set y $name}
        }
        lappend ys $y
        set margin [expr {$kind eq "edge" ? 0 : 0.165}]
        lappend ends [expr {$y - $margin}] [expr {$y + $margin}]
    }
    set y1 [tcl::mathfunc::min {*}$ends]
    set y2 [tcl::mathfunc::max {*}$ends]
    foreach step {0 0.1 -0.1 0.2 -0.2 0.3 -0.3 0.4 -0.4 0.5 -0.5 0.6 -0.6 0.7 -0.7 0.8 -0.8 0.9 -0.9 1.0 -1.0 1.1 -1.1 1.2 -1.2} {
        set free 1
        foreach other $jumpers {
            lassign $other ox oy1 oy2 onet
            set dx [expr {abs($x + $step - $ox)}]
            if {($onet ne $net || $dx > 0.001) && $dx < 0.63 && $y1 < $oy2 + 0.3 && $y2 > $oy1 - 0.3} {
                set free 0
            }
        }
        if {$free} break
    }
    if {!$free} {
        error "no room for the $net jumper near x = $x"
    }
    set x [expr {$x + $step}]
    lappend jumpers [list $x $y1 $y2 $net]
    foreach level $levels y $ys {
        lassign $level kind name
        switch $kind {
            row {lappend reach($name,$net) $x}
            line {
                lappend reach($name,$net) $x
                bw_via1 $x $y h
            }
            tap {bw_via1 $x $y h}
        }
        if {$kind ne "edge"} {
            bw_via2 $x $y
        }
    }
    bw_rect m3 [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] $y2
    return $x
}

# Straps, with a contact on every strip of the net. A li strip reaches a
# strap beyond its diffusion in li, an m1 strip in m1.
proc bw_straps {} {
    global track rows dev reach
    foreach key [array names track] {
        lassign [split $key ,] row net
        set y $track($key)
        set xs {}
        foreach name $rows($row) {
            set d $dev($name)
            foreach x [dict get $d strips] strip_net [dict get $d nets] m1 [dict get $d metal] {
                if {$strip_net ne $net} continue
                set layer [expr {$m1 ? "m1" : "li"}]
                set half [expr {$m1 ? 0.115 : 0.085}]
                set y1 [dict get $d y1]
                set y2 [dict get $d y2]
                if {$y < $y1 + 0.1} {
                    bw_rect $layer [expr {$x - $half}] [expr {$y - 0.16}] [expr {$x + $half}] $y1
                } elseif {$y > $y2 - 0.1} {
                    bw_rect $layer [expr {$x - $half}] $y2 [expr {$x + $half}] [expr {$y + 0.16}]
                }
                if {!$m1} {
                    bw_mcon $x $y
                }
                bw_via1 $x $y
                lappend xs $x
            }
        }
        if {[info exists reach($key)]} {
            lappend xs {*}$reach($key)
        }
        if {$xs eq ""} {
            error "no strip of $net in row $row"
        }
        bw_rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.14}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.14}]
    }
}

# Supply strips run on m1 straight to the tap beyond their row's back edge
proc bw_supplies {row tap_y} {
    global rows dev
    foreach name $rows($row) {
        set d $dev($name)
        set edge [dict get $d [expr {[dict get $d side] eq "top" ? "y1" : "y2"}]]
        foreach x [dict get $d strips] net [dict get $d nets] {
            if {$net in {vdd vss}} {
                bw_rect m1 [expr {$x - 0.115}] [expr {min($edge, $tap_y)}] [expr {$x + 0.115}] [expr {max($edge, $tap_y)}]
            }
        }
    }
}

# Gate stubs in li from the heads of the lower row up, and of the upper row
# down, to their lines, and the lines. A stub from a head bar moves along the
# bar, by the least step, clear of the other row's stubs. Stubs that meet one
# line from both sides share one contact.
proc bw_lines {channel lower upper} {
    global rows dev line reach
    array set xs {}
    set pending {}
    foreach row [list $lower $upper] {
        if {$row eq ""} continue
        set facing [expr {$row eq $lower ? "up" : "down"}]
        foreach name $rows($row) {
            set d $dev($name)
            lassign [dict get $d li_$facing] li1 li2
            foreach {net x span} [dict get $d $facing] {
                if {![info exists line($channel,$net)]} continue
                set y $line($channel,$net)
                if {$facing eq "up"} {
                    lappend pending [list $span $x $li2 [expr {$y + 0.085}] $net]
                } else {
                    lappend pending [list $span $x [expr {$y - 0.085}] $li1 $net]
                }
            }
        }
    }
    set placed {}
    foreach stub [lsort -real -index 0 $pending] {
        lassign $stub span x y1 y2 net
        set found ""
        for {set k 0} {$k <= 2 * int($span / 0.05)} {incr k} {
            set step [expr {($k % 2 ? -1 : 1) * (($k + 1) / 2) * 0.05}]
            set free 1
            foreach other $placed {
                lassign $other ox oy1 oy2 onet
                if {$onet ne $net && abs($x + $step - $ox) < 0.34 && $y1 < $oy2 + 0.17 && $y2 > $oy1 - 0.17} {
                    set free 0
                }
            }
            if {$free} {
                set found [expr {$x + $step}]
                break
            }
        }
        if {$found eq ""} {
            error "no room for the $net stub near x = $x in $channel"
        }
        bw_rect li [expr {$found - 0.085}] $y1 [expr {$found + 0.085}] $y2
        lappend placed [list $found $y1 $y2 $net]
        lappend xs($net) $found
    }
    foreach net [array names xs] {
        set y $line($channel,$net)
        set previous -1e9
        foreach x [lsort -real $xs($net)] {
            if {$x - $previous < 0.36} {
                bw_rect li $previous [expr {$y - 0.085}] $x [expr {$y + 0.085}]
                continue
            }
            bw_mcon $x $y
            set previous $x
        }
    }
    foreach key [array names line $channel,*] {
        set net [lindex [split $key ,] 1]
        set points {}
        if {[info exists xs($net)]} {
            lappend points {*}$xs($net)
        }
        if {[info exists reach($key)]} {
            lappend points {*}$reach($key)
        }
        if {$points eq ""} {
            error "nothing on line $net of $channel"
        }
        set y $line($key)
        bw_rect m1 [expr {[tcl::mathfunc::min {*}$points] - 0.16}] [expr {$y - 0.115}] \
            [expr {[tcl::mathfunc::max {*}$points] + 0.16}] [expr {$y + 0.115}]
    }
}

# Tap strip 0.6 um tall with li, contacts and m1 along it
proc bw_tap {kind x1 x2 y} {
    set y1 [expr {$y - 0.3}]
    set y2 [expr {$y + 0.3}]
    bw_rect [expr {$kind eq "p" ? "psd" : "nsd"}] $x1 $y1 $x2 $y2
    bw_rect li [expr {$x1 + 0.125}] [expr {$y1 + 0.125}] [expr {$x2 - 0.125}] [expr {$y2 - 0.125}]
    bw_rect [expr {$kind eq "p" ? "psc" : "nsc"}] [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    bw_rect m1 [expr {$x1 + 0.125}] [expr {$y1 + 0.14}] [expr {$x2 - 0.125}] [expr {$y2 - 0.14}]
    bw_rect mcon [expr {$x1 + 0.3}] [expr {$y1 + 0.215}] [expr {$x2 - 0.3}] [expr {$y2 - 0.215}]
}

# Supply rail of a cell on a tap, m2 over its whole width
proc bw_rail {cell net kind width y} {
    bw_tap $kind 0.2 [expr {$width - 0.2}] $y
    bw_rect via1 0.5 [expr {$y - 0.13}] [expr {$width - 0.5}] [expr {$y + 0.13}]
    bw_pin $cell $net m2 0 [expr {$y - 0.3}] $width [expr {$y + 0.3}]
}

# RX_SA
# Straps of the trim row, beyond its diffusion on both sides. Heads on both
# sides leave no room for li, so each strip has one contact at the end that
# faces its strap and meets it in m1. No strip carries m1 beside a strip of the
# other net, which keeps the preamp outputs from coupling into tailt.
proc bw_trim_straps {tracks} {
    global rows dev reach
    foreach {net y} $tracks {
        set xs {}
        foreach name $rows(tr) {
            set d $dev($name)
            set y1 [dict get $d y1]
            set y2 [dict get $d y2]
            set end [expr {$y < $y1 ? $y1 + 0.085 : $y2 - 0.085}]
            foreach x [dict get $d strips] strip_net [dict get $d nets] {
                if {$strip_net ne $net} continue
                bw_mcon $x $end
                bw_rect m1 [expr {$x - 0.16}] [expr {min($y, $end)}] [expr {$x + 0.16}] [expr {max($y, $end)}]
                bw_via1 $x $y h
                lappend xs $x
            }
        }
        if {[info exists reach(tr,$net)]} {
            lappend xs {*}$reach(tr,$net)
        }
        bw_rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.14}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.14}]
    }
}

# Rows from the bottom: the latch PMOS and NMOS about their gate channel,
# the preamp NMOS and the precharge about theirs, the trim units between a
# channel below and one above, and the trim drivers about their channel. The
# input pair and tails are ABBA with a dummy at each end, and the two trim
# banks are mirror images about the middle.
proc draw_rx_sa {} {
    global dev track line reach
    bw_cell rx_sa li
    set nfet sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set pattern {4 3 4 2 4 3 4 1 4 3 4 2 4 3 4}
    set xc 18.6
    set width [expr {2 * $xc}]

    # LATCH
    set rail_y 0.5
    set p2_y 5.7
    bw_row p2 top $p2_y $xc [list \
        [list xkq_p $pfet 0.42 1 0.5 qb {vdd q}] \
        [list xqup $pfet 4 1 0.15 set {vdd q}] \
        [list xset_p $pfet 2 1 0.15 latp {vdd set}] \
        [list xlat_pp $plvt 4 2 0.35 latn {tail2 latp tail2}] \
        [list xtail2 $pfet 4.5 8 0.15 ckb [sd vdd tail2 8]] \
        [list xlat_pn $plvt 4 2 0.35 latp {tail2 latn tail2}] \
        [list xclr_p $pfet 2 1 0.15 latn {clear vdd}] \
        [list xqbup $pfet 4 1 0.15 clear {qb vdd}] \
        [list xkqb_p $pfet 0.42 1 0.5 q {qb vdd}]]
    set last [bw_channel latch [expr {$p2_y + [bw_clear $pfet]}] {{set clear} q vdd latp ckb latn vss qb {dip din}}]
    set n2_y [expr {$last + [bw_clear $nfet]}]
    bw_row n2 bottom $n2_y $xc [list \
        [list xkq_n $nfet 0.42 1 0.5 qb {vss q}] \
        [list xqdn $nfet 2 1 0.15 latn {q vss}] \
        [list xset_n $nfet 1.5 2 0.15 latp {vss set vss}] \
        [list xin_p $nfet 2 1 0.15 dip {vss latp}] \
        [list xlat_np $nlvt 4 1 0.15 latn {vss latp}] \
        [list xlat_nn $nlvt 4 1 0.15 latp {latn vss}] \
        [list xin_n $nfet 2 1 0.15 din {latn vss}] \
        [list xclr_n $nfet 1.5 2 0.15 latn {vss clear vss}] \
        [list xqbdn $nfet 2 1 0.15 latp {vss qb}] \
        [list xkqb_n $nfet 0.42 1 0.5 q {qb vss}]]

    # PREAMP
    set tap1_y [expr {$n2_y + 4.6}]
    set n1_y [expr {$tap1_y + 5.6}]
    set half [list \
        [list dummy_a $nfet 5 1 0.15 tie {vss vss}] \
        [list xtail_p_a $nfet 2 1 0.15 ck {vss tailp}] \
        [list xpair_p_a $nlvt 5 2 0.15 inp {tailp dip tailp}] \
        [list xpair_n_a $nlvt 5 2 0.15 inn {tailn din tailn}] \
        [list xtail_n_a $nfet 2 1 0.15 ck {tailn vss}]]
    set mirror {}
    foreach entry [lreverse $half] {
        lassign $entry name type w nf l gates nets
        lappend mirror [list [string map {_a _b} $name] $type $w $nf $l $gates [lreverse $nets]]
    }
    bw_row n1 top $n1_y $xc [concat $half [list [list xeq $nfet 1 1 0.15 ckb {tailp tailn}]] $mirror]
    bw_row n1 top $n1_y 0 [list [list at [expr {[dict get $dev(dummy_b) x2] + 0.8}]] \
        [list xckb_n $nfet 4 2 0.15 ck {vss ckb vss}] [list xtailt $nfet 1.35 1 0.15 ck {vss tailt}]]

    # PRECHARGE
    # The ck line lies between the input lines, and ckb keeps away from both.
    set last [bw_channel clock [expr {$n1_y + [bw_clear $nfet]}] {ckb {} inp ck inn}]
    set p1_y [expr {$last + [bw_clear $pfet]}]
    set dip_x [strip_x xpair_p_a dip]
    set din_x [expr {$width - $dip_x}]
    bw_row p1 bottom $p1_y 0 [list \
        [list at [expr {$dip_x - 0.625}]] [list xpre_p $pfet 3 2 0.15 ck {vdd dip vdd}] \
        [list at [expr {$din_x - 0.625}]] [list xpre_n $pfet 3 2 0.15 ck {vdd din vdd}] \
        [list at [dict get $dev(xckb_n) x1]] [list xckb_p $pfet 2 2 0.15 ck {vdd ckb vdd}]]

    # TRIM
    # Each unit steers tailt's current from one preamp output, and its strips
    # alternate between that output and tailt, so the fingers take the heads
    # of both sides: the bit 4 units above, the others below. tailt's strips
    # keep their m1 and meet a strap under the row.
    set tap2_y [expr {$p1_y + 3.6}]
    set tap3_y [expr {$tap2_y + 1.4}]
    foreach side {b d} {
        set units($side) [lmap bit $pattern {string cat t $bit $side}]
    }
    set dip_gates [list vdd vdd vdd {*}$units(b) t0b {*}[lreverse $units(b)] vss]
    set din_gates [lreverse [list vss vss vss {*}$units(d) t0d {*}[lreverse $units(d)] calb]]
    set last [bw_channel trim_low [expr {$tap3_y + 0.455}] {{t3b t3d} {t2b t2d} {t1b t1d} {t0b t0d} {vdd calb} vss}]
    set tr_y [expr {$last + 1.0}]
    set nf [llength $dip_gates]
    set bank [expr {$nf * 0.48 + 0.29}]
    bw_row tr both $tr_y 0 [list \
        [list at [expr {$xc - 0.5 - $bank}]] [list xtrim_p $nfet 0.42 $nf 0.15 $dip_gates [sd dip tailt $nf] {0 0}] \
        [list at [expr {$xc + 0.5}]] [list xtrim_n $nfet 0.42 $nf 0.15 $din_gates [sd tailt din $nf] {0 0}]]
    set last [bw_channel trim_high [expr {$tr_y + 0.42 + [bw_clear $nfet]}] {{t4b t4d} {vdd vss}}]

    # TRIM DRIVERS
    set tap4_y [expr {$last + 0.5}]
    set dp_y [expr {$tap4_y + 0.6 + 1.68}]
    foreach kind {p n} {
        set type [expr {$kind eq "p" ? $pfet : $nfet}]
        set supply [expr {$kind eq "p" ? "vdd" : "vss"}]
        set drivers($kind) [list [list xcalb_$kind $type 0.42 1 0.15 cal [list $supply calb]] {gap 0.3}]
        foreach side {b d} bits {{4 3 2 1 0} {0 1 2 3 4}} {
            foreach bit $bits {
                set nf [expr {$bit > 2 ? 1 << ($bit - 2) : 1}]
                set w [expr {$bit > 2 ? 1.68 : 0.42 * (1 << $bit)}]
                set in [expr {$side eq "b" ? "t$bit" : "t${bit}b"}]
                lappend drivers($kind) [list xt$bit${side}_$kind $type $w $nf 0.15 $in [sd $supply t$bit$side $nf]] {gap 0.3}
            }
        }
    }
    bw_row dp top $dp_y $xc $drivers(p)
    set last [bw_channel driver [expr {$dp_y + [bw_clear $pfet]}] {{cal t0 t1 t2 t3 t4} t4b t3b t2b t1b t0b}]
    set dn_y [expr {$last + [bw_clear $nfet]}]
    bw_row dn bottom $dn_y $xc $drivers(n)
    set tap5_y [expr {$dn_y + 1.68 + 0.6}]
    set height [expr {$tap5_y + 0.3}]

    # TRACKS
    set outputs {calb t4b t3b t2b t1b t0b t0d t1d t2d t3d t4d}
    foreach {row y nets} [list \
        p2 [expr {$p2_y - 0.3}] {latp latn} \
        p2 [expr {$p2_y - 0.75}] {tail2} \
        p2 [expr {$p2_y - 1.2}] {set clear} \
        p2 [expr {$p2_y - 1.65}] {q qb} \
        n2 [expr {$n2_y + 0.3}] {latp latn} \
        n2 [expr {$n2_y + 0.75}] {set clear} \
        n2 [expr {$n2_y + 1.2}] {q qb} \
        n1 [expr {$n1_y - 0.4}] {tailn ckb tailt} \
        n1 [expr {$n1_y - 1.4}] {din} \
        n1 [expr {$n1_y - 2.4}] {dip} \
        n1 [expr {$n1_y - 3.4}] {tailp} \
        p1 [expr {$p1_y + 0.4}] {dip din ckb} \
        tr [expr {$tr_y + 0.59}] {dip din} \
        tr [expr {$tr_y - 0.5}] {tailt} \
        dp [expr {$dp_y - 0.21}] $outputs \
        dn [expr {$dn_y + 0.21}] $outputs] {
        foreach net $nets {
            set track($row,$net) $y
        }
    }

    # Paired nets span the same strips, so that both sides see the same wire
    foreach net {tailp tailn} {
        lappend reach(n1,$net) [strip_x xtail_p_a tailp] [strip_x xtail_p_b tailp]
    }
    lappend reach(n1,din) $dip_x
    lappend reach(n1,dip) $din_x

    # JUMPERS
    bw_jump dip $dip_x {{line latch} {row n1} {row p1} {row tr}}
    bw_jump din $din_x {{line latch} {row n1} {row p1} {row tr}}
    foreach net {latp latn set clear} name {xlat_np xlat_nn xset_n xclr_n} {
        bw_jump $net [strip_x $name $net] {{row n2} {line latch} {row p2}}
    }
    bw_jump q [expr {[dict get $dev(xkq_n) x1] - 0.4}] {{row n2} {line latch} {row p2}}
    bw_jump qb [expr {[dict get $dev(xkqb_n) x2] + 0.4}] {{row n2} {line latch} {row p2}}
    bw_jump ckb [gate_x xeq] {{line latch} {line clock}}
    bw_jump ckb [strip_x xckb_n ckb] {{row n1} {line clock} {row p1}}
    bw_jump tailt [strip_x xtailt tailt] {{row n1} {row tr}}
    bw_jump calb [strip_x xcalb_n calb] {{row dn} {row dp} {line trim_low}}
    foreach bit {4 3 2 1 0} {
        set trim [expr {$bit == 4 ? "trim_high" : "trim_low"}]
        bw_jump t${bit}b [strip_x xt${bit}b_n t${bit}b] [list {row dn} {line driver} {row dp} [list line $trim]]
        bw_jump t${bit}d [strip_x xt${bit}d_n t${bit}d end] [list {row dn} {row dp} [list line $trim]]
    }

    # PINS AND SUPPLIES
    # ck, q and qb leave on the left, the inputs on the right, and the trims
    # and cal at the top.
    foreach {net channel edge} {ck clock 0 q latch 0 qb latch 0 inp clock 1 inn clock 1} {
        set y $line($channel,$net)
        set x [expr {$edge ? $width - 0.25 : 0.25}]
        lappend reach($channel,$net) $x
        bw_via1 $x $y h
        bw_pin rx_sa $net m2 [expr {$x - 0.25}] [expr {$y - 0.14}] [expr {$x + 0.25}] [expr {$y + 0.14}]
    }
    foreach net {cal t0 t1 t2 t3 t4} name {xcalb_n xt0b_n xt1b_n xt2b_n xt3b_n xt4b_n} {
        set x [bw_jump $net [expr {[dict get $dev($name) x1] - 0.4}] [list {line driver} [list edge $height]]]
        bw_pin rx_sa $net m3 [expr {$x - 0.165}] [expr {$height - 0.4}] [expr {$x + 0.165}] $height
    }
    lappend reach(latch,vdd) [dict get $dev(xkqb_p) x2]
    lappend reach(latch,vss) [dict get $dev(xkq_n) x1]
    bw_jump vdd 0.6 [list [list rail $rail_y] {line latch} [list tap $tap2_y] {line trim_low} {line trim_high} [list tap $tap4_y]]
    bw_jump vss [expr {$width - 0.6}] [list {line latch} [list tap $tap1_y] [list tap $tap3_y] {line trim_low} {line trim_high} [list rail $tap5_y]]

    # DRAWING
    set trim_tracks {}
    foreach net {dip din tailt} {
        lappend trim_tracks $net $track(tr,$net)
        unset track(tr,$net)
    }
    bw_straps
    bw_trim_straps $trim_tracks
    foreach row {p2 n2 n1 p1 dp dn} tap [list $rail_y $tap1_y $tap1_y $tap2_y $tap4_y $tap5_y] {
        bw_supplies $row $tap
    }
    bw_lines latch p2 n2
    bw_lines clock n1 p1
    bw_lines trim_low {} tr
    bw_lines trim_high tr {}
    bw_lines driver dp dn
    bw_rail rx_sa vdd n $width $rail_y
    bw_tap p 0.2 [expr {$width - 0.2}] $tap1_y
    bw_tap n 0.2 [expr {$width - 0.2}] $tap2_y
    bw_tap p 0.2 [expr {$width - 0.2}] $tap3_y
    bw_tap n 0.2 [expr {$width - 0.2}] $tap4_y
    bw_rail rx_sa vss p $width $tap5_y
    bw_rect nwell 0 0 $width [expr {$p2_y + 0.5}]
    bw_rect nwell 0 [expr {$p1_y - 0.5}] $width [expr {$tap2_y + 0.5}]
    bw_rect nwell 0 [expr {$tap4_y - 0.5}] $width [expr {$dp_y + 0.5}]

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
        lappend degen [bw_device xdegen$i sky130_fd_pr__res_high_po_2p85 $x $prow {w 2.85 l 0.51 guard 0}]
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
    set park1 9.95
    set park2 10.45
    bw_rect m2 2.1 $enb1 21.0 $enb2
    bw_pin rx_tia_core park m2 0 $park1 0.6 $park2
    bw_rect m2 0 $park1 [expr {[dict get $park ox] + 0.2}] $park2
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
            bw_rect m1 $gate_x $b1 [expr {$gate_x + 0.26}] $park2
            draw_rx_tia_core_via $gate_x [expr {$park1 + 0.12}] [expr {$gate_x + 0.26}] [expr {$park2 - 0.12}]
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
# Terminal positions of a generated MOS device (guard ring on), measured from
# the generator's output. Pads are the gate contacts on m1. At l = 0.15 and
# more than one finger the generator alternates them bottom and top. Magic's
# box for an NMOS or a resistor is 0.055 um larger on every side than its
# drawn shapes.
proc draw_rx_ref_fet {name type x y w l nf} {
    lassign [bw_device $name $type $x $y [list w $w l $l nf $nf guard 1]] x1 y1 x2 y2
    if {[string match *pfet* $type]} {
        set shift 0
        set edge 0.835
        set end 1.095
        set pad 0.775
        set ring 0.265
    } else {
        set shift 0.055
        set edge 0.78
        set end 0.995
        set pad 0.72
        set ring 0.21
    }
    set pitch [expr {max($l + 0.29, 0.48)}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x1 + $shift + $edge + $i * $pitch}]
    }
    set bottom {}
    set top {}
    for {set i 0} {$i < $nf} {incr i} {
        set xp [expr {$x1 + $shift + $edge + ($i + 0.5) * $pitch}]
        if {$l > 0.15 || $nf == 1 || $i % 2 == 0} {lappend bottom $xp}
        if {$l > 0.15 || $nf == 1 || $i % 2 == 1} {lappend top $xp}
    }
    set y1 [expr {$y1 + $shift}]
    set y2 [expr {$y2 - $shift}]

    # Spare gate contacts alone are under the m1 area rule
    foreach side {bottom top} yp [list [expr {$y1 + $pad}] [expr {$y2 - $pad}]] {
        set xs [set $side]
        bw_wire m1 0.23 [list [expr {[lindex $xs 0] - 0.11}] $yp [expr {[lindex $xs end] + 0.11}] $yp]
    }

    return [dict create x1 [expr {$x1 + $shift}] y1 $y1 x2 [expr {$x2 - $shift}] y2 $y2 \
        strips $strips strip_bottom [expr {$y1 + $end}] strip_top [expr {$y2 - $end}] \
        pad_bottom [expr {$y1 + $pad}] pad_top [expr {$y2 - $pad}] \
        bottom $bottom top $top \
        ring_bottom [expr {$y1 + $ring}] ring_top [expr {$y2 - $ring}]]
}

# Guard ring li up to a supply rail on m2
proc draw_rx_ref_tie {x y} {
    bw_rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    bw_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    bw_rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    bw_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc draw_rx_ref_ties {d edge} {
    set y [dict get $d $edge]
    set x1 [expr {[dict get $d x1] + 0.6}]
    set x2 [expr {[dict get $d x2] - 0.6}]
    set count [expr {max(2, int(($x2 - $x1) / 1.5) + 1)}]
    for {set i 0} {$i < $count} {incr i} {
        draw_rx_ref_tie [expr {$x1 + $i * ($x2 - $x1) / ($count - 1)}] $y
    }
}

# Vertical m1 riser with a via1 at each listed height
proc draw_rx_ref_riser {x ya yb {vias {}}} {
    bw_wire m1 0.23 [list $x $ya $x $yb]
    foreach y $vias {
        bw_via1 $x $y
    }
}

proc draw_rx_ref {} {
    bw_cell rx_ref
    set width 50.0
    set vdd_y 21.35

    # RAILS AND TRACKS
    set rail 1.2
    set track(vss) 10.4
    set track(en) 11.0
    set track(enb) 11.6
    set track(sum) 12.2
    set track(ref) 12.8
    set track(vdd) 13.4
    bw_pin rx_ref vss m2 0 0 $width $rail
    bw_pin rx_ref vdd m2 0 $vdd_y $width [expr {$vdd_y + $rail}]

    # NMOS ROW
    set y_nmos 0.3
    set enable_n [draw_rx_ref_fet xenn sky130_fd_pr__nfet_01v8 0.6 $y_nmos 0.42 0.15 1]
    set park [draw_rx_ref_fet xpark sky130_fd_pr__nfet_01v8 4.0 $y_nmos 0.42 0.15 1]
    set stack [draw_rx_ref_fet xstack sky130_fd_pr__nfet_01v8_lvt 7.4 $y_nmos 3 0.5 16]
    set loout [draw_rx_ref_fet xloout sky130_fd_pr__nfet_01v8 23.0 $y_nmos 1 0.15 1]
    set feedback [draw_rx_ref_fet xfb sky130_fd_pr__nfet_01v8_lvt 26.4 $y_nmos 6 0.15 1]
    lassign [bw_device xrf sky130_fd_pr__res_generic_nd 29.8 $y_nmos {w 1 l 7}] rf_x1 rf_y1 rf_x2 rf_y2
    set gain_n [draw_rx_ref_fet xn sky130_fd_pr__nfet_01v8 33.67 $y_nmos 4.67 0.15 3] ;# 14 um rounded up to the 10 nm finger grid
    foreach d [list $enable_n $park $stack $loout $feedback $gain_n] {
        draw_rx_ref_ties $d ring_bottom
    }
    draw_rx_ref_tie [expr {$rf_x1 + 0.9}] [expr {$rf_y1 + 0.265}]
    draw_rx_ref_tie [expr {$rf_x1 + 1.6}] [expr {$rf_y1 + 0.265}]

    # PMOS ROW
    set y_pmos [expr {$vdd_y + 0.865}]
    set enable_p [draw_rx_ref_fet xenp sky130_fd_pr__pfet_01v8 0.6 [expr {$y_pmos - 3.03}] 0.84 0.15 1]
    set hiout [draw_rx_ref_fet xhiout sky130_fd_pr__pfet_01v8 7.4 [expr {$y_pmos - 4.19}] 2 0.15 1]
    lassign [bw_device xdegen sky130_fd_pr__res_high_po_2p85 18.2 [expr {$y_pmos - 6.21}] {w 2.85 l 0.51}] degen_x1 degen_y1 degen_x2 degen_y2
    set head [draw_rx_ref_fet xhead sky130_fd_pr__pfet_01v8 24.0 [expr {$y_pmos - 5.69}] 3.5 0.15 8]
    set gain_p [draw_rx_ref_fet xp sky130_fd_pr__pfet_01v8_lvt 30.91 [expr {$y_pmos - 7.19}] 5 0.35 4]
    set gain_p2 [draw_rx_ref_fet xp2 sky130_fd_pr__pfet_01v8 36.54 [expr {$y_pmos - 8.19}] 6 0.15 2]
    foreach d [list $enable_p $hiout $head $gain_p $gain_p2] {
        draw_rx_ref_ties $d ring_top
    }
    bw_rect nwell [dict get $head x1] [dict get $gain_p2 y1] [dict get $gain_p2 x2] $y_pmos

    # ENABLE INVERTER AND PARK
    lassign [dict get $enable_n strips] s0 s1
    set y_mid [expr {([dict get $enable_n strip_bottom] + [dict get $enable_n strip_top]) / 2}]
    bw_via1 $s0 $y_mid
    bw_rect m2 [expr {$s0 - 0.13}] 0 [expr {$s0 + 0.13}] $y_mid
    bw_via1 $s1 $y_mid
    set x_right [expr {[dict get $enable_n x2] + 0.35}]
    bw_wire m2 0.3 [list $s1 $y_mid $x_right $y_mid]
    draw_rx_ref_riser $x_right $y_mid $track(enb) [list $y_mid $track(enb)]
    set x_gate [lindex [dict get $enable_n top] 0]
    draw_rx_ref_riser $x_gate [dict get $enable_n pad_top] $track(en) [list $track(en)]

    lassign [dict get $enable_p strips] s0 s1
    set y_mid [expr {([dict get $enable_p strip_bottom] + [dict get $enable_p strip_top]) / 2}]
    set y_top [expr {[dict get $enable_p strip_top] - 0.3}]
    bw_via1 $s1 $y_top
    bw_rect m2 [expr {$s1 - 0.13}] $y_top [expr {$s1 + 0.13}] $vdd_y
    bw_via1 $s0 $y_mid
    set x_left [expr {[dict get $enable_p x1] - 0.35}]
    bw_wire m2 0.3 [list $s0 $y_mid $x_left $y_mid]
    draw_rx_ref_riser $x_left $y_mid $track(enb) [list $y_mid $track(enb)]
    set x_gate [lindex [dict get $enable_p bottom] 0]
    draw_rx_ref_riser $x_gate [dict get $enable_p pad_bottom] $track(en) [list $track(en)]

    lassign [dict get $park strips] s0 s1
    set y_mid [expr {([dict get $park strip_bottom] + [dict get $park strip_top]) / 2}]
    bw_via1 $s0 $y_mid
    bw_rect m2 [expr {$s0 - 0.13}] 0 [expr {$s0 + 0.13}] $y_mid
    bw_via1 $s1 $y_mid
    set x_right [expr {[dict get $park x2] + 0.35}]
    bw_wire m2 0.3 [list $s1 $y_mid $x_right $y_mid]
    draw_rx_ref_riser $x_right $y_mid $track(ref) [list $y_mid $track(ref)]
    set x_gate [lindex [dict get $park top] 0]
    draw_rx_ref_riser $x_gate [dict get $park pad_top] $track(enb) [list $track(enb)]

    # LONG-RUN STACKS
    # One 16-finger device whose strips are left apart, so it extracts as
    # the two series stacks (xhi0..7 left of the middle strip, xlo0..7 right)
    set strips [dict get $stack strips]
    set pad_top [dict get $stack pad_top]
    set pads [dict get $stack top]
    bw_wire m1 0.23 [list [lindex $pads 0] $pad_top [lindex $pads end] $pad_top]
    draw_rx_ref_riser [lindex $pads 5] $pad_top $track(en) [list $track(en)]

    set xs [lindex $strips 0]
    set x_left [expr {[dict get $stack x1] - 0.35}]
    bw_via1 $xs 2.8
    bw_wire m2 0.3 [list $xs 2.8 $x_left 2.8]
    lassign [dict get $hiout strips] h0 h1
    set y_mid [expr {([dict get $hiout strip_bottom] + [dict get $hiout strip_top]) / 2}]
    bw_via1 $h0 $y_mid
    bw_wire m2 0.3 [list $h0 $y_mid $x_left $y_mid]
    draw_rx_ref_riser $x_left 2.8 $y_mid [list 2.8 $y_mid]

    set xs [lindex $strips 8]
    bw_via1 $xs 2.8
    bw_wire m2 0.26 [list $xs 2.8 $xs 5.1]
    draw_rx_ref_riser $xs 5.1 $track(sum) [list 5.1 $track(sum)]

    lassign [dict get $loout strips] k0 k1
    set xs [lindex $strips 16]
    bw_via1 $xs 1.8
    bw_via1 $k0 1.8
    bw_wire m2 0.3 [list $xs 1.8 $k0 1.8]
    bw_via1 $k1 1.8
    bw_rect m2 [expr {$k1 - 0.13}] 0 [expr {$k1 + 0.13}] 1.8
    set x_gate [lindex [dict get $loout top] 0]
    draw_rx_ref_riser $x_gate [dict get $loout pad_top] $track(vdd) [list $track(vdd)]

    set y_top [expr {[dict get $hiout strip_top] - 0.3}]
    bw_via1 $h1 $y_top
    bw_rect m2 [expr {$h1 - 0.13}] $y_top [expr {$h1 + 0.13}] $vdd_y
    set x_gate [lindex [dict get $hiout bottom] 0]
    draw_rx_ref_riser $x_gate [dict get $hiout pad_bottom] $track(vss) [list $track(vss)]

    # SUPPLY TRACKS
    # The gates of xhiout and xloout reach their rails through the channel
    set x_vss [expr {([dict get $stack x2] + [dict get $loout x1]) / 2}]
    draw_rx_ref_riser $x_vss 0.6 $track(vss) [list 0.6 $track(vss)]
    bw_wire m2 0.3 [list [lindex [dict get $hiout bottom] 0] $track(vss) $x_vss $track(vss)]
    set x_vdd [expr {([dict get $hiout x2] + $degen_x1) / 2}]
    draw_rx_ref_riser $x_vdd $track(vdd) [expr {$vdd_y + 0.6}] [list $track(vdd) [expr {$vdd_y + 0.6}]]
    bw_wire m2 0.3 [list $x_vdd $track(vdd) [lindex [dict get $loout top] 0] $track(vdd)]

    # FEEDBACK
    lassign [dict get $feedback strips] f0 f1
    set x_left [expr {[dict get $feedback x1] - 0.35}]
    bw_via1 $f0 4.0
    bw_wire m2 0.3 [list $f0 4.0 $x_left 4.0]
    draw_rx_ref_riser $x_left 4.0 $track(sum) [list 4.0 $track(sum)]
    set x_gate [lindex [dict get $feedback top] 0]
    draw_rx_ref_riser $x_gate [dict get $feedback pad_top] $track(en) [list $track(en)]

    set x_rf [expr {($rf_x1 + $rf_x2) / 2}]
    bw_via1 $f1 1.9
    bw_wire m2 0.3 [list $f1 1.9 $x_rf 1.9]
    draw_rx_ref_riser $x_rf [expr {$rf_y1 + 1.035}] 1.9 [list 1.9]
    draw_rx_ref_riser $x_rf [expr {$rf_y2 - 1.035}] $track(ref) [list $track(ref)]

    # INVERTER NMOS
    lassign [dict get $gain_n strips] n0 n1 n2 n3
    foreach xs [list $n0 $n2] {
        set y_via [expr {[dict get $gain_n strip_bottom] + 0.3}]
        bw_via1 $xs $y_via
        bw_rect m2 [expr {$xs - 0.13}] 0 [expr {$xs + 0.13}] $y_via
    }
    set x_right [expr {[dict get $gain_n x2] + 0.35}]
    bw_via1 $n1 3.5
    bw_via1 $n3 3.5
    bw_wire m2 0.3 [list $n1 3.5 $x_right 3.5]
    draw_rx_ref_riser $x_right 3.5 $track(ref) [list 3.5 $track(ref)]
    set x_left [expr {[dict get $gain_n x1] + 0.35}]
    set pad_bottom [dict get $gain_n pad_bottom]
    set pad_top [dict get $gain_n pad_top]
    bw_wire m1 0.23 [list [lindex [dict get $gain_n bottom] end] $pad_bottom $x_left $pad_bottom $x_left $pad_top [lindex [dict get $gain_n top] 0] $pad_top]
    draw_rx_ref_riser [lindex [dict get $gain_n top] 0] $pad_top $track(sum) [list $track(sum)]

    # HEADER AND DEGENERATION
    set y_degen [expr {$vdd_y - 3.0}]
    set y_top_net [expr {$vdd_y - 1.0}]
    set y_ref [expr {$vdd_y - 2.0}]
    foreach offset {1.2 1.9 2.6 3.3} {
        bw_via1 [expr {$degen_x1 + $offset}] [expr {$vdd_y - 0.3}]
        bw_via1 [expr {$degen_x1 + $offset}] $y_degen
    }
    bw_rect m2 [expr {$degen_x1 + 1.05}] [expr {$vdd_y - 0.46}] [expr {$degen_x1 + 3.45}] $vdd_y

    # xdegen's p+ ring has no vss rail in the PMOS row, so it drops to the vss track
    set xs [expr {$degen_x1 + 1.8}]
    set y_ring [expr {$degen_y1 + 0.265}]
    draw_rx_ref_tie $xs $y_ring
    draw_rx_ref_riser $xs $y_ring $track(vss) [list $track(vss)]

    set strips [dict get $head strips]
    foreach i {0 2 4 6 8} {
        bw_via1 [lindex $strips $i] $y_degen
    }
    bw_wire m2 0.6 [list [expr {$degen_x1 + 1.2}] $y_degen [lindex $strips 8] $y_degen]
    foreach i {1 3 5 7} {
        bw_via1 [lindex $strips $i] $y_top_net
    }
    set x_left [expr {[dict get $head x1] + 0.35}]
    set pad_bottom [dict get $head pad_bottom]
    set pad_top [dict get $head pad_top]
    bw_wire m1 0.23 [list [lindex [dict get $head bottom] end] $pad_bottom $x_left $pad_bottom $x_left $pad_top [lindex [dict get $head top] end] $pad_top]
    draw_rx_ref_riser [lindex [dict get $head bottom] 0] $pad_bottom $track(enb) [list $track(enb)]

    # INVERTER PMOS
    set strips [dict get $gain_p strips]
    foreach i {0 2 4} {
        bw_via1 [lindex $strips $i] $y_top_net
    }
    foreach i {1 3} {
        bw_via1 [lindex $strips $i] $y_ref
    }
    set pad_bottom [dict get $gain_p pad_bottom]
    set pads [dict get $gain_p bottom]
    bw_wire m1 0.23 [list [lindex $pads 0] $pad_bottom [lindex $pads end] $pad_bottom]
    draw_rx_ref_riser [lindex $pads 0] $pad_bottom $track(sum) [list $track(sum)]

    lassign [dict get $gain_p2 strips] q0 q1 q2
    bw_via1 $q0 $y_top_net
    bw_via1 $q2 $y_top_net
    bw_via1 $q1 $y_ref
    bw_wire m2 0.6 [list [lindex [dict get $head strips] 1] $y_top_net $q2 $y_top_net]
    set x_right [expr {[dict get $gain_p2 x2] + 0.35}]
    bw_wire m2 0.3 [list [lindex [dict get $gain_p strips] 1] $y_ref $x_right $y_ref]
    draw_rx_ref_riser $x_right $y_ref $track(ref) [list $y_ref $track(ref)]
    set x_left [expr {[dict get $gain_p2 x1] + 0.35}]
    set pad_bottom [dict get $gain_p2 pad_bottom]
    set pad_top [dict get $gain_p2 pad_top]
    bw_wire m1 0.23 [list [lindex [dict get $gain_p2 bottom] 0] $pad_bottom $x_left $pad_bottom $x_left $pad_top [lindex [dict get $gain_p2 top] 0] $pad_top]
    draw_rx_ref_riser [lindex [dict get $gain_p2 bottom] 0] $pad_bottom $track(sum) [list $track(sum)]

    # KICKBACK CAPACITOR
    # The top plate leaves on m4 past the bottom plate and drops to the ref
    # track through an m3 island 1.6 um from the plate, beyond the 1.34 um
    # that capm keeps from other m3
    set cap_x 40.6
    set cap_y 10.0
    set x_island [expr {$cap_x - 1.85}]
    bw_device xcref sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y {w 7 l 7}
    bw_rect m4 [expr {$x_island - 0.3}] [expr {$track(ref) + 0.2}] [expr {$cap_x + 1.0}] [expr {$track(ref) + 1.0}]
    bw_rect m3 [expr {$x_island - 0.45}] [expr {$track(ref) - 0.3}] [expr {$x_island + 0.25}] [expr {$track(ref) + 1.05}]
    bw_via via3 $x_island [expr {$track(ref) + 0.6}]
    bw_via via2 [expr {$x_island - 0.1}] $track(ref)
    foreach dy {1.0 2.0 3.0 4.0 5.0 6.0} {
        bw_via via2 [expr {$cap_x + 7.8}] [expr {$cap_y + $dy}]
    }
    bw_rect m2 [expr {$cap_x + 7.55}] 0 [expr {$cap_x + 8.05}] [expr {$cap_y + 6.2}]

    # TRACKS AND PINS
    bw_wire m2 0.3 [list 0.15 $track(en) [lindex [dict get $feedback top] 0] $track(en)]
    bw_wire m2 0.3 [list [expr {[dict get $enable_p x1] - 0.35}] $track(enb) [lindex [dict get $head bottom] 0] $track(enb)]
    bw_wire m2 0.3 [list [lindex [dict get $stack strips] 8] $track(sum) [lindex [dict get $gain_p2 bottom] 0] $track(sum)]
    bw_wire m2 0.3 [list 0.15 $track(ref) [expr {[dict get $gain_p2 x2] + 0.35}] $track(ref)]
    bw_pin rx_ref en m2 0 [expr {$track(en) - 0.2}] 0.6 [expr {$track(en) + 0.2}]
    bw_pin rx_ref ref m2 0 [expr {$track(ref) - 0.2}] 0.6 [expr {$track(ref) + 0.2}]

    bw_save rx_ref
}

# RX_FRONTEND_EQ
# The equaliser between tia and ref with the TIA's controls (run = en and not
# cal, park = not en) and cal's inverter. Each NMOS stands under its PMOS about
# one gate channel. tia leaves on the left at the TIA's output, ref and en on
# the right towards rx_ref, run and enb at the bottom, and cal, tia and ref at
# the top towards the sense amplifiers.
proc draw_rx_frontend_eq {} {
    global track line reach
    set cell rx_frontend_eq
    bw_cell $cell
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set width 12.0
    set height 22.55

    # DEVICES
    set n_y 7.8
    bw_row n top $n_y 5.8 [list \
        [list xeq_n sky130_fd_pr__nfet_01v8_lvt 5 6 0.15 cal [sd ref tia 6]] \
        [list xcalb_n $nfet 0.42 1 0.15 cal {vss calb}] \
        [list xenb_n $nfet 0.42 1 0.15 en {vss enb}] \
        [list xrun_ne $nfet 0.42 1 0.15 enb {vss run}] \
        [list xrun_nc $nfet 0.42 1 0.15 cal {run vss}]]
    set last [bw_channel gates [expr {$n_y + [bw_clear $nfet]}] {cal calb en enb}]
    set p_y [expr {$last + [bw_clear $pfet]}]
    bw_row p bottom $p_y 5.8 [list \
        [list xeq_p sky130_fd_pr__pfet_01v8_lvt 5 6 0.35 calb [sd ref tia 6]] \
        [list xcalb_p $pfet 0.84 1 0.15 cal {vdd calb}] \
        [list xenb_p $pfet 0.84 1 0.15 en {vdd enb}] \
        [list xrun_pe $pfet 1.68 1 0.15 enb {vdd runmid}] \
        [list xrun_pc $pfet 1.68 1 0.15 cal {runmid run}]]

    # TRACKS
    foreach {row y nets} [list \
        n [expr {$n_y - 0.3}] {tia calb enb run} \
        n [expr {$n_y - 2.3}] {ref} \
        p [expr {$p_y + 0.3}] {ref calb enb runmid} \
        p [expr {$p_y + 0.75}] {run} \
        p [expr {$p_y + 2.3}] {tia}] {
        foreach net $nets {
            set track($row,$net) $y
        }
    }

    # JUMPERS AND PINS
    foreach net {calb enb} {
        bw_jump $net [strip_x x${net}_n $net] {{row n} {line gates} {row p}}
    }
    bw_jump run [strip_x xrun_pc run] {{row n} {row p}}
    foreach net {run enb en} x [list [strip_x xrun_ne run] [expr {[strip_x xenb_n enb] + 0.7}] [expr {[gate_x xenb_n] - 0.7}]] \
        level {{row n} {row n} {line gates}} {
        set x [bw_jump $net $x [list $level {edge 0}]]
        bw_pin $cell $net m3 [expr {$x - 0.165}] 0 [expr {$x + 0.165}] 0.4
    }
    foreach net {ref cal tia} x [list [strip_x xeq_n ref] [gate_x xeq_n] [strip_x xeq_n tia end]] \
        levels {{{row n} {row p}} {{line gates}} {{row n} {row p}}} {
        set x [bw_jump $net $x [list {*}$levels [list edge $height]]]
        bw_pin $cell $net m3 [expr {$x - 0.165}] [expr {$height - 0.4}] [expr {$x + 0.165}] $height
    }
    foreach {net level y edge} [list tia n $track(n,tia) 0 ref n $track(n,ref) 1] {
        set x [expr {$edge ? $width - 0.25 : 0.25}]
        lappend reach($level,$net) $x
        bw_via1 $x $y h
        bw_pin $cell $net m2 [expr {$x - 0.25}] [expr {$y - 0.14}] [expr {$x + 0.25}] [expr {$y + 0.14}]
    }

    # DRAWING
    bw_straps
    bw_supplies n 0.6
    bw_supplies p 21.95
    bw_lines gates n p
    bw_rail $cell vss p $width 0.6
    bw_rail $cell vdd n $width 21.95
    bw_rect nwell 0 [expr {$p_y - 0.5}] $width $height

    bw_save $cell
}

# RX_FRONTEND
# Placement of each instance: name {cell cell_box placed_box flip}
array set placed {}

# An instance with the lower-left of its box at (x, y), mirrored left to
# right when flip is 1. Returns its width and height.
proc draw_rx_frontend_place {cell name x y {flip 0}} {
    global placed
    load $cell
    select top cell
    set box [box values]
    load rx_frontend
    box values $x $y $x $y
    set use [expr {$flip ? [getcell $cell h] : [getcell $cell]}]
    select cell $use
    identify $name
    set placed($name) [list $cell $box [box values] $flip]
    select clear
    lassign $box x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# A pin of a placed instance in rx_frontend coordinates, {layer x1 y1 x2 y2},
# the first on the given layer
proc draw_rx_frontend_pin {name net {want ""}} {
    global pin placed
    lassign $placed($name) cell box at flip
    lassign $box cx1 cy1 cx2 cy2
    lassign $at px1 py1
    set found ""
    foreach entry [expr {[info exists pin($cell,$net)] ? $pin($cell,$net) : {}}] {
        if {$found eq "" && ($want eq "" || [lindex $entry 0] eq $want)} {
            set found $entry
        }
    }
    if {$found eq ""} {
        error "$cell has no pin $net $want"
    }
    lassign $found layer x1 y1 x2 y2
    if {$flip} {
        lassign [list [expr {$px1 + $cx2 - $x2}] [expr {$px1 + $cx2 - $x1}]] nx1 nx2
    } else {
        lassign [list [expr {$px1 + $x1 - $cx1}] [expr {$px1 + $x2 - $cx1}]] nx1 nx2
    }
    return [list $layer $nx1 [expr {$py1 + $y1 - $cy1}] $nx2 [expr {$py1 + $y2 - $cy1}]]
}

proc draw_rx_frontend_centre {name net {want ""}} {
    lassign [draw_rx_frontend_pin $name $net $want] layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Magic loses the rpm layer of a high-po resistor from the second GDS write of
# its cell on, and the resistor then extracts as res_generic_po. The sub-blocks
# have written their own GDS by the time the top is written, so every generated
# device is put through a DRC pass first, which brings the layer back.
proc draw_rx_frontend_refresh {} {
    foreach device [cellname list allcells] {
        if {[string match sky130_fd_pr__* $device]} {
            load $device
            select top cell
            drc check
            drc catchup
            select clear
        }
    }
}

proc draw_rx_frontend {} {
    global placed
    draw_rx_sa
    draw_rx_tia_core
    draw_rx_ref
    draw_rx_frontend_eq
    set cell rx_frontend
    bw_cell $cell

    # FLOORPLAN
    # The TIA, the equaliser and rx_ref stand on the vss band, and the two
    # sense amplifiers above them, xsab mirrored so that the inputs of both
    # face a channel over the equaliser. Their vdd rails meet in one band
    # between the rows.
    set y_row 3.6
    lassign [draw_rx_frontend_place rx_tia_core xtia 2.0 $y_row] w_tia h_tia
    set x_eq [expr {2.0 + $w_tia + 1.0}]
    lassign [draw_rx_frontend_place rx_frontend_eq xeq $x_eq $y_row] w_eq
    set x_ref [expr {$x_eq + $w_eq + 1.5}]
    lassign [draw_rx_frontend_place rx_ref xref $x_ref $y_row] w_ref
    lassign [draw_rx_frontend_centre xeq cal] centre
    set y_sa [expr {$y_row + $h_tia + 1.0}]
    load rx_sa
    select top cell
    lassign [box values] x1 y1 x2 y2
    set w_sa [expr {$x2 - $x1}]
    draw_rx_frontend_place rx_sa xsaa [expr {$centre - 2.0 - $w_sa}] $y_sa
    lassign [draw_rx_frontend_place rx_sa xsab [expr {$centre + 2.0}] $y_sa 1] w_sa h_sa
    set width [expr {max($x_ref + $w_ref, $centre + 2.0 + $w_sa) + 1.6}]
    set top [expr {$y_sa + $h_sa}]
    set height [expr {$top + 1.6}]

    # SUPPLIES
    bw_pin $cell vss m2 0 $y_row $width [expr {$y_row + 1.2}]
    bw_rect m2 0 [expr {$top - 0.6}] $width $top
    bw_pin $cell vdd m2 0 [expr {$y_row + 21.35}] $width [expr {$y_sa + 0.8}]
    set x [expr {$width - 0.8}]
    bw_rect m3 [expr {$x - 0.4}] $y_row [expr {$x + 0.4}] $top
    foreach y [list [expr {$y_row + 0.6}] [expr {$top - 0.3}]] {
        bw_via via2 $x $y 0.3 0.5
    }

    # PAD AND TIA CONTROLS
    lassign [draw_rx_frontend_pin xtia in] layer x1 y1 x2 y2
    bw_rect m2 0 $y1 $x2 $y2
    bw_pin $cell pad m2 0 $y1 0.4 $y2
    foreach net {run enb} target {en park} x {0.6 1.4} y {1.0 2.2} {
        lassign [draw_rx_frontend_centre xeq $net] px
        lassign [draw_rx_frontend_pin xtia $target] layer x1 y1 x2 y2
        set ty [expr {($y1 + $y2) / 2.0}]
        bw_wire m3 0.33 [list $px $y_row $px $y]
        bw_wire m2 0.3 [list $px $y $x $y]
        bw_wire m3 0.33 [list $x $y $x $ty]
        bw_via2 $px $y
        bw_via2 $x $y
        bw_via2 $x $ty
        bw_rect m2 [expr {$x - 0.2}] $y1 $x2 $y2
    }

    # EQUALISER TO RX_REF
    lassign [draw_rx_frontend_centre xeq ref m2] x1 y1
    lassign [draw_rx_frontend_centre xref ref] x2 y2
    set x [expr {$x_ref - 1.2}]
    bw_wire m2 0.3 [list $x1 $y1 $x $y1 $x $y2 $x2 $y2]
    lassign [draw_rx_frontend_centre xeq en] x1
    lassign [draw_rx_frontend_centre xref en] x2 y2
    set x [expr {$x_ref - 0.5}]
    bw_wire m3 0.33 [list $x1 $y_row $x1 3.0]
    bw_wire m2 0.3 [list $x1 3.0 $x 3.0]
    bw_rect m3 [expr {$x - 0.165}] 0 [expr {$x + 0.165}] $y2
    bw_wire m2 0.3 [list $x $y2 $x2 $y2]
    foreach {vx vy} [list $x1 3.0 $x 3.0 $x $y2] {
        bw_via2 $vx $vy
    }
    bw_pin $cell en m3 [expr {$x - 0.165}] 0 [expr {$x + 0.165}] 0.4
    lassign [draw_rx_frontend_centre xtia out] x1 y1
    lassign [draw_rx_frontend_centre xeq tia m2] x2 y2
    bw_wire m2 0.4 [list $x1 $y1 $x2 $y1 $x2 $y2]

    # The benches probe tia and ref, which must be labelled in this cell.
    foreach net {tia ref} {
        lassign [draw_rx_frontend_centre xeq $net m2] x y
        box values $x $y $x $y
        label $net c m2
    }

    # SENSE AMPLIFIER INPUTS AND CAL
    # Both amplifiers take tia and ref from risers on the channel's centre
    # line, so they see the same input wiring.
    foreach net {ref tia} pin_net {inp inn} {
        lassign [draw_rx_frontend_centre xeq $net m3] x y
        lassign [draw_rx_frontend_pin xsaa $pin_net] layer ax1 ay1 ax2 ay2
        lassign [draw_rx_frontend_pin xsab $pin_net] layer bx1 by1 bx2 by2
        set y_in [expr {($ay1 + $ay2) / 2.0}]
        bw_rect m2 $ax1 $ay1 $bx2 $ay2
        bw_wire m3 0.33 [list $x $y $x $y_in]
        bw_via2 $x $y_in
    }
    set y_cal [expr {$top + 0.8}]
    lassign [draw_rx_frontend_centre xeq cal] x y
    bw_rect m3 [expr {$x - 0.165}] $y [expr {$x + 0.165}] $height
    bw_pin $cell cal m3 [expr {$x - 0.165}] [expr {$height - 0.4}] [expr {$x + 0.165}] $height
    bw_via3 $x $y_cal
    foreach name {xsaa xsab} {
        lassign [draw_rx_frontend_centre $name cal] xc
        bw_wire m3 0.33 [list $xc [expr {$top - 0.4}] $xc $y_cal]
        bw_via3 $xc $y_cal
        lappend ends $xc
    }
    bw_wire m4 0.6 [list [lindex $ends 0] $y_cal [lindex $ends 1] $y_cal]

    # CLOCKS, TRIMS AND OUTPUTS
    foreach name {xsaa xsab} edge [list 0 $width] outers {{cka qa ta0 ta1 ta2 ta3 ta4} {ckb qb tb0 tb1 tb2 tb3 tb4}} {
        foreach net {ck q t0 t1 t2 t3 t4} outer $outers {
            lassign [draw_rx_frontend_pin $name $net] layer x1 y1 x2 y2
            if {$layer eq "m2"} {
                bw_rect m2 [expr {min($x1, $edge)}] $y1 [expr {max($x2, $edge)}] $y2
                bw_pin $cell $outer m2 [expr {$edge ? $edge - 0.4 : 0}] $y1 [expr {$edge ? $edge : 0.4}] $y2
            } else {
                bw_rect m3 $x1 $y1 $x2 $height
                bw_pin $cell $outer m3 $x1 [expr {$height - 0.4}] $x2 $height
            }
        }
    }

    draw_rx_frontend_refresh
    bw_save $cell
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
