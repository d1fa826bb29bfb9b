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
# Devices are placed in rows, split into a left and a right half around a
# spine of m2 trunks, and each group of rows has its own tap ring. Source and
# drain strips drop on m2 to the m1 tracks of the channel below their row, and
# gates rise on m2 to the channel above. The nets of the preamp and latch
# change rows in the spine, the trim, clock, output and supply nets at the
# left edge.

set rx_sa_track_pitch 0.48
set rx_sa_rail 1.2

# Generator geometry from Magic's box of the device
# Magic's box of an nfet leaves out the poly ends, so its offsets differ from
# those of the written GDS.
proc draw_rx_sa_shape {type l nf w} {
    if {[string match *pfet* $type]} {
        set sx 0.21
        set dy 0.505
        set gap 0.205
        set extra 1.01
        set bar 0.07
    } else {
        set sx 0.03
        set dy 0.44
        set gap 0.16
        set extra 0.88
        set bar 0.05
    }
    if {$l < 0.2 && $nf > 1} {
        set pitch 0.48
    } else {
        set pitch [expr {$l + 0.29}]
    }
    set width [expr {2 * $sx + $pitch * $nf + 0.23}]
    return [dict create sx $sx dy $dy gap $gap bar $bar pitch $pitch width $width \
        height [expr {$w + $extra}]]
}

proc draw_rx_sa_via1 {x y} {
    bw_rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    bw_rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    bw_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc draw_rx_sa_mcon {x y} {
    bw_rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    bw_rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    bw_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Tap ring in li over a contacted tap strip
proc draw_rx_sa_ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set tap psd
        set contact psc
    } else {
        set tap nsd
        set contact nsc
    }
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + 0.6}]] \
        [list $x1 [expr {$y2 - 0.6}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + 0.6}] $y2] \
        [list [expr {$x2 - 0.6}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        bw_rect $tap $a $b $c $d
        bw_rect li [expr {$a + 0.125}] [expr {$b + 0.125}] [expr {$c - 0.125}] [expr {$d - 0.125}]
    }
    foreach side $sides {
        lassign $side a b c d
        bw_rect $contact [expr {$a + 0.215}] [expr {$b + 0.215}] [expr {$c - 0.215}] [expr {$d - 0.215}]
    }
}

# Device half-row from x0
# Each device is {name type w nf l gate source drain}. Returns the placed
# devices, each {device x shape stubs_below stubs_above}, and the end x.
proc draw_rx_sa_place {devices x0} {
    set x $x0
    set placed {}
    foreach device $devices {
        lassign $device name type w nf l gate source drain
        set shape [draw_rx_sa_shape $type $l $nf $w]
        set x [expr {$x + 0.45}]
        set sx [dict get $shape sx]
        set pitch [dict get $shape pitch]
        set below {}
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $drain : $source}]
            lappend below [list $net [expr {$x + $sx + $pitch * $k + 0.115}]]
        }
        set above [list [list $gate [expr {$x + $sx - 0.29}]]]
        lappend placed [list $device $x $shape $below $above]
        set x [expr {$x + [dict get $shape width] + 0.6}]
    }
    return [list $placed $x]
}

# Trim half-row from x0
# One PMOS of unit fingers whose source and drain strips all belong to one
# node, each finger with its own gate contact.
proc draw_rx_sa_trim_place {gates x0} {
    set nf [llength $gates]
    set above {}
    for {set j 0} {$j < $nf} {incr j} {
        lappend above [list [lindex $gates $j] [expr {$x0 + 0.87 + 1.09 * $j}]]
    }
    set width [expr {0.42 + 1.09 * $nf + 0.23}]
    return [list $above [expr {$x0 + $width + 0.6}]]
}

proc draw_rx_sa_half {kind half x0} {
    if {$kind eq "trim"} {
        return [draw_rx_sa_trim_place $half $x0]
    }
    return [draw_rx_sa_place $half $x0]
}

# Stubs of a placed half-row, {below above}
proc draw_rx_sa_stubs {kind placed} {
    if {$kind eq "trim"} {
        return [list {} $placed]
    }
    set below {}
    set above {}
    foreach entry $placed {
        lappend below {*}[lindex $entry 3]
        lappend above {*}[lindex $entry 4]
    }
    return [list $below $above]
}

proc draw_rx_sa {} {
    global rx_sa_track_pitch rx_sa_rail
    bw_cell rx_sa
    set pitch $rx_sa_track_pitch

    # ROWS
    # Each row is {kind left right}, drawn bottom to top, and rows of one
    # group share a tap ring. The preamp's tails and pair, the precharge pair
    # and the latch pairs are split into halves placed ABBA across the spine,
    # so that each pair shares its centroid.
    set nfet sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8

    # trim drivers
    foreach kind {n p} {
        foreach suffix {b d} {
            set devices {}
            foreach bit {4 3 2 1 0} {
                set in [expr {$suffix eq "b" ? "t$bit" : "t${bit}b"}]
                set supply [expr {$kind eq "n" ? "vss" : "vdd"}]
                set type [expr {$kind eq "n" ? $nfet : $pfet}]
                lappend devices [list t${bit}${suffix}_$kind $type 0.42 [expr {1 << $bit}] 0.15 $in $supply t${bit}${suffix}]
            }
            set driver($kind$suffix) [list $kind [lrange $devices 0 0] [lrange $devices 1 end]]
        }
    }

    # output latch
    # The q and qb devices sit together on the left, near the q pin, and
    # the devices on latp and latn next to the spine.
    set output_p [list p [list \
        [list xkq_p $pfet 0.42 1 0.5 qb vdd q] \
        [list xkqb_p $pfet 0.42 1 0.5 q vdd qb] \
        [list xqup $pfet 4 1 0.15 set vdd q] \
        [list xqbup $pfet 4 1 0.15 clear vdd qb] \
        [list xset_p $pfet 1.5 1 0.15 latp vdd set]] [list \
        [list xclr_p $pfet 1.5 1 0.15 latn vdd clear]]]
    set output_n [list n [list \
        [list xkq_n $nfet 0.42 1 0.5 qb vss q] \
        [list xkqb_n $nfet 0.42 1 0.5 q vss qb] \
        [list xqdn $nfet 1 1 0.15 latn vss q] \
        [list xqbdn $nfet 1 1 0.15 latp vss qb] \
        [list xset_n $nfet 1.75 2 0.15 latp vss set] \
        [list xlat_np_a $nlvt 4 1 0.15 latn vss latp] \
        [list xlat_nn_a $nlvt 4 1 0.15 latp vss latn]] [list \
        [list xlat_nn_b $nlvt 4 1 0.15 latp vss latn] \
        [list xlat_np_b $nlvt 4 1 0.15 latn vss latp] \
        [list xclr_n $nfet 1.75 2 0.15 latn vss clear]]]

    # preamp and latch inputs
    set preamp [list n [list \
        [list dummy_preamp_l $nfet 2.5 1 0.15 vss vss vss] \
        [list xtail_p_a $nfet 2.5 2 0.15 ck vss tailp] \
        [list xtail_n_a $nfet 2.5 2 0.15 ck vss tailn] \
        [list xpair_p_a $nlvt 2 4 0.15 inp tailp dip] \
        [list xpair_n_a $nlvt 2 4 0.15 inn tailn din] \
        [list xin_p $nfet 2 1 0.15 dip vss latp]] [list \
        [list xin_n $nfet 2 1 0.15 din vss latn] \
        [list xpair_n_b $nlvt 2 4 0.15 inn tailn din] \
        [list xpair_p_b $nlvt 2 4 0.15 inp tailp dip] \
        [list xtail_n_b $nfet 2.5 2 0.15 ck vss tailn] \
        [list xtail_p_b $nfet 2.5 2 0.15 ck vss tailp] \
        [list dummy_preamp_r $nfet 2.5 1 0.15 vss vss vss] \
        [list xeq $nfet 1 1 0.15 ckb tailp tailn] \
        [list xckb_n $nfet 3 1 0.15 ck vss ckb]]]

    # precharge and latch PMOS
    set precharge [list p [list \
        [list dummy_pre_l $pfet 3 1 0.15 vdd vdd vdd] \
        [list xpre_p_a $pfet 3 1 0.15 ck vdd dip] \
        [list xpre_n_a $pfet 3 1 0.15 ck vdd din] \
        [list xlat_pp_a $pfet 4 1 0.15 latn tail2 latp] \
        [list xlat_pn_a $pfet 4 1 0.15 latp tail2 latn]] [list \
        [list xlat_pn_b $pfet 4 1 0.15 latp tail2 latn] \
        [list xlat_pp_b $pfet 4 1 0.15 latn tail2 latp] \
        [list xpre_n_b $pfet 3 1 0.15 ck vdd din] \
        [list xpre_p_b $pfet 3 1 0.15 ck vdd dip] \
        [list dummy_pre_r $pfet 3 1 0.15 vdd vdd vdd] \
        [list xtail2 $pfet 2.5 8 0.15 ckb vdd tail2] \
        [list xckb_p $pfet 3 2 0.15 ck vdd ckb]]]

    # Trim units, 16 a row in two halves, rows ABBA in y (dip, din, din,
    # dip) and mirrored in x. Each bit's units are spread over the row. The
    # end fingers are dummies tied to the row's own node.
    set inner {4 3 4 2 4 3 4}
    set trim {}
    foreach {node suffix left_end right_end} {
        dip b t1b t0b
        din d t1d t0d
        din d vss t1d
        dip b vdd t1b
    } {
        set left [list $node $left_end]
        foreach unit [lreverse $inner] {
            lappend left t${unit}${suffix}
        }
        set right {}
        foreach unit $inner {
            lappend right t${unit}${suffix}
        }
        lappend right $right_end $node
        lappend trim [list trim $left $right $node]
    }

    set rows [list $driver(nb) $driver(nd) $output_p $output_n $preamp $precharge {*}$trim $driver(pb) $driver(pd)]
    set groups {driver_n driver_n output_p core_n core_n precharge trim trim trim trim driver_p driver_p}

    # CHANNEL NETS
    # Placed once at x = 0 to learn each half's width and each net's channels.
    array set seen {}
    set left_width 0
    set index 0
    foreach row $rows {
        lassign $row kind left right
        lassign [draw_rx_sa_half $kind $left 0] placed_left end
        set left_width [expr {max($left_width, $end)}]
        lassign [draw_rx_sa_half $kind $right 0] placed_right
        foreach placed [list $placed_left $placed_right] {
            lassign [draw_rx_sa_stubs $kind $placed] below above
            foreach side {below above} {
                foreach stub [set $side] {
                    lappend seen([lindex $stub 0]) "$index.$side"
                }
            }
        }
        if {$kind eq "trim"} {
            lappend seen([lindex $row 3]) "$index.bar"
        }
        incr index
    }

    # TRUNKS
    # q and qb run between quiet trim nets, because a kick at reset can flip
    # the weak keepers.
    set spine_nets {set dip latp ckb latn din clear}
    set left_trunks {}
    foreach net {vss vdd ck q t0 t0b t0d t1 t1b t1d t2 t2b t2d qb t3 t3b t3d t4 t4b t4d} {
        if {$net in {vss vdd} || [llength [lsort -unique $seen($net)]] > 1} {
            lappend left_trunks $net
        }
    }
    foreach net [lsort [array names seen]] {
        if {$net ni $left_trunks && $net ni $spine_nets && [llength [lsort -unique $seen($net)]] > 1} {
            error "rx_sa: $net changes rows without a trunk"
        }
    }
    array set trunk_x {}
    set x 1.2
    foreach net $left_trunks {
        set trunk_x($net) $x
        set x [expr {$x + ($net in {vss vdd} ? 0.6 : 0.48)}]
    }
    set ring_left [expr {$x + 0.2}]
    set spine_left [expr {$ring_left + 1.4 + $left_width}]
    set x [expr {$spine_left + 0.3}]
    foreach net $spine_nets {
        set trunk_x($net) $x
        set x [expr {$x + 0.48}]
    }
    set spine_right [expr {$x}]

    # PLACEMENT IN X
    set placed_rows {}
    set row_end $spine_right
    foreach row $rows {
        lassign $row kind left right
        lassign [draw_rx_sa_half $kind $left 0] unused end
        lassign [draw_rx_sa_half $kind $left [expr {$spine_left - $end}]] placed_left
        lassign [draw_rx_sa_half $kind $right $spine_right] placed_right end
        lappend placed_rows [list $placed_left $placed_right]
        set row_end [expr {max($row_end, $end)}]
    }
    set ring_right [expr {$row_end + 0.6}]
    set cell_width [expr {$ring_right + 1.2}]

    # Paired nets share their track span, so that both sides get equal wires
    set partner [dict create dip din din dip tailp tailn tailn tailp latp latn latn latp inp inn inn inp]

    # PLACEMENT IN Y AND DRAWING
    set y [expr {$rx_sa_rail + 0.4}]
    array set track_list {}
    set pins {ck t0 t1 t2 t3 t4 q qb}
    set index 0
    foreach row $rows halves $placed_rows {
        lassign $row kind
        set below {}
        set above {}
        foreach placed $halves {
            lassign [draw_rx_sa_stubs $kind $placed] more_below more_above
            lappend below {*}$more_below
            lappend above {*}$more_above
        }
        set tracks_below [lsort -unique [lmap stub $below {lindex $stub 0}]]
        if {$kind eq "trim"} {
            set node [lindex $row 3]
            set above [lmap stub $above {expr {[lindex $stub 0] eq $node ? [continue] : $stub}}]
        }
        set tracks_above [lsort -unique [lmap stub $above {lindex $stub 0}]]
        set tracks_below [draw_rx_sa_order $tracks_below below]
        set tracks_above [draw_rx_sa_order $tracks_above above]

        # channel below
        array unset below_y
        array set below_y {}
        set step [draw_rx_sa_pitch $tracks_below $pins $pitch]
        foreach net $tracks_below {
            set below_y($net) [expr {$y + 0.2}]
            lappend track_list($net) $below_y($net)
            set y [expr {$y + $step}]
        }

        # ring group
        set group [lindex $groups $index]
        set first [expr {$index == 0 || [lindex $groups $index-1] ne $group}]
        set last [expr {[lindex $groups $index+1] ne $group}]
        set height 1.235
        if {$kind ne "trim"} {
            foreach placed $halves {
                foreach entry $placed {
                    set height [expr {max($height, [dict get [lindex $entry 2] height])}]
                }
            }
        }
        if {$first} {
            set ring_bottom [expr {$y + 0.1}]
            set device_y [expr {$ring_bottom + 1.0}]
            set ring_y [expr {$device_y + $height / 2.0}]
        } else {
            set device_y [expr {$y + 0.5}]
        }
        if {$last} {
            set ring_top [expr {$device_y + $height + 1.0}]
            set ring_kind [expr {$kind eq "n" ? "n" : "p"}]
            set supply [expr {$kind eq "n" ? "vss" : "vdd"}]
            draw_rx_sa_ring $ring_kind $ring_left $ring_bottom $ring_right $ring_top
            if {$ring_kind eq "p"} {
                bw_rect nwell [expr {$ring_left - 0.3}] [expr {$ring_bottom - 0.3}] \
                    [expr {$ring_right + 0.3}] [expr {$ring_top + 0.3}]
            }
            draw_rx_sa_mcon [expr {$ring_left + 0.3}] $ring_y
            bw_wire m1 0.29 [list $trunk_x($supply) $ring_y [expr {$ring_left + 0.3}] $ring_y]
            draw_rx_sa_via1 $trunk_x($supply) $ring_y
            lappend track_list($supply) $ring_y
            set y [expr {$ring_top + 0.2}]
        } else {
            set y [expr {$device_y + $height + 0.5}]
        }

        # channel above
        array unset above_y
        array set above_y {}
        set step [draw_rx_sa_pitch $tracks_above $pins $pitch]
        foreach net $tracks_above {
            set above_y($net) [expr {$y + 0.2}]
            lappend track_list($net) $above_y($net)
            set y [expr {$y + $step}]
        }
        set y [expr {$y + 0.2}]

        # devices and stubs
        if {$kind eq "trim"} {
            set node [lindex $row 3]
            foreach placed $halves {
                set nf [llength $placed]
                set x0 [expr {[lindex $placed 0 1] - 0.87}]
                bw_device rx_sa_trim_[incr trim_count] sky130_fd_pr__pfet_01v8 $x0 $device_y \
                    [list w 0.42 l 0.8 nf $nf guard 0 topc 1 botc 0]
                set bar_y [expr {$device_y + 0.52}]
                set bar_end [expr {$x0 + 0.44 + 1.09 * $nf}]
                bw_wire m1 0.2 [list [expr {$x0 + 0.21}] $bar_y $bar_end $bar_y $trunk_x($node) $bar_y]
                draw_rx_sa_via1 $trunk_x($node) $bar_y
                set first_strip [expr {$x0 + 0.325}]
                set last_strip [expr {$x0 + 0.325 + 1.09 * $nf}]
                foreach stub $placed {
                    lassign $stub net sx
                    set vy [expr {$device_y + 1.05}]
                    draw_rx_sa_via1 $sx $vy
                    if {$net eq $node} {
                        # dummy gate tied straight down to its end strip
                        set strip [expr {$sx < $x0 + 1.0 ? $first_strip : $last_strip}]
                        bw_wire m2 0.2 [list $sx $vy $strip $vy $strip $bar_y]
                        draw_rx_sa_via1 $strip $bar_y
                        continue
                    }
                    bw_rect m2 [expr {$sx - 0.1}] $vy [expr {$sx + 0.1}] $above_y($net)
                    draw_rx_sa_via1 $sx $above_y($net)
                }
            }
            lappend track_list($node) $bar_y
        } else {
            foreach placed $halves {
                foreach entry $placed {
                    draw_rx_sa_device $entry $device_y below_y above_y
                }
            }
        }

        # channel tracks
        foreach net $tracks_below {
            draw_rx_sa_track $net $below_y($net) $below $partner trunk_x $cell_width $pins
        }
        foreach net $tracks_above {
            draw_rx_sa_track $net $above_y($net) $above $partner trunk_x $cell_width $pins
        }
        incr index
    }
    set cell_height [expr {$y + 0.4 + $rx_sa_rail}]

    # TRUNKS AND RAILS
    foreach net [array names trunk_x] {
        set ys $track_list($net)
        if {[dict exists $partner $net]} {
            lappend ys {*}$track_list([dict get $partner $net])
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {$net eq "vss"} {
            set low 0.5
        } elseif {$net eq "vdd"} {
            set high [expr {$cell_height - 0.5}]
        }
        set half_width [expr {$net in {vss vdd} ? 0.2 : 0.1}]
        bw_rect m2 [expr {$trunk_x($net) - $half_width}] [expr {$low - 0.16}] [expr {$trunk_x($net) + $half_width}] [expr {$high + 0.16}]
    }
    bw_pin rx_sa vss m2 0 0 $cell_width $rx_sa_rail
    bw_pin rx_sa vdd m2 0 [expr {$cell_height - $rx_sa_rail}] $cell_width $cell_height

    bw_save rx_sa
}

# One generated device with its gate joint and stubs
# The generator contacts alternate fingers' gates at the bottom and the top.
# Both rows of contacts are joined by m1 bars and a strap on the left.
proc draw_rx_sa_device {entry device_y below_name above_name} {
    upvar 1 $below_name below_y $above_name above_y
    lassign $entry device x shape below above
    lassign $device name type w nf l
    set sx [dict get $shape sx]
    set dy [dict get $shape dy]
    bw_device $name $type $x $device_y [list w $w l $l nf $nf guard 0]

    # gate bars and strap
    # A single finger has its gate contacted at both ends, so the top
    # contact alone serves, and the bottom bar would only add load.
    set left [expr {$x + $sx - 0.42}]
    set right [expr {$x + $sx + [dict get $shape pitch] * $nf + 0.23}]
    set top_bar [expr {$device_y + $dy + $w + [dict get $shape gap]}]
    set bottom_bar [expr {$device_y + [dict get $shape bar]}]
    bw_rect m1 $left $top_bar $right [expr {$top_bar + 0.23}]
    if {$nf > 1} {
        bw_rect m1 $left $bottom_bar $right [expr {$bottom_bar + 0.23}]
        bw_rect m1 $left $bottom_bar [expr {$left + 0.26}] [expr {$top_bar + 0.23}]
    } else {
        set centre [expr {$x + $sx + 0.115 + [dict get $shape pitch] / 2.0}]
        bw_rect m1 [expr {$centre - 0.145}] [expr {$bottom_bar - 0.07}] [expr {$centre + 0.145}] [expr {$bottom_bar + 0.23}]
    }

    # gate stub up
    lassign [lindex $above 0] net gx
    set vy [expr {$top_bar + 0.115}]
    draw_rx_sa_via1 $gx $vy
    bw_rect m2 [expr {$gx - 0.1}] $vy [expr {$gx + 0.1}] $above_y($net)
    draw_rx_sa_via1 $gx $above_y($net)

    # source and drain stubs down
    foreach stub $below {
        lassign $stub net sx
        set vy [expr {$device_y + $dy + 0.2}]
        draw_rx_sa_via1 $sx $vy
        bw_rect m2 [expr {$sx - 0.1}] $below_y($net) [expr {$sx + 0.1}] $vy
        draw_rx_sa_via1 $sx $below_y($net)
    }
}

# Track pitch of a channel
# Edge pins are 0.44 um tall, so a channel with more than one of them
# spreads its tracks to 0.6 um.
proc draw_rx_sa_pitch {nets pins pitch} {
    set count 0
    foreach net $nets {
        if {$net in $pins || $net in {inp inn}} {
            incr count
        }
    }
    return [expr {$count > 1 ? 0.6 : $pitch}]
}

# Channel order, from the bottom track up
# Each pair of p and n nets gets mirrored neighbours, so that both sides see
# the same coupling, and the inputs see ck alike. Neither set lies beside qb
# nor clear beside q.
proc draw_rx_sa_order {nets side} {
    if {$side eq "below"} {
        set order {q set latp tailp dip din tailn latn clear qb vss vdd ckb tail2}
    } else {
        set order {set latp q dip inp ck inn din qb latn clear vss vdd ckb}
    }
    set kept {}
    foreach net $order {
        if {$net in $nets} {
            lappend kept $net
        }
    }
    foreach net $nets {
        if {$net ni $kept} {
            lappend kept $net
        }
    }
    return $kept
}

# One m1 track, from its trunk or pin to its farthest stub
proc draw_rx_sa_track {net y stubs partner trunk_name width pins} {
    upvar 1 $trunk_name trunk_x
    upvar 1 pin_done pin_done
    set xs {}
    set span_nets [list $net]
    if {[dict exists $partner $net]} {
        lappend span_nets [dict get $partner $net]
    }
    foreach stub $stubs {
        if {[lindex $stub 0] in $span_nets} {
            lappend xs [lindex $stub 1]
        }
        if {[lindex $stub 0] eq $net} {
            draw_rx_sa_via1 [lindex $stub 1] $y
        }
    }
    foreach other $span_nets {
        if {[info exists trunk_x($other)]} {
            lappend xs $trunk_x($other)
        }
    }
    if {[info exists trunk_x($net)]} {
        draw_rx_sa_via1 $trunk_x($net) $y
    }
    if {$net in $pins && ![info exists pin_done($net)]} {
        set pin_done($net) 1
        lappend xs 0.25
        draw_rx_sa_via1 0.25 $y
        bw_pin rx_sa $net m2 0 [expr {$y - 0.22}] 0.5 [expr {$y + 0.22}]
    }
    if {$net in {inp inn}} {
        lappend xs [expr {$width - 0.25}]
        draw_rx_sa_via1 [expr {$width - 0.25}] $y
        bw_pin rx_sa $net m2 [expr {$width - 0.5}] [expr {$y - 0.22}] $width [expr {$y + 0.22}]
    }
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    bw_rect m1 [expr {$low - 0.13}] [expr {$y - 0.1}] [expr {$high + 0.13}] [expr {$y + 0.1}]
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
