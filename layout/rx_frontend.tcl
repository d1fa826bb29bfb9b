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

# A single via1 with the least m1 and m2 around it, for 0.23 um device strips
# where bw_via's pads would reach the next strip.
proc bw_via1 {x y} {
    bw_rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    bw_rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    bw_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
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
        set x [expr {$x + 0.25}]
        set sx [dict get $shape sx]
        set pitch [dict get $shape pitch]
        set below {}
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $drain : $source}]
            lappend below [list $net [expr {$x + $sx + $pitch * $k + 0.115}]]
        }
        set above [list [list $gate [expr {$x + $sx - 0.29}]]]
        lappend placed [list $device $x $shape $below $above]
        set x [expr {$x + [dict get $shape width] + 0.4}]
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
            set driver($kind$suffix) [list $kind $devices]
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
    # The half-step units sit beside the latch pairs, inside the span of
    # the dip and din tracks.
    set precharge [list p [list \
        [list dummy_pre_l $pfet 3 1 0.15 vdd vdd vdd] \
        [list xpre_p_a $pfet 3 1 0.15 ck vdd dip] \
        [list xpre_n_a $pfet 3 1 0.15 ck vdd din] \
        [list xcph $pfet 0.42 1 0.8 cal dip dip] \
        [list xlat_pp_a $pfet 4 1 0.15 latn tail2 latp] \
        [list xlat_pn_a $pfet 4 1 0.15 latp tail2 latn]] [list \
        [list xlat_pn_b $pfet 4 1 0.15 latp tail2 latn] \
        [list xlat_pp_b $pfet 4 1 0.15 latn tail2 latp] \
        [list xcnh $pfet 0.42 1 0.8 vdd din din] \
        [list xpre_n_b $pfet 3 1 0.15 ck vdd din] \
        [list xpre_p_b $pfet 3 1 0.15 ck vdd dip] \
        [list dummy_pre_r $pfet 3 1 0.15 vdd vdd vdd] \
        [list xtail2 $pfet 2.5 8 0.15 ckb vdd tail2] \
        [list xckb_p $pfet 3 2 0.15 ck vdd ckb]]]

    # TRIM ROWS
    # Two rows of 16 units a side, dip on the left half and din on the right,
    # mirrored about the spine. The upper row is the lower one reversed, so
    # bits 4 to 1 share their centroid, and bit 0 and the fixed unit sit at
    # opposite corners. The end fingers are dummies tied to their own node.
    set lower {4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 0}
    set trim {}
    foreach units [list $lower [lreplace [lreverse $lower] 0 0 x]] {
        set left {}
        set right {}
        foreach unit $units {
            lappend left [expr {$unit eq "x" ? "vdd" : "t${unit}b"}]
            lappend right [expr {$unit eq "x" ? "vss" : "t${unit}d"}]
        }
        set left [list dip {*}[lreverse $left] dip]
        set right [list din {*}$right din]
        lappend trim [list trim $left $right {dip din}]
    }

    # Trim drivers share two rows, the dip side's on the left.
    set rows [list \
        [list n [lindex $driver(nb) 1] [lindex $driver(nd) 1]] \
        $output_p $output_n $preamp $precharge {*}$trim \
        [list p [lindex $driver(pb) 1] [lindex $driver(pd) 1]]]
    set groups {driver_n output_p core_n core_n precharge trim trim driver_p}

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
            foreach node [lindex $row 3] {
                lappend seen($node) "$index.bar"
            }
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
    set pins {ck cal t0 t1 t2 t3 t4 q qb}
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
            set above [lmap stub $above {expr {[lindex $stub 0] in [lindex $row 3] ? [continue] : $stub}}]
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
            bw_via1 $trunk_x($supply) $ring_y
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
            foreach placed $halves node [lindex $row 3] {
                set nf [llength $placed]
                set x0 [expr {[lindex $placed 0 1] - 0.87}]
                bw_device rx_sa_trim_[incr trim_count] sky130_fd_pr__pfet_01v8 $x0 $device_y \
                    [list w 0.42 l 0.8 nf $nf guard 0 topc 1 botc 0]
                set bar_y [expr {$device_y + 0.52}]
                set bar_end [expr {$x0 + 0.44 + 1.09 * $nf}]
                bw_wire m1 0.2 [list [expr {$x0 + 0.21}] $bar_y $bar_end $bar_y $trunk_x($node) $bar_y]
                bw_via1 $trunk_x($node) $bar_y
                set first_strip [expr {$x0 + 0.325}]
                set last_strip [expr {$x0 + 0.325 + 1.09 * $nf}]
                foreach stub $placed {
                    lassign $stub net sx
                    set vy [expr {$device_y + 1.05}]
                    bw_via1 $sx $vy
                    if {$net eq $node} {
                        # dummy gate tied straight down to its end strip
                        set strip [expr {$sx < $x0 + 1.0 ? $first_strip : $last_strip}]
                        bw_wire m2 0.2 [list $sx $vy $strip $vy $strip $bar_y]
                        bw_via1 $strip $bar_y
                        continue
                    }
                    bw_rect m2 [expr {$sx - 0.1}] $vy [expr {$sx + 0.1}] $above_y($net)
                    bw_via1 $sx $above_y($net)
                }
                lappend track_list($node) $bar_y
            }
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
    bw_via1 $gx $vy
    bw_rect m2 [expr {$gx - 0.1}] $vy [expr {$gx + 0.1}] $above_y($net)
    bw_via1 $gx $above_y($net)

    # source and drain stubs down
    foreach stub $below {
        lassign $stub net sx
        set vy [expr {$device_y + $dy + 0.2}]
        bw_via1 $sx $vy
        bw_rect m2 [expr {$sx - 0.1}] $below_y($net) [expr {$sx + 0.1}] $vy
        bw_via1 $sx $below_y($net)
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
            bw_via1 [lindex $stub 1] $y
        }
    }
    foreach other $span_nets {
        if {[info exists trunk_x($other)]} {
            lappend xs $trunk_x($other)
        }
    }
    if {[info exists trunk_x($net)]} {
        bw_via1 $trunk_x($net) $y
    }
    if {$net in $pins && ![info exists pin_done($net)]} {
        set pin_done($net) 1
        lappend xs 0.25
        bw_via1 0.25 $y
        bw_pin rx_sa $net m2 0 [expr {$y - 0.22}] 0.5 [expr {$y + 0.22}]
    }
    if {$net in {inp inn}} {
        lappend xs [expr {$width - 0.25}]
        bw_via1 [expr {$width - 0.25}] $y
        bw_pin rx_sa $net m2 [expr {$width - 0.5}] [expr {$y - 0.22}] $width [expr {$y + 0.22}]
    }
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    bw_rect m1 [expr {$low - 0.13}] [expr {$y - 0.1}] [expr {$high + 0.13}] [expr {$y + 0.1}]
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


# RX_FRONTEND
# Placement of each instance in rx_frontend: name {cell x1 y1 x2 y2 flip}
array set draw_rx_frontend_at {}

# A generated device centred on (cx, cy), which is the generator's own origin.
proc draw_rx_frontend_device {name type cx cy params} {
    lassign [bw_device $name $type 0 0 $params] x1 y1 x2 y2
    select cell $name
    move [expr {$cx - ($x1 + $x2) / 2.0}]um [expr {$cy - ($y1 + $y2) / 2.0}]um
    select clear
}

# An mcon on a generated li head, with no more m1 than the rules ask for
proc draw_rx_frontend_mcon {x y} {
    bw_rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    bw_rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    bw_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Contacts on the 0.23 um source and drain strips are 0.26 um via1 because
# bw_via's 0.51 um pads would reach the neighbouring strip.
proc draw_rx_frontend_via1 {x y} {
    bw_rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    bw_rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    bw_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# An li head or tap ring taken on m1 to an m2 line at y_line
proc draw_rx_frontend_drop {x y y_line} {
    draw_rx_frontend_mcon $x $y
    bw_rect m1 [expr {$x - 0.145}] [expr {min($y, $y_line)}] [expr {$x + 0.145}] [expr {max($y, $y_line)}]
    draw_rx_frontend_via1 $x $y_line
}

# A supply via stack from m2 up to m4 over the rectangle
proc draw_rx_frontend_stack {x1 y1 x2 y2} {
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set w [expr {$x2 - $x1 - 0.4}]
    set h [expr {$y2 - $y1 - 0.4}]
    bw_via via2 $cx $cy $w $h
    bw_via via3 $cx $cy $w $h
}

proc draw_rx_frontend_cal {} {
    set cell rx_frontend_cal
    bw_cell $cell

    # COLUMNS
    set x_inv 3.4
    set x_data 7.0
    set x_cal 10.6
    set x_match 14.2
    set width 18.0
    set y_n 5.5                   ;# NMOS row
    set y_p 11.1                  ;# PMOS row, in one n-well
    set height 16.7

    # DEVICES
    set nmos {w 3 l 0.15 nf 2 guard 1 viagate 0}
    set pmos {w 3 l 0.15 nf 2 guard 1 viagate 0}
    draw_rx_frontend_device xcalb_n sky130_fd_pr__nfet_01v8 $x_inv $y_n {w 0.42 l 0.15 nf 1 guard 1 topc 0 viagate 0}
    draw_rx_frontend_device xcalb_p sky130_fd_pr__pfet_01v8 $x_inv $y_p {w 0.84 l 0.15 nf 1 guard 1 botc 0 viagate 0}
    foreach {name x} [list data $x_data cal $x_cal match $x_match] {
        draw_rx_frontend_device x${name}_n sky130_fd_pr__nfet_01v8_lvt $x $y_n $nmos
        draw_rx_frontend_device x${name}_p sky130_fd_pr__pfet_01v8 $x $y_p $pmos
    }
    bw_rect nwell [expr {$x_inv - 1.4}] [expr {$y_p - 2.595}] [expr {$x_match + 1.315}] [expr {$y_p + 2.595}]

    # GATE FINGERS
    # The generator contacts the two fingers at opposite ends. A poly bar joins
    # the far finger to the head on the rail side, so that the middle stays clear
    # for the m1 that joins each NMOS to its PMOS.
    foreach x [list $x_data $x_cal $x_match] {
        bw_rect poly [expr {$x - 0.075}] [expr {$y_n - 1.94}] [expr {$x + 0.315}] [expr {$y_n - 1.61}]
        bw_rect poly [expr {$x - 0.315}] [expr {$y_p + 1.63}] [expr {$x + 0.075}] [expr {$y_p + 1.985}]
        bw_rect poly [expr {$x + 0.075}] [expr {$y_p + 1.63}] [expr {$x + 0.165}] [expr {$y_p + 1.655}]
    }

    # SUPPLY RAILS
    bw_pin $cell vss m2 0 0 $width 1.0
    bw_pin $cell vdd m2 0 [expr {$height - 1.0}] $width $height
    set y_vss 0.5
    set y_vdd [expr {$height - 0.5}]

    # GATE LINES
    set y_vdd_low 1.45
    set y_cal_low 2.05
    set y_calb_low 2.65
    set y_calb_high 14.05
    set y_cal_high 14.65
    set y_vss_high 15.25
    set x_cal_spine 0.6
    set x_calb_spine 1.4
    set x_vdd_spine 16.4
    set x_vss_spine 17.2
    bw_wire m2 0.32 [list $x_cal_spine $y_cal_low [expr {$x_cal - 0.24}] $y_cal_low]
    bw_wire m2 0.32 [list $x_calb_spine $y_calb_low [expr {$x_data - 0.24}] $y_calb_low]
    bw_wire m2 0.32 [list [expr {$x_match - 0.24}] $y_vdd_low $x_vdd_spine $y_vdd_low]
    bw_wire m2 0.32 [list $x_cal_spine $y_cal_high [expr {$x_data + 0.24}] $y_cal_high]
    bw_wire m2 0.32 [list $x_calb_spine $y_calb_high [expr {$x_cal + 0.24}] $y_calb_high]
    bw_wire m2 0.32 [list [expr {$x_match + 0.24}] $y_vss_high $x_vss_spine $y_vss_high]

    # TRANSMISSION GATES
    # Each gate of a pair on its own line: data_n calb, cal_n cal, match_n vdd,
    # data_p cal, cal_p calb, match_p vss.
    foreach x [list $x_data $x_cal $x_match] low [list $y_calb_low $y_cal_low $y_vdd_low] high [list $y_cal_high $y_calb_high $y_vss_high] {
        draw_rx_frontend_drop [expr {$x - 0.24}] [expr {$y_n - 1.775}] $low
        draw_rx_frontend_drop [expr {$x + 0.24}] [expr {$y_p + 1.82}] $high
        foreach dx {-0.48 0 0.48} {
            bw_rect m1 [expr {$x + $dx - 0.115}] [expr {$y_n + 1.4}] [expr {$x + $dx + 0.115}] [expr {$y_p - 1.4}]
        }
    }

    # INVERTER
    draw_rx_frontend_drop $x_inv [expr {$y_n - 0.33}] $y_cal_low
    draw_rx_frontend_drop $x_inv [expr {$y_p + 0.56}] $y_cal_high
    bw_rect m1 [expr {$x_inv - 0.335}] [expr {$y_n + 0.2}] [expr {$x_inv - 0.105}] [expr {$y_p - 0.4}]
    bw_rect li [expr {$x_inv + 0.135}] [expr {$y_n + 0.05}] [expr {$x_inv + 0.875}] [expr {$y_n + 0.25}]
    bw_rect li [expr {$x_inv + 0.135}] [expr {$y_p - 0.3}] [expr {$x_inv + 0.875}] [expr {$y_p - 0.1}]

    # SPINES
    bw_rect m1 [expr {$x_cal_spine - 0.145}] 0 [expr {$x_cal_spine + 0.145}] $height
    draw_rx_frontend_via1 $x_cal_spine $y_cal_low
    draw_rx_frontend_via1 $x_cal_spine $y_cal_high
    bw_wire m1 0.29 [list $x_calb_spine $y_calb_low $x_calb_spine $y_calb_high]
    draw_rx_frontend_via1 $x_calb_spine $y_calb_low
    draw_rx_frontend_via1 $x_calb_spine $y_calb_high
    set y_calb_tap 8.6
    bw_wire m2 0.32 [list $x_calb_spine $y_calb_tap [expr {$x_inv - 0.22}] $y_calb_tap]
    draw_rx_frontend_via1 $x_calb_spine $y_calb_tap
    draw_rx_frontend_via1 [expr {$x_inv - 0.22}] $y_calb_tap
    bw_wire m1 0.29 [list $x_vdd_spine $y_vdd_low $x_vdd_spine $y_vdd]
    draw_rx_frontend_via1 $x_vdd_spine $y_vdd_low
    draw_rx_frontend_via1 $x_vdd_spine $y_vdd
    bw_wire m1 0.29 [list $x_vss_spine $y_vss $x_vss_spine $y_vss_high]
    draw_rx_frontend_via1 $x_vss_spine $y_vss
    draw_rx_frontend_via1 $x_vss_spine $y_vss_high

    # GUARD RING TIES
    foreach x [list $x_data $x_cal $x_match] {
        draw_rx_frontend_drop [expr {$x + 0.6}] [expr {$y_n - 2.285}] $y_vss
        draw_rx_frontend_drop [expr {$x - 0.6}] [expr {$y_p + 2.33}] $y_vdd
    }
    draw_rx_frontend_drop [expr {$x_inv + 0.5}] [expr {$y_n - 0.84}] $y_vss
    draw_rx_frontend_drop [expr {$x_inv - 0.5}] [expr {$y_p + 1.075}] $y_vdd

    # SIGNAL TRACKS
    set y_tia 7.4
    set y_tia_sense 8.0
    set y_ref 8.6
    set y_ref_sense 9.2
    set x_sense [expr {($x_data + $x_cal) / 2.0}]
    set split 2.5                 ;# ref_sense taps either side of tia_sense
    bw_wire m2 0.32 [list 0 $y_tia [expr {$x_data + 0.48}] $y_tia]
    draw_rx_frontend_via1 [expr {$x_data - 0.48}] $y_tia
    draw_rx_frontend_via1 [expr {$x_data + 0.48}] $y_tia
    bw_wire m2 0.32 [list $x_data $y_tia_sense $x_cal $y_tia_sense]
    draw_rx_frontend_via1 $x_data $y_tia_sense
    draw_rx_frontend_via1 $x_cal $y_tia_sense
    bw_wire m2 0.32 [list [expr {$x_cal - 0.48}] $y_ref $width $y_ref]
    foreach x [list $x_cal $x_match] {
        draw_rx_frontend_via1 [expr {$x - 0.48}] $y_ref
        draw_rx_frontend_via1 [expr {$x + 0.48}] $y_ref
    }
    bw_wire m2 0.32 [list [expr {$x_sense - $split}] $y_ref_sense $x_match $y_ref_sense]
    draw_rx_frontend_via1 $x_match $y_ref_sense

    # PINS
    bw_pin $cell tia m2 0 [expr {$y_tia - 0.2}] 0.4 [expr {$y_tia + 0.2}]
    bw_pin $cell ref m2 [expr {$width - 0.4}] [expr {$y_ref - 0.2}] $width [expr {$y_ref + 0.2}]
    bw_pin $cell cal m1 [expr {$x_cal_spine - 0.2}] 0 [expr {$x_cal_spine + 0.2}] 0.4
    bw_pin $cell cal m1 [expr {$x_cal_spine - 0.2}] [expr {$height - 0.4}] [expr {$x_cal_spine + 0.2}] $height
    bw_via via2 $x_sense $y_tia_sense 0.28 0.28
    bw_rect m3 [expr {$x_sense - 0.15}] $y_tia_sense [expr {$x_sense + 0.15}] $height
    bw_pin $cell tia_sense m3 [expr {$x_sense - 0.15}] [expr {$height - 0.4}] [expr {$x_sense + 0.15}] $height
    foreach side {-1 1} {
        set x [expr {$x_sense + $side * $split}]
        bw_via via2 $x $y_ref_sense 0.28 0.28
        bw_rect m3 [expr {$x - 0.15}] $y_ref_sense [expr {$x + 0.15}] $height
        bw_pin $cell ref_sense m3 [expr {$x - 0.15}] [expr {$height - 0.4}] [expr {$x + 0.15}] $height
    }

    bw_save $cell
}

# Width and height of a drawn cell
proc draw_rx_frontend_size {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# An instance with the lower-left of its box at (x, y), mirrored left to
# right when flip is 1
proc draw_rx_frontend_place {cell name x y {flip 0}} {
    global draw_rx_frontend_at
    load $cell
    select top cell
    lassign [box values] cx1 cy1 cx2 cy2
    load rx_frontend
    box values $x $y $x $y
    if {$flip} {
        set use [getcell $cell h]
    } else {
        set use [getcell $cell]
    }
    select cell $use
    identify $name
    set placed [box values]
    select clear
    set draw_rx_frontend_at($name) [list $cell $cx1 $cy1 $cx2 $cy2 {*}$placed $flip]
    return $placed
}

# A pin of a placed instance in rx_frontend coordinates, {layer x1 y1 x2 y2}
proc draw_rx_frontend_pin {name net {index 0}} {
    global pin draw_rx_frontend_at
    lassign $draw_rx_frontend_at($name) cell cx1 cy1 cx2 cy2 px1 py1 px2 py2 flip
    if {![info exists pin($cell,$net)]} {
        error "rx_frontend: $cell has no pin $net"
    }
    lassign [lindex $pin($cell,$net) $index] layer x1 y1 x2 y2
    if {$flip} {
        set nx1 [expr {$px1 + $cx2 - $x2}]
        set nx2 [expr {$px1 + $cx2 - $x1}]
    } else {
        set nx1 [expr {$px1 + $x1 - $cx1}]
        set nx2 [expr {$px1 + $x2 - $cx1}]
    }
    return [list $layer $nx1 [expr {$py1 + $y1 - $cy1}] $nx2 [expr {$py1 + $y2 - $cy1}]]
}

# The widest piece of a placed instance's rail
proc draw_rx_frontend_rail {name net} {
    global pin draw_rx_frontend_at
    set cell [lindex $draw_rx_frontend_at($name) 0]
    set best 0
    set widest -1
    for {set i 0} {$i < [llength $pin($cell,$net)]} {incr i} {
        lassign [draw_rx_frontend_pin $name $net $i] layer x1 y1 x2 y2
        if {$x2 - $x1 > $widest} {
            set widest [expr {$x2 - $x1}]
            set best [list $layer $x1 $y1 $x2 $y2]
        }
    }
    return $best
}

# m2 fingers from a rail into an m4 strap between y_low and y_high, one at
# each end of the rail
proc draw_rx_frontend_fingers {name net y_low y_high} {
    set finger 3.0
    lassign [draw_rx_frontend_rail $name $net] layer x1 y1 x2 y2
    if {$x2 - $x1 < 2 * $finger + 3.0} {
        set starts [list [expr {($x1 + $x2 - $finger) / 2.0}]]
    } else {
        set starts [list [expr {$x1 + 1.0}] [expr {$x2 - 1.0 - $finger}]]
    }
    foreach x $starts {
        if {$y_high < $y1} {
            bw_rect m2 $x $y_low [expr {$x + $finger}] [expr {$y1 + 0.2}]
        } else {
            bw_rect m2 $x [expr {$y2 - 0.2}] [expr {$x + $finger}] $y_high
        }
        draw_rx_frontend_stack $x $y_low [expr {$x + $finger}] $y_high
    }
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
    global pin draw_rx_frontend_at
    draw_rx_sa
    draw_rx_tia_core
    draw_rx_ref
    draw_rx_frontend_cal
    foreach cell {rx_sa rx_tia_core rx_ref rx_frontend_cal} {
        set size($cell) [draw_rx_frontend_size $cell]
    }
    set cell rx_frontend
    bw_cell $cell

    # FLOORPLAN
    # Bottom row: rx_tia_core, the switches and rx_ref. Top row: the two rx_sa
    # with their inputs facing across a central channel above the switches.
    set left 2.0                  ;# en riser beside rx_tia_core
    set strap 4.0
    set right [expr {2 * $strap + 4.0}]  ;# supply risers and the cal riser
    set gap_tia 2.0
    set gap_ref 3.0
    set channel 7.0
    set y_en [expr {$strap + 0.8}]  ;# en track under the bottom row
    set y_row [expr {$strap + 2.0}]
    lassign $size(rx_sa) w_sa h_sa
    lassign $size(rx_tia_core) w_tia h_tia
    lassign $size(rx_ref) w_ref h_ref
    lassign $size(rx_frontend_cal) w_cal h_cal
    lassign [lindex $pin(rx_frontend_cal,tia_sense) 0] layer sx1 sy1 sx2 sy2
    set x_sense_local [expr {($sx1 + $sx2) / 2.0}]
    set x_center [expr {max($left + $w_sa + $channel / 2.0, $left + $w_tia + $gap_tia + $x_sense_local)}]

    # BOTTOM ROW
    draw_rx_frontend_place rx_tia_core xtia $left $y_row
    lassign [draw_rx_frontend_pin xtia out] layer ox1 oy1 ox2 oy2
    lassign [lindex $pin(rx_frontend_cal,tia) 0] layer tx1 ty1 tx2 ty2
    set y_cal [expr {max($y_row, ($oy1 + $oy2 - $ty1 - $ty2) / 2.0)}]
    set x_cal [expr {$x_center - $x_sense_local}]
    draw_rx_frontend_place rx_frontend_cal xswitch $x_cal $y_cal
    set x_ref [expr {$x_cal + $w_cal + $gap_ref}]
    draw_rx_frontend_place rx_ref xref $x_ref $y_row
    set y_mid [expr {max($y_row + $h_tia, $y_cal + $h_cal, $y_row + $h_ref)}]

    # TOP ROW
    set y_sa [expr {$y_mid + 2 * $strap + 2.5}]
    draw_rx_frontend_place rx_sa xsaa [expr {$x_center - $channel / 2.0 - $w_sa}] $y_sa
    draw_rx_frontend_place rx_sa xsab [expr {$x_center + $channel / 2.0}] $y_sa 1
    set width [expr {max($x_center + $channel / 2.0 + $w_sa, $x_ref + $w_ref) + $right}]
    set height [expr {$y_sa + $h_sa + $strap + 0.5}]

    # SUPPLY STRAPS
    set vss_low [list 0 $strap]
    set vdd_mid [list [expr {$y_mid + 0.5}] [expr {$y_mid + 0.5 + $strap}]]
    set vss_mid [list [expr {$y_mid + 1.0 + $strap}] [expr {$y_mid + 1.0 + 2 * $strap}]]
    set vdd_high [list [expr {$height - $strap}] $height]
    bw_pin $cell vss m4 0 0 $width $strap
    bw_pin $cell vdd m4 0 [lindex $vdd_high 0] $width $height
    bw_rect m4 0 [lindex $vdd_mid 0] $width [lindex $vdd_mid 1]
    bw_rect m4 0 [lindex $vss_mid 0] $width [lindex $vss_mid 1]
    foreach name {xtia xswitch xref} {
        draw_rx_frontend_fingers $name vss 0.3 [expr {$strap - 0.3}]
        draw_rx_frontend_fingers $name vdd [expr {[lindex $vdd_mid 0] + 0.3}] [expr {[lindex $vdd_mid 1] - 0.3}]
    }
    foreach name {xsaa xsab} {
        draw_rx_frontend_fingers $name vss [expr {[lindex $vss_mid 0] + 0.3}] [expr {[lindex $vss_mid 1] - 0.3}]
        draw_rx_frontend_fingers $name vdd [expr {[lindex $vdd_high 0] + 0.3}] [expr {$height - 0.3}]
    }

    # SUPPLY RISERS
    set x_vss [expr {$width - 0.5 - $strap}]
    set x_vdd [expr {$width - 1.5 - 2 * $strap}]
    bw_rect m3 $x_vss 0 [expr {$x_vss + $strap}] [lindex $vss_mid 1]
    bw_rect m3 $x_vdd [lindex $vdd_mid 0] [expr {$x_vdd + $strap}] $height
    foreach {x band} [list $x_vss $vss_low $x_vss $vss_mid $x_vdd $vdd_mid $x_vdd $vdd_high] {
        lassign $band y1 y2
        bw_via via3 [expr {$x + $strap / 2.0}] [expr {($y1 + $y2) / 2.0}] [expr {$strap - 0.6}] [expr {$y2 - $y1 - 0.6}]
    }

    # PAD AND ENABLE
    lassign [draw_rx_frontend_pin xtia in] layer x1 y1 x2 y2
    bw_rect m2 0 $y1 $x2 $y2
    bw_pin $cell pad m2 0 $y1 0.4 $y2
    lassign [draw_rx_frontend_pin xtia en] layer x1 y1 x2 y2
    bw_rect m2 0 $y1 $x2 $y2
    bw_pin $cell en m2 0 $y1 0.4 $y2
    set x_riser [expr {$left / 2.0}]
    set y_tia_en [expr {($y1 + $y2) / 2.0}]
    bw_via via2 $x_riser $y_tia_en 0.28 0.28
    bw_wire m3 0.4 [list $x_riser $y_tia_en $x_riser $y_en]
    bw_via via3 $x_riser $y_en 0.32 0.32
    lassign [draw_rx_frontend_pin xref en] layer x1 y1 x2 y2
    set x_ref_riser [expr {$x_ref - 1.0}]
    set y_ref_en [expr {($y1 + $y2) / 2.0}]
    bw_wire m4 0.6 [list $x_riser $y_en $x_ref_riser $y_en]
    bw_via via3 $x_ref_riser $y_en 0.32 0.32
    bw_wire m3 0.4 [list $x_ref_riser $y_en $x_ref_riser $y_ref_en]
    bw_via via2 $x_ref_riser $y_ref_en 0.28 0.28
    bw_rect m2 $x_ref_riser $y1 $x2 $y2

    # TIA AND REF TO THE SWITCHES
    lassign [draw_rx_frontend_pin xswitch tia] layer sx1 sy1 sx2 sy2
    set x_jog [expr {($ox2 + $sx1) / 2.0}]
    bw_wire m2 0.4 [list $ox2 [expr {($oy1 + $oy2) / 2.0}] $x_jog [expr {($oy1 + $oy2) / 2.0}] $x_jog [expr {($sy1 + $sy2) / 2.0}] $sx2 [expr {($sy1 + $sy2) / 2.0}]]
    lassign [draw_rx_frontend_pin xswitch ref] layer sx1 sy1 sx2 sy2
    lassign [draw_rx_frontend_pin xref ref] layer rx1 ry1 rx2 ry2
    set x_jog [expr {$sx2 + 0.8}]
    bw_wire m2 0.4 [list $sx1 [expr {($sy1 + $sy2) / 2.0}] $x_jog [expr {($sy1 + $sy2) / 2.0}] $x_jog [expr {($ry1 + $ry2) / 2.0}] $rx2 [expr {($ry1 + $ry2) / 2.0}]]

    # CALIBRATION INPUT
    lassign [draw_rx_frontend_pin xswitch cal 0] layer x1 y1 x2 y2
    bw_rect m1 $x1 0 $x2 $y2
    bw_pin $cell cal m1 $x1 0 $x2 0.4

    # CALIBRATION TO THE SENSE AMPLIFIERS
    # An m4 track above the middle straps, fed from the switch cell's top and
    # taken to each rx_sa's cal pin by a riser beside its outer edge
    if {[info exists pin(rx_sa,cal)]} {
        set y_track [expr {[lindex $vss_mid 1] + 0.8}]
        lassign [draw_rx_frontend_pin xswitch cal 1] layer x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y_step [expr {$y2 + 0.6}]
        bw_rect m1 $x1 $y1 $x2 $y_step
        draw_rx_frontend_via1 $x $y_step
        bw_via via2 $x $y_step 0.28 0.28
        bw_wire m3 0.3 [list $x $y_step $x $y_track]
        bw_via via3 $x $y_track 0.32 0.32
        set ends {}
        foreach name {xsaa xsab} {
            lassign [lrange $draw_rx_frontend_at($name) 5 8] bx1 by1 bx2 by2
            lassign [draw_rx_frontend_pin $name cal] layer x1 y1 x2 y2
            set y [expr {($y1 + $y2) / 2.0}]
            if {$x1 - $bx1 < 1.0 && $name eq "xsaa"} {
                set x [expr {$bx1 - 1.0}]
                bw_rect m2 [expr {$x - 0.2}] $y1 $x2 $y2
            } elseif {$bx2 - $x2 < 1.0 && $name eq "xsab"} {
                set x [expr {$bx2 + 1.0}]
                bw_rect m2 $x1 $y1 [expr {$x + 0.2}] $y2
            } else {
                error "rx_frontend: rx_sa's cal pin must sit on the edge with ck"
            }
            bw_via via2 $x $y 0.28 0.28
            bw_wire m3 0.3 [list $x $y_track $x $y]
            bw_via via3 $x $y_track 0.32 0.32
            lappend ends $x
        }
        bw_wire m4 0.6 [list [lindex $ends 0] $y_track [lindex $ends 1] $y_track]
    }

    # SENSE AMPLIFIER INPUTS
    # Both copies see the same m2 from the channel's centre line, so the
    # two sense amplifiers get equal input wiring.
    foreach net {inp inn} feed {ref_sense tia_sense} {
        lassign [draw_rx_frontend_pin xsaa $net] layer ax1 ay1 ax2 ay2
        lassign [draw_rx_frontend_pin xsab $net] layer bx1 by1 bx2 by2
        bw_rect m2 $ax1 $ay1 $bx2 $by2
        set y_in [expr {($ay1 + $ay2) / 2.0}]
        for {set i 0} {$i < [llength $pin(rx_frontend_cal,$feed)]} {incr i} {
            lassign [draw_rx_frontend_pin xswitch $feed $i] layer fx1 fy1 fx2 fy2
            set x [expr {($fx1 + $fx2) / 2.0}]
            bw_wire m3 0.3 [list $x $fy1 $x $y_in]
            bw_via via2 $x $y_in 0.28 0.28
        }
    }

    # CLOCKS, TRIMS AND OUTPUTS
    foreach net {ck t0 t1 t2 t3 t4 q} outer {cka ta0 ta1 ta2 ta3 ta4 qa} {
        lassign [draw_rx_frontend_pin xsaa $net] layer x1 y1 x2 y2
        bw_rect m2 0 $y1 $x2 $y2
        bw_pin $cell $outer m2 0 $y1 0.4 $y2
    }
    foreach net {ck t0 t1 t2 t3 t4 q} outer {ckb tb0 tb1 tb2 tb3 tb4 qb} {
        lassign [draw_rx_frontend_pin xsab $net] layer x1 y1 x2 y2
        bw_rect m2 $x1 $y1 $width $y2
        bw_pin $cell $outer m2 [expr {$width - 0.4}] $y1 $width $y2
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
