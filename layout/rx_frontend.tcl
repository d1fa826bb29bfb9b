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

# A generated resistor with the lower-left of its box at (x, y) and a via1
# field under m2 on each head. Returns the heads' m1, lower head first.
proc bw_resistor {name type x y params} {
    lassign [bw_device $name $type $x $y $params] x1 y1 x2 y2
    lassign [dict get {sky130_fd_pr__res_high_po_2p85 {0.06 2.105} sky130_fd_pr__res_generic_nd {0.03 0.46}} $type] near far
    set heads [list [list [expr {$x1 + 0.02}] [expr {$y1 + $near}] [expr {$x2 - 0.02}] [expr {$y1 + $far}]] \
        [list [expr {$x1 + 0.02}] [expr {$y2 - $far}] [expr {$x2 - 0.02}] [expr {$y2 - $near}]]]
    foreach head $heads {
        lassign $head hx1 hy1 hx2 hy2
        bw_rect m2 $hx1 $hy1 $hx2 $hy2
        bw_rect via1 [expr {$hx1 + 0.05}] [expr {$hy1 + 0.05}] [expr {$hx2 - 0.05}] [expr {$hy2 - 0.05}]
    }
    return $heads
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

# An m2 bus from y1 to y2 over the named devices, for nets that carry the
# stage current, with a via1 field on every strip of the net. A strip's m1
# runs on from its diffusion to a bus beyond it.
proc bw_bus {net names y1 y2} {
    global dev
    set xs {}
    foreach name $names {
        set d $dev($name)
        foreach x [dict get $d strips] strip_net [dict get $d nets] {
            if {$strip_net ne $net} continue
            bw_rect m1 [expr {$x - 0.13}] [expr {min($y1, [dict get $d y2] - 0.2)}] [expr {$x + 0.13}] [expr {max($y2, [dict get $d y1] + 0.2)}]
            bw_rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.03}] [expr {$x + 0.13}] [expr {$y2 - 0.03}]
            lappend xs $x
        }
    }
    bw_rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] $y1 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] $y2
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
# Straps of the trim row, 0.14 um wide. Heads on both sides leave no room for
# li, so each strip has one contact. A strap over the diffusion takes a via1 on
# that contact; a strap beyond the diffusion meets the contact at the end of
# the strip that faces it in m1. No strip carries m1 beside a strip of the
# other net, which keeps the preamp outputs from coupling into headt.
proc bw_trim_straps {tracks} {
    global rows dev reach
    foreach {net y} $tracks {
        set xs {}
        foreach name $rows(tr) {
            set d $dev($name)
            set y1 [dict get $d y1]
            set y2 [dict get $d y2]
            if {$y > $y1 && $y < $y2} {
                set end $y
            } else {
                set end [expr {$y < $y1 ? $y1 + 0.085 : $y2 - 0.085}]
            }
            foreach x [dict get $d strips] strip_net [dict get $d nets] {
                if {$strip_net ne $net} continue
                bw_mcon $x $end
                if {$end != $y} {
                    bw_rect m1 [expr {$x - 0.16}] [expr {min($y, $end)}] [expr {$x + 0.16}] [expr {max($y, $end)}]
                }
                bw_via1 $x $y h
                lappend xs $x
            }
        }
        if {[info exists reach(tr,$net)]} {
            lappend xs {*}$reach(tr,$net)
        }
        set xs [lsort -real $xs]
        bw_rect m2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.07}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.07}]
        # Contacts closer than a pad's width and m2 spacing share one pad, so
        # that the narrow strap leaves no notch between them.
        foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
            if {$xb - $xa < 0.5} {
                bw_rect m2 $xa [expr {$y - 0.14}] $xb [expr {$y + 0.14}]
            }
        }
    }
}

# Rows from the bottom: the latch PMOS and NMOS about their gate channel,
# the preamp NMOS and the precharge about theirs, the trim units between a
# channel below and one above, and the trim drivers about their channel. The
# input pair and tails are ABBA with a dummy at each end and xeq between the
# two sinks in the middle, and the two trim banks are mirror images about the
# trim head.
proc draw_rx_sa {} {
    global dev track line reach
    bw_cell rx_sa li
    set nfet sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set pattern {4 3 4 2 4 3 4 1 4 3 4 2 4 3 4}
    set xc 18.1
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
    # The sinks stand on either side of xeq, each with its vss strip towards
    # the middle and its output strip towards the pair, inside the span that
    # the dip and din straps of N1 cover anyway.
    set middle [list [list xsink_p $nfet 0.42 1 0.15 ck {dip vss}] [list xeq $nfet 1 1 0.15 ckb {tailp tailn}] \
        [list xsink_n $nfet 0.42 1 0.15 ck {vss din}]]
    bw_row n1 top $n1_y $xc [concat $half $middle $mirror]
    bw_row n1 top $n1_y 0 [list [list at [expr {[dict get $dev(dummy_b) x2] + 0.8}]] \
        [list xckb_n $nfet 4 2 0.15 ck {vss ckb vss}]]

    # PRECHARGE
    # The ck line lies between the input lines, and ckb keeps away from both.
    set last [bw_channel clock [expr {$n1_y + [bw_clear $nfet]}] {ckb {} inp ck inn}]
    set p1_y [expr {$last + [bw_clear $pfet]}]
    # The dip and din jumpers and the precharge stand one sink's pitch inside
    # the pair's output strips, where they stood before the sinks widened N1,
    # which keeps dip's jumper 2.5 um from q's beside the latch.
    set dip_x [expr {[strip_x xpair_p_a dip] + [dict get $dev(xsink_p) x2] - [dict get $dev(xsink_p) x1] + 0.35}]
    set din_x [expr {$width - $dip_x}]
    bw_row p1 bottom $p1_y 0 [list \
        [list at [expr {$dip_x - 0.625}]] [list xpre_p $pfet 3 2 0.15 ck {vdd dip vdd}] \
        [list at [expr {$din_x - 0.625}]] [list xpre_n $pfet 3 2 0.15 ck {vdd din vdd}] \
        [list at [dict get $dev(xckb_n) x1]] [list xckb_p $pfet 2 2 0.15 ck {vdd ckb vdd}]]

    # TRIM
    # Each unit sources the head's current into one preamp output, and its
    # strips alternate between that output and headt, so the fingers take the
    # heads of both sides: the bit 4 units above, the others below. The head
    # stands between the banks with a headt strip towards each, and meets
    # headt's strap under the row. The trim row shares the precharge's n-well
    # up to the drivers, tied by the taps on either side of it. vdd gates dip's
    # off units and spans its bank, vss gates din's fixed unit and the head, so
    # the two share the level farthest from the row and from headt's strap.
    set tap2_y [expr {$p1_y + 3.6}]
    foreach side {b d} {
        set units($side) [lmap bit $pattern {string cat t $bit $side}]
    }
    set dip_gates [list vdd {*}$units(b) t0b {*}[lreverse $units(b)] vdd]
    set din_gates [lreverse [list vss {*}$units(d) t0d {*}[lreverse $units(d)] calb]]
    set last [bw_channel trim_low [expr {$tap2_y + 0.455}] {{vdd vss} {t3b t3d} {t2b t2d} {t1b t1d} {t0b t0d} calb}]
    set tr_y [expr {$last + 1.0}]
    set nf [llength $dip_gates]
    set bank [expr {$nf * 0.48 + 0.29}]
    set head [expr {2 * 0.48 + 0.29}]
    bw_row tr both $tr_y 0 [list \
        [list at [expr {$xc - $head / 2.0 - 0.35 - $bank}]] [list xtrim_p $pfet 0.42 $nf 0.15 $dip_gates [sd dip headt $nf] {0 0}] \
        [list at [expr {$xc + $head / 2.0 + 0.35}]] [list xtrim_n $pfet 0.42 $nf 0.15 $din_gates [sd headt din $nf] {0 0}]]
    bw_row tr bottom $tr_y 0 [list [list at [expr {$xc - $head / 2.0}]] [list xhead $pfet 0.75 2 0.15 vss {headt vdd headt}]]
    set last [bw_channel trim_high [expr {$tr_y + 0.42 + [bw_clear $pfet]}] {{t4b t4d}}]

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
        n1 [expr {$n1_y - 0.4}] {tailn ckb} \
        n1 [expr {$n1_y - 1.4}] {din} \
        n1 [expr {$n1_y - 2.4}] {dip} \
        n1 [expr {$n1_y - 3.4}] {tailp} \
        p1 [expr {$p1_y + 0.4}] {dip din ckb} \
        tr [expr {$tr_y + 0.335}] {dip din} \
        tr [expr {$tr_y - 0.5}] {headt} \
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
    lappend reach(n1,din) [strip_x xpair_p_a dip] [strip_x xpair_p_b dip]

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
    bw_jump vdd 0.6 [list [list rail $rail_y] {line latch} [list tap $tap2_y] {line trim_low} [list tap $tap4_y]]
    bw_jump vss [expr {$width - 0.6}] [list {line latch} [list tap $tap1_y] {line trim_low} [list rail $tap5_y]]

    # DRAWING
    set trim_tracks {}
    foreach net {dip din headt} {
        lappend trim_tracks $net $track(tr,$net)
        unset track(tr,$net)
    }
    bw_straps
    bw_trim_straps $trim_tracks
    foreach row {p2 n2 n1 p1 tr dp dn} tap [list $rail_y $tap1_y $tap1_y $tap2_y $tap4_y $tap4_y $tap5_y] {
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
    bw_tap n 0.2 [expr {$width - 0.2}] $tap4_y
    bw_rail rx_sa vss p $width $tap5_y
    bw_rect nwell 0 0 $width [expr {$p2_y + 0.5}]
    bw_rect nwell 0 [expr {$p1_y - 0.5}] $width [expr {$dp_y + 0.5}]

    bw_save rx_sa
}

# RX_TIA_CORE
# The NMOS row stands on the vss rail and the PMOS row hangs from the vdd
# rail, about one gate channel. The gain stage is at the right, next to out,
# with xn under xp. top runs over the lower half of the PMOS row, degen over
# xhead up to its four resistors, and out over the upper half of xp and xp2,
# from where an m3 link drops to xn. These buses and the link carry the
# stage current, at no more than 1 mA per um of width at the 2.7 mA that the
# core can draw.
proc draw_rx_tia_core {} {
    global dev track line reach
    set cell rx_tia_core
    bw_cell $cell
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set height 22.55

    # ROWS
    set n_y 9.2
    set last [bw_channel gates [expr {$n_y + [bw_clear $nfet]}] {park en in enb}]
    set p_y [expr {$last + [bw_clear $pfet]}]
    bw_row p bottom $p_y 0 [list {at 0.5} \
        [list xenp $pfet 0.84 1 0.15 en {vdd enb}] \
        [list xhead $pfet 3.5 32 0.15 enb [sd degen top 32]] \
        [list xp2 $pfet 6 8 0.15 in [sd top out 8]] \
        [list xp sky130_fd_pr__pfet_01v8_lvt 5 16 0.35 in [sd top out 16]]]
    set width [expr {[dict get $dev(xp) x2] + 0.5}]

    # Keep the feedback resistors 3 um or more from xp. Magic's GDS input
    # reads any PMOS gate within 3 um of the diffusion-resistor marker as a
    # standard-threshold device, whatever its LVTN.
    set xn_x [dict get $dev(xp) x1]
    bw_row n top $n_y 0 [list {at 0.5} \
        [list xenn $nfet 0.42 1 0.15 en {vss enb}] \
        [list at [expr {$xn_x - 9.33}]] [list xpark $nfet 0.42 1 0.15 park {vss out}] \
        [list at [expr {$xn_x - 2.56}]] [list xfb sky130_fd_pr__nfet_01v8_lvt 6 4 0.15 en [sd in fbmid 4]] \
        [list xn $nfet 4.67 12 0.15 in [sd vss out 12]]]
    foreach i {0 1 2 3} {
        bw_resistor xrf$i sky130_fd_pr__res_generic_nd [expr {$xn_x - 8.2 + 1.4 * $i}] [expr {$n_y - 7.85}] {w 1 l 7 guard 0}
        lappend reach(n,fbmid) [expr {$xn_x - 7.68 + 1.4 * $i}]
    }

    # DEGENERATION
    foreach i {0 1 2 3} {
        lassign [lindex [bw_resistor xdegen$i sky130_fd_pr__res_high_po_2p85 [expr {2.58 + 3.6 * $i}] 16.4 {w 2.85 l 0.51 guard 0}] 1] x1 y1 x2
        bw_rect m2 $x1 $y1 $x2 21.65
    }
    bw_rect m2 2.6 15.45 16.21 18.5

    # TRACKS AND BUSES
    foreach {row y nets} [list n 9.0 {enb out} n 5.5 {in} n 1.545 {fbmid} p [expr {$p_y + 0.42}] {enb}] {
        foreach net $nets {
            set track($row,$net) $y
        }
    }
    bw_bus vss xn 0.3 6.75
    bw_bus out xn 7.05 9.1
    bw_bus top {xhead xp2 xp} [expr {$p_y + 0.075}] 15.1
    bw_bus degen xhead 15.45 16.2
    bw_bus out {xp2 xp} 15.45 17.7
    set link [expr {$xn_x + 0.6}]
    bw_rect m3 $link 7.1 [expr {$link + 2.7}] 17.4
    foreach y {8.0 16.55} {
        bw_via via2 [expr {$link + 1.35}] $y 2.3 1.3
    }

    # JUMPERS AND PINS
    bw_jump enb [strip_x xenn enb] {{row n} {line gates} {row p}}
    bw_jump in [strip_x xfb in 1] {{row n} {line gates}}
    foreach net {park en in} {
        set y $line(gates,$net)
        lappend reach(gates,$net) 0.25
        bw_via1 0.25 $y h
        bw_pin $cell $net m2 0 [expr {$y - 0.14}] 0.5 [expr {$y + 0.14}]
    }
    bw_rect m2 [expr {$xn_x + 5.4}] 7.3 $width 7.7
    bw_pin $cell out m2 [expr {$width - 0.5}] 7.3 $width 7.7
    bw_pin $cell top m2 8.0 12.5 9.0 13.5
    bw_pin $cell degen m2 8.0 17.0 9.0 18.0
    bw_pin $cell fbmid m2 [expr {$xn_x - 4.0}] [expr {1.545 - 0.14}] [expr {$xn_x - 3.5}] [expr {1.545 + 0.14}]

    # DRAWING
    bw_straps
    bw_supplies n 0.6
    bw_supplies p 21.95
    bw_lines gates n p
    # The vss rail reaches down to the cell's edge, as the equaliser's pins
    # do, so that the blocks of the bottom row share one origin.
    bw_rail $cell vss p $width 0.6
    bw_rect m2 0 0 $width 0.3
    bw_rail $cell vdd n $width 21.95
    bw_rect nwell 0 [expr {$p_y - 0.5}] $width 15.725
    bw_rect nwell 0 21.3 $width $height
    bw_rect nwell 0 15.725 2.08 21.3
    bw_rect nwell 16.73 15.725 $width 21.3

    bw_save $cell
}

# RX_REF
# The TIA core's floorplan at a quarter of its width, with the two long-run
# stacks as one 16-finger device whose strips are left apart, so that it
# extracts as xhi0..7 left of its middle strip (sum) and xlo0..7 right of it.
# The kickback capacitor stands beside the PMOS row, clear of every m3
# jumper.
proc draw_rx_ref {} {
    global dev rows track line reach
    set cell rx_ref
    bw_cell $cell
    set nfet sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8
    set height 22.55

    # ROWS
    set n_y 9.2
    set last [bw_channel gates [expr {$n_y + [bw_clear $nfet]}] {en sum {enb vss vdd}}]
    set p_y [expr {$last + [bw_clear $pfet]}]
    set stack {hitop hi1 hi2 hi3 hi4 hi5 hi6 hi7 sum lo1 lo2 lo3 lo4 lo5 lo6 lo7 lobottom}
    bw_row n top $n_y 0 [list {at 0.5} \
        [list xenn $nfet 0.42 1 0.15 en {vss enb}] {gap 1.49} \
        [list xfb $nlvt 6 1 0.15 en {fbmid sum}] \
        [list xpark $nfet 0.42 1 0.15 enb {vss ref}] \
        [list xn $nfet 4.67 3 0.15 sum [sd vss ref 3]] \
        [list xstack $nlvt 3 16 0.5 en $stack] \
        [list xloout $nfet 1 1 0.15 vdd {lobottom vss}]]
    bw_row p bottom $p_y 0 [list {at 0.5} \
        [list xenp $pfet 0.84 1 0.15 en {vdd enb}] \
        [list xhead $pfet 3.5 8 0.15 enb [sd degen top 8]] \
        [list xp sky130_fd_pr__pfet_01v8_lvt 5 4 0.35 sum [sd top ref 4]] \
        [list xp2 $pfet 6 2 0.15 sum [sd top ref 2]] \
        [list xhiout $pfet 2 1 0.15 vss {vdd hitop}]]
    set width [expr {[dict get $dev(xloout) x2] + 0.5}]
    set rows(fb) xfb
    set rows(stack) xstack

    # RESISTORS
    # xrf sits 3 um or more from xp, as in the TIA core.
    bw_resistor xrf sky130_fd_pr__res_generic_nd 1.63 [expr {$n_y - 7.85}] {w 1 l 7 guard 0}
    lappend reach(n,fbmid) 2.15
    lassign [lindex [bw_resistor xdegen sky130_fd_pr__res_high_po_2p85 2.22 15.8 {w 2.85 l 0.51 guard 0}] 1] x1 y1 x2
    bw_rect m2 $x1 $y1 $x2 21.65
    bw_rect m2 2.24 14.95 5.05 17.9

    # TRACKS AND BUSES
    foreach {row y nets} [list n 9.0 {ref} n 8.7 {hitop lobottom} n 8.3 {enb} n 1.545 {fbmid} \
        fb 6.0 {sum} stack 7.0 {sum} p [expr {$p_y + 0.4}] {enb} p [expr {$p_y + 0.625}] {hitop} p 13.3 {ref}] {
        foreach net $nets {
            set track($row,$net) $y
        }
    }
    bw_bus top {xhead xp xp2} [expr {$p_y + 0.075}] 12.95
    bw_bus degen xhead 14.95 15.6

    # JUMPERS
    bw_jump enb [strip_x xenn enb] {{row n} {line gates} {row p}}
    bw_jump sum [strip_x xfb sum] {{row fb} {line gates}}
    bw_jump sum [strip_x xstack sum] {{row stack} {line gates}}
    set ref_x [bw_jump ref [strip_x xn ref 1] {{row n} {row p}}]
    bw_jump hitop [strip_x xhiout hitop] {{row n} {row p}}
    bw_jump vss [gate_x xhiout] [list {line gates} {rail 0.6}]
    set vdd_x [bw_jump vdd [gate_x xloout] [list {line gates} {rail 21.95}]]

    # KICKBACK CAPACITOR
    # The top plate (ref) reaches the ref jumper on m4. The bottom plate runs
    # on its own m3 to the vss rail, beside the vdd jumper.
    set cap_x [expr {$vdd_x - 9.5}]
    set cap_y 15.0
    bw_device xcref sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y {w 7 l 7}
    bw_via3 $ref_x 13.0
    bw_rect m4 [expr {$ref_x - 0.165}] 12.7 [expr {$cap_x + 1.2}] 13.3
    bw_rect m4 [expr {$cap_x + 0.4}] 12.7 [expr {$cap_x + 1.2}] [expr {$cap_y + 1.0}]
    bw_rect m3 [expr {$cap_x + 7.65}] 0.35 [expr {$cap_x + 8.55}] [expr {$cap_y + 0.5}]
    bw_via via2 [expr {$cap_x + 8.1}] 0.6 0.6 0.3

    # PINS
    lappend reach(gates,en) 0.25
    lappend reach(n,ref) 0.25
    bw_via1 0.25 $line(gates,en) h
    foreach {net y} [list en $line(gates,en) ref $track(n,ref)] {
        bw_pin $cell $net m2 0 [expr {$y - 0.14}] 0.5 [expr {$y + 0.14}]
    }

    # DRAWING
    bw_straps
    bw_supplies n 0.6
    bw_supplies p 21.95
    bw_lines gates n p
    bw_rail $cell vss p $width 0.6
    bw_rect m2 0 0 $width 0.3
    bw_rail $cell vdd n $width 21.95
    set p_x2 [expr {[dict get $dev(xhiout) x2] + 0.4}]
    bw_rect nwell 0 [expr {$p_y - 0.5}] $p_x2 15.275
    bw_rect nwell 0 21.3 $width $height
    bw_rect nwell 0 15.275 1.72 21.3
    bw_rect nwell 5.57 15.275 $p_x2 21.3

    bw_save $cell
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

proc draw_rx_frontend_box {cell} {
    load $cell
    select top cell
    set box [box values]
    select clear
    return $box
}

# An instance with the lower-left of its box at (x, y), mirrored left to
# right when flip is 1. Returns its width and height.
proc draw_rx_frontend_place {cell name x y {flip 0}} {
    global placed
    set box [draw_rx_frontend_box $cell]
    load rx_frontend
    box values $x $y $x $y
    select cell [expr {$flip ? [getcell $cell h] : [getcell $cell]}]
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
    lassign $at px py
    foreach entry [expr {[info exists pin($cell,$net)] ? $pin($cell,$net) : {}}] {
        lassign $entry layer x1 y1 x2 y2
        if {$want ne "" && $layer ne $want} continue
        if {$flip} {
            lassign [list [expr {$px + $cx2 - $x2}] [expr {$px + $cx2 - $x1}]] x1 x2
        } else {
            lassign [list [expr {$px + $x1 - $cx1}] [expr {$px + $x2 - $cx1}]] x1 x2
        }
        return [list $layer $x1 [expr {$py + $y1 - $cy1}] $x2 [expr {$py + $y2 - $cy1}]]
    }
    error "$cell has no pin $net $want"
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
    global pin placed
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
    # between the rows. Blocks whose n-wells face each other keep 1.3 um
    # apart (nwell.2a), and the TIA moves right where xsaa needs the room.
    set y_row 3.6
    lassign [draw_rx_frontend_box rx_sa] x1 y1 x2
    set w_sa [expr {$x2 - $x1}]
    lassign [draw_rx_frontend_box rx_frontend_eq] x1
    lassign [lindex $pin(rx_frontend_eq,cal) 0] layer cal_x1 y1 cal_x2
    set cal_x [expr {($cal_x1 + $cal_x2) / 2.0 - $x1}]
    lassign [draw_rx_frontend_box rx_tia_core] x1 y1 x2
    set x_eq [expr {max(3.3 + $x2 - $x1, 2.6 + $w_sa - $cal_x)}]
    lassign [draw_rx_frontend_place rx_tia_core xtia [expr {$x_eq - 1.3 - ($x2 - $x1)}] $y_row] w_tia h_row
    lassign [draw_rx_frontend_place rx_frontend_eq xeq $x_eq $y_row] w_eq
    set x_ref [expr {$x_eq + $w_eq + 1.5}]
    lassign [draw_rx_frontend_place rx_ref xref $x_ref $y_row] w_ref
    set centre [expr {$x_eq + $cal_x}]
    set y_sa [expr {$y_row + $h_row + 1.3}]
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
        bw_jump $net $px [list [list edge $y_row] [list rail $y]]
        bw_wire m2 0.3 [list $px $y $x $y]
        bw_jump $net $x [list [list rail $y] [list rail [expr {($y1 + $y2) / 2.0}]]]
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
    bw_jump en $x1 [list [list edge $y_row] {rail 3.0}]
    bw_wire m2 0.3 [list $x1 3.0 $x 3.0]
    bw_jump en $x [list {edge 0} {rail 3.0} [list rail $y2]]
    bw_wire m2 0.3 [list $x $y2 $x2 $y2]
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
        bw_rect m2 $ax1 $ay1 $bx2 $ay2
        bw_jump $net $x [list [list edge $y] [list rail [expr {($ay1 + $ay2) / 2.0}]]]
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
