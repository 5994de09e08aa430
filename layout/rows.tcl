# Row procedures shared by the block scripts: the kit's generated devices placed in
# rows with their taps, passives, blocks built earlier, and the wires of each row's
# channel on the metal3 tracks that the block script lists, in its order.

# Widest finger drawn. Fingers stay in the kit's model bin of the schematic device
# (W of 20 to 100 um for the wide ones), and taps run along the bottom and the top of
# every row, so that no diffusion is more than 15 um from a tap (LU.2, LU.3).
set finger_max 25

# wiring pitches in um
set riser_w 0.44
set track_w 0.5
set track_pitch 0.9
set column_w 0.6
set column_pitch 1.1
set upper_riser_w 0.6

set device_cache [dict create]
set edit_cell ""
set blocks [dict create]
set dummy_count 0

# geometry helpers

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal1 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc grow {box amount} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $amount}] [expr {$y0 - $amount}] [expr {$x1 + $amount}] [expr {$y1 + $amount}]]
}

# Read the rectangles of a generated cell back from its saved file, so that
# placement follows the generator's own geometry.
proc read_cell {name} {
    global build_dir
    load $name
    save $build_dir/cells/$name
    set file [open $build_dir/cells/$name.mag]
    set layers [dict create]
    set layer ""
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend layers $layer [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] \
                [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
        }
    }
    close $file
    return $layers
}

proc extent {rects} {
    set x0 1e9
    set y0 1e9
    set x1 -1e9
    set y1 -1e9
    foreach r $rects {
        set x0 [expr {min($x0, [lindex $r 0])}]
        set y0 [expr {min($y0, [lindex $r 1])}]
        set x1 [expr {max($x1, [lindex $r 2])}]
        set y1 [expr {max($y1, [lindex $r 3])}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# generated devices

proc edit {name} {
    global edit_cell
    set edit_cell $name
    load $name
    select clear
}

proc fingers {w} {
    global finger_max
    set nf [expr {int(ceil($w / double($finger_max) - 1e-9))}]
    while {abs(double($w) / $nf * 200 - round(double($w) / $nf * 200)) > 1e-6} {
        incr nf
    }
    return $nf
}

proc device {kind w l} {
    global device_cache edit_cell
    set key "$kind $w $l"
    if {[dict exists $device_cache $key]} {
        return [dict get $device_cache $key]
    }
    set nf [fingers $w]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__${kind}fet_g5v0d10v5 \
        w [expr {$w / double($nf)}] l $l nf $nf guard 0 botc 0]
    set layers [read_cell $name]
    set strips {}
    foreach r [dict get $layers mv${kind}diffc] {
        lappend strips [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
    }
    set strips [lsort -real $strips]
    set channel [extent [dict get $layers mv${kind}mos]]
    set gate [extent [dict get $layers polycont]]
    set all {}
    dict for {layer rects} $layers {
        if {$layer ne "checkpaint"} {
            lappend all {*}$rects
        }
    }
    set info [dict create cell $name nf $nf strips $strips \
        diff_y0 [lindex $channel 1] diff_y1 [lindex $channel 3] \
        gate $gate bbox [extent $all]]
    dict set device_cache $key $info
    if {$edit_cell ne ""} {
        edit $edit_cell
    }
    return $info
}

proc mim {side} {
    global device_cache edit_cell
    set key "mim $side"
    if {[dict exists $device_cache $key]} {
        return [dict get $device_cache $key]
    }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    set layers [read_cell $name]
    set info [dict create cell $name plate [extent [dict get $layers metal3]] \
        top [extent [dict get $layers mimcapcontact]] bottom [extent [dict get $layers via3]]]
    dict set device_cache $key $info
    if {$edit_cell ne ""} {
        edit $edit_cell
    }
    return $info
}

proc place {cell inst x y} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $inst
    select clear
}

# taps along the bottom of a row, on metal1
proc tap_rail {kind x0 x1 y0} {
    set diff [expr {$kind eq "n" ? "mvpsd" : "mvnsd"}]
    set contact [expr {$kind eq "n" ? "mvpsc" : "mvnsc"}]
    rect $contact [expr {$x0 + 0.3}] [expr {$y0 + 0.57}] [expr {$x1 - 0.3}] [expr {$y0 + 0.74}]
    rect $diff [expr {$x0 + 0.18}] [expr {$y0 + 0.45}] [expr {$x1 - 0.18}] [expr {$y0 + 0.86}]
    rect locali [expr {$x0 + 0.22}] [expr {$y0 + 0.53}] [expr {$x1 - 0.22}] [expr {$y0 + 0.78}]
    rect mcon [expr {$x0 + 0.3}] [expr {$y0 + 0.57}] [expr {$x1 - 0.3}] [expr {$y0 + 0.74}]
    rect metal1 [expr {$x0 + 0.2}] [expr {$y0 + 0.515}] [expr {$x1 - 0.2}] [expr {$y0 + 0.805}]
}

# Row of MOS devices. Content box origin (x0, y0), rail along the bottom.
# Each device: drains joined by a metal2 bar above the gate, sources by a metal1 bar
# below the diffusion, the gate by a metal1 bar along the top contacts. Terminals on
# the rail net drop to the rail, the rest rise on metal2 into the channel above.
proc mos_row {kind rail items x0 y0} {
    global riser_w
    set risers {}
    set cursor [expr {$x0 + 1.1}]
    set top [expr {$y0 + 2.0}]
    set rail_riser [expr {$x0 + 0.5}]
    foreach item $items {
        lassign $item inst w l drain gate source
        set info [device $kind $w $l]
        set strips [dict get $info strips]
        set first [lindex $strips 0]
        set last [lindex $strips end]
        set ox [expr {$cursor - ($first - 1.02)}]
        set oy [expr {$y0 + 1.7 - [dict get $info diff_y0]}]
        place [dict get $info cell] $inst $ox $oy
        set cursor [expr {$ox + $last + 1.02 + 0.36}]

        set dbot [expr {$y0 + 1.7}]
        set dtop [expr {$oy + [dict get $info diff_y1]}]
        lassign [dict get $info gate] gx0 gy0 gx1 gy1
        set gy0 [expr {$oy + $gy0}]
        set gy1 [expr {$oy + $gy1}]
        set gyc [expr {($gy0 + $gy1) / 2.0}]
        set bar0 [expr {$gy1 + 0.03 + 0.3}]
        set bar1 [expr {$bar0 + 0.44}]
        set top [expr {max($top, $bar1 + 0.3)}]

        # gate
        set xg [expr {$ox + $last + 0.8}]
        rect metal1 [expr {$ox + $gx0 - 0.06}] [expr {$gy0 - 0.03}] [expr {$xg + 0.22}] [expr {$gy1 + 0.03}]
        via1 $xg $gyc
        lappend risers [list $gate $xg [expr {$gyc - 0.22}] metal2]

        # drains on even strips, sources on odd strips
        set drains {}
        set sources {}
        for {set k 0} {$k < [llength $strips]} {incr k} {
            set xs [expr {$ox + [lindex $strips $k]}]
            if {$k % 2 == 0} {
                lappend drains $xs
            } else {
                lappend sources $xs
            }
        }
        if {$drain eq $rail} {
            foreach xs $drains {
                rect metal1 [expr {$xs - 0.115}] [expr {$y0 + 0.6}] [expr {$xs + 0.115}] $dbot
            }
        } else {
            foreach xs $drains {
                rect metal1 [expr {$xs - 0.19}] [expr {$dtop - 0.52}] [expr {$xs + 0.19}] [expr {$dtop - 0.08}]
                rect via1 [expr {$xs - 0.16}] [expr {$dtop - 0.46}] [expr {$xs + 0.16}] [expr {$dtop - 0.14}]
                rect metal2 [expr {$xs - 0.22}] [expr {$dtop - 0.52}] [expr {$xs + 0.22}] $bar1
            }
            rect metal2 [expr {[lindex $drains 0] - 0.22}] $bar0 [expr {[lindex $drains end] + 0.22}] $bar1
            lappend risers [list $drain [lindex $drains 0] $bar0 metal2]
        }
        if {$source eq $rail} {
            foreach xs $sources {
                rect metal1 [expr {$xs - 0.115}] [expr {$y0 + 0.6}] [expr {$xs + 0.115}] $dbot
            }
        } else {
            set xr [expr {$ox + $first - 0.8}]
            foreach xs $sources {
                rect metal1 [expr {$xs - 0.115}] [expr {$y0 + 1.1}] [expr {$xs + 0.115}] $dbot
            }
            rect metal1 [expr {$xr - 0.22}] [expr {$y0 + 1.1}] [expr {[lindex $sources end] + 0.115}] [expr {$y0 + 1.4}]
            via1 $xr [expr {$y0 + 1.25}]
            lappend risers [list $source $xr [expr {$y0 + 1.03}] metal2]
        }
    }
    set x1 [expr {$cursor + 0.3}]
    set y_top_rail [expr {$top - 0.35}]
    tap_rail $kind $x0 $x1 $y0
    tap_rail $kind $x0 $x1 $y_top_rail
    via1 $rail_riser [expr {$y0 + 0.66}]
    via1 $rail_riser [expr {$y_top_rail + 0.66}]
    lappend risers [list $rail $rail_riser [expr {$y0 + 0.44}] metal2]
    return [list [list $x0 $y0 $x1 [expr {$y_top_rail + 1.2}]] $risers]
}

# Poly resistor over its own well, which a guard ring ties to the body net.
# The 1p41 generator also draws the plain high_po of another width.
proc resistor {w l well} {
    global device_cache edit_cell
    set key "res $w $l $well"
    if {[dict exists $device_cache $key]} {
        return [dict get $device_cache $key]
    }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
        w $w l $l n_guard [expr {$well eq "n"}] hv_guard 1]
    set layers [read_cell $name]
    set ends [lsort -real -index 1 [dict get $layers viali]]
    set ring {}
    foreach r [dict get $layers mv${well}subdiffcont] {
        if {[lindex $r 3] - [lindex $r 1] > 2.0 && ($ring eq "" || [lindex $r 0] < [lindex $ring 0])} {
            set ring $r
        }
    }
    set all {}
    dict for {layer rects} $layers {
        if {$layer ne "checkpaint"} {
            lappend all {*}$rects
        }
    }
    set info [dict create cell $name bottom [lindex $ends 0] top [lindex $ends end] ring $ring bbox [extent $all]]
    dict set device_cache $key $info
    if {$edit_cell ne ""} {
        edit $edit_cell
    }
    return $info
}

proc centre {r} {
    return [list [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]]
}

# Row of passives. A capacitor {cap inst side top bottom} rises on metal4 from both
# plates; a resistor {res inst w l end0 end1 body well} rises on metal2 from both ends
# and from its guard ring. Other metal3 keeps 1.2 um from a bottom plate and 1.34 um
# from the cap itself (capm.2b, capm.11).
proc passive_row {items x0 y0} {
    set risers {}
    set cursor [expr {$x0 + 0.5}]
    set top [expr {$y0 + 1.0}]
    foreach item $items {
        if {[lindex $item 0] eq "cap"} {
            lassign $item kind inst side plate_top plate_bottom
            set info [mim $side]
            lassign [dict get $info plate] px0 py0 px1 py1
            set ox [expr {$cursor - $px0}]
            set oy [expr {$y0 + 0.5 - $py0}]
            place [dict get $info cell] $inst $ox $oy
            set cursor [expr {$ox + $px1 + 2.5}]
            set top [expr {max($top, $oy + $py1 + 1.4)}]
            lassign [dict get $info top] tx0 ty0 tx1 ty1
            lappend risers [list $plate_top [expr {$ox + ($tx0 + $tx1) / 2.0}] [expr {$oy + $ty1 - 0.3}] metal4]
            lassign [dict get $info bottom] bx0 by0 bx1 by1
            lappend risers [list $plate_bottom [expr {$ox + ($bx0 + $bx1) / 2.0}] [expr {$oy + $by1 - 0.3}] metal4]
        } else {
            lassign $item kind inst w l end0 end1 body well
            set info [resistor $w $l $well]
            lassign [dict get $info bbox] bx0 by0 bx1 by1
            set ox [expr {$cursor - $bx0}]
            set oy [expr {$y0 + 0.5 - $by0}]
            place [dict get $info cell] $inst $ox $oy
            set cursor [expr {$ox + $bx1 + 2.5}]
            set top [expr {max($top, $oy + $by1 + 0.5)}]
            # ends on either side of the centre line, so the lower riser passes the upper end
            lassign [centre [dict get $info bottom]] xb yb
            lassign [centre [dict get $info top]] xt yt
            set xb [expr {$ox + $xb - 0.35}]
            set yb [expr {$oy + $yb}]
            via1 $xb $yb
            lappend risers [list $end0 $xb [expr {$yb - 0.22}] metal2]
            set xt [expr {$ox + $xt + 0.35}]
            set yt [expr {$oy + $yt}]
            via1 $xt $yt
            lappend risers [list $end1 $xt [expr {$yt - 0.22}] metal2]
            # guard ring tie at the level of the lower end
            set xr [expr {$ox + [lindex [centre [dict get $info ring]] 0]}]
            rect locali [expr {$xr - 0.165}] [expr {$yb - 0.165}] [expr {$xr + 0.165}] [expr {$yb + 0.165}]
            rect mcon [expr {$xr - 0.085}] [expr {$yb - 0.085}] [expr {$xr + 0.085}] [expr {$yb + 0.085}]
            via1 $xr $yb
            lappend risers [list $body $xr [expr {$yb - 0.22}] metal2]
        }
    }
    return [list [list $x0 $y0 [expr {$cursor - 2.0}] $top] $risers]
}

# Row of blocks built earlier; their port columns rise on metal4
proc block_row {items x0 y0} {
    global blocks
    set risers {}
    set cursor $x0
    set top $y0
    foreach item $items {
        lassign $item inst name nets
        set size [dict get $blocks $name size]
        place $name $inst $cursor $y0
        dict for {port x} [dict get $blocks $name ports] {
            lappend risers [list [dict get $nets $port] [expr {$cursor + $x}] [expr {$y0 + [lindex $size 1]}] metal4]
        }
        set cursor [expr {$cursor + [lindex $size 0] + 2.0}]
        set top [expr {max($top, $y0 + [lindex $size 1])}]
    }
    return [list [list $x0 $y0 [expr {$cursor - 2.0}] $top] $risers]
}

# Space kept between the outer edges of two segments. Deep n-well must stay 4.5 um
# from other n-well and 6.3 um from other deep n-well, and its ring reaches 0.55 um out.
proc clearance {one two} {
    set pair [lsort [list $one $two]]
    if {$pair eq {iso iso}} {
        return 5.5
    }
    if {[lindex $pair 0] eq "iso" || [lindex $pair 1] eq "iso"} {
        return 4.2
    }
    if {[lsearch $pair nwell] >= 0 || [lsearch $pair passive] >= 0} {
        return 2.0
    }
    return 1.0
}

proc segment_nets {segment} {
    lassign $segment well rail items
    set nets {}
    switch $well {
        passive {
            foreach item $items {
                if {[lindex $item 0] eq "cap"} {
                    lappend nets {*}[lrange $item 3 4]
                } else {
                    lappend nets {*}[lrange $item 4 6]
                }
            }
        }
        block {
            foreach item $items {
                lappend nets {*}[dict values [lindex $item 2]]
            }
        }
        default {
            lappend nets $rail
            foreach item $items {
                lappend nets {*}[lrange $item 3 5]
            }
            if {$well eq "iso"} {
                lappend nets vdd
            }
        }
    }
    return $nets
}

# Spans of the nets on one channel's risers, as {net {lo hi}}
proc riser_spans {risers} {
    set spans [dict create]
    foreach r $risers {
        lassign $r net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    return $spans
}

# Lay out one channel on the tracks that the block script gives, bottom to top. A
# track is a net, or nets that share it left to right. Every riser's net needs a
# track. vdd or vss listed once more, or listed where no riser needs it, is a shield
# that runs from the channel's left end to its column. Any other net that no riser
# needs leaves its track empty. A net with a column runs on
# to the right edge, so nets on one track must keep 1.2 um apart there.
proc channel_tracks {name index risers tracks columns ybase} {
    global track_w track_pitch
    set spans [riser_spans $risers]
    set left [tcl::mathfunc::min {*}[lmap r $risers {lindex $r 1}]]
    set placed [dict create]
    set shields {}
    set slot 0
    foreach track $tracks {
        set yt [expr {$ybase + $track_w / 2.0 + $slot * $track_pitch}]
        set end -1e9
        foreach net $track {
            if {[dict exists $placed $net] || ![dict exists $spans $net]} {
                if {$net in {vdd vss}} {
                    lappend shields [list $net $yt $left]
                } else {
                    puts "$name channel $index: track for $net left empty, since no riser there needs it"
                }
                continue
            }
            lassign [dict get $spans $net] lo hi
            if {$net in $columns} {
                set hi 1e9
            }
            if {$lo < $end + 1.2} {
                error "$name channel $index: $net overlaps the net before it on its track"
            }
            set end $hi
            dict set placed $net [list $yt {*}[dict get $spans $net]]
        }
        incr slot
    }
    foreach net [dict keys $spans] {
        if {![dict exists $placed $net]} {
            error "$name channel $index: no track for $net"
        }
    }
    return [list $placed $shields $slot]
}

# Build a block from rows, bottom to top. A row is {segments tracks}: segments side by
# side, each {well rail items} with well one of psub, iso (p-well over deep n-well,
# ring on vdd), nwell, passive or block, and the metal3 tracks of the channel above
# the row, which its risers reach on metal2 (devices, resistors) or metal4
# (capacitors, blocks). columns lists, left to right, the metal4 columns at the right
# of the block: every net in more than one row and every port has one. Ports rise to
# the top edge.
proc build_block {name rows columns ports} {
    global blocks track_w track_pitch column_w column_pitch riser_w upper_riser_w
    edit $name

    # the columns that the rows need
    set count [dict create]
    foreach row $rows {
        set nets {}
        foreach segment [lindex $row 0] {
            lappend nets {*}[segment_nets $segment]
        }
        foreach net [lsort -unique $nets] {
            dict incr count $net
        }
    }
    foreach net [dict keys $count] {
        set needed [expr {[dict get $count $net] > 1 || $net in $ports}]
        if {$needed && $net ni $columns} {
            error "$name: $net needs a column"
        }
    }
    foreach net $columns {
        if {![dict exists $count $net] && $net ni $ports} {
            error "$name: column for $net, which no row has"
        }
    }

    set y 0.0
    set below {}
    set channels {}
    set right 0.0
    set index 0
    foreach row $rows {
        lassign $row segments track_list
        set wells [lmap segment $segments {lindex $segment 0}]
        set gap 0.0
        foreach one $below {
            foreach two $wells {
                set gap [expr {max($gap, [clearance $one $two])}]
            }
        }
        if {$below ne ""} {
            set y [expr {max($y, $below_top + $gap)}]
        }
        set x 0.0
        set previous ""
        set risers {}
        set row_top $y
        foreach segment $segments {
            lassign $segment well rail items
            if {$previous ne ""} {
                set x [expr {$x + [clearance $previous $well]}]
            }
            switch $well {
                psub {
                    lassign [mos_row n $rail $items [expr {$x + 0.3}] [expr {$y + 0.3}]] content more
                    set outer [grow $content 0.3]
                    rect pwell {*}$outer
                }
                nwell {
                    lassign [mos_row p $rail $items [expr {$x + 0.45}] [expr {$y + 0.45}]] content more
                    set outer [grow $content 0.45]
                    rect nwell {*}$outer
                }
                iso {
                    # 2.0 um from the content to the deep n-well edge keeps the thick-oxide
                    # marker of the top tap rail 0.7 um from that of the ring (hvi.2a)
                    lassign [mos_row n $rail $items [expr {$x + 2.55}] [expr {$y + 2.55}]] content more
                    set deep [grow $content 2.0]
                    set outer [grow $content 2.55]
                    rect pwell {*}[grow $content 0.7]
                    lassign $deep dx0 dy0 dx1 dy1
                    box values [on_grid $dx0]um [on_grid $dy0]um [on_grid $dx1]um [on_grid $dy1]um
                    sky130::mvdeep_nwell_draw
                    # tie the ring to vdd
                    set xr [expr {[lindex $content 2] + 0.3}]
                    set yr [expr {$dy1 + 0.03}]
                    rect mcon [expr {$xr - 0.085}] [expr {$yr - 0.085}] [expr {$xr + 0.085}] [expr {$yr + 0.085}]
                    rect locali [expr {$xr - 0.165}] [expr {$yr - 0.165}] [expr {$xr + 0.165}] [expr {$yr + 0.165}]
                    via1 $xr $yr
                    lappend more [list vdd $xr [expr {$yr - 0.22}] metal2]
                }
                passive {
                    lassign [passive_row $items $x $y] outer more
                }
                block {
                    lassign [block_row $items $x $y] outer more
                }
            }
            lappend risers {*}$more
            set x [lindex $outer 2]
            set row_top [expr {max($row_top, [lindex $outer 3])}]
            set previous $well
        }
        set right [expr {max($right, $x)}]

        # channel above the row
        set ybase [expr {$row_top + 0.6}]
        lassign [channel_tracks $name $index $risers $track_list $columns $ybase] tracks shields count_tracks
        foreach r $risers {
            lassign $r net x ystart layer
            set yt [lindex [dict get $tracks $net] 0]
            if {$layer eq "metal2"} {
                set half [expr {$riser_w / 2.0}]
                rect metal2 [expr {$x - $half}] $ystart [expr {$x + $half}] [expr {$yt + 0.22}]
                via2 $x $yt
            } else {
                set half [expr {$upper_riser_w / 2.0}]
                rect metal4 [expr {$x - $half}] $ystart [expr {$x + $half}] [expr {$yt + 0.3}]
                via3 $x $yt
            }
        }
        lappend channels [list $tracks $shields]
        set below $wells
        set below_top $row_top
        set y [expr {$ybase + $count_tracks * $track_pitch + 0.3}]
        incr index
    }
    set top $y

    # columns
    set xcol [expr {$right + 1.5}]
    set column_x [dict create]
    foreach net $columns {
        dict set column_x $net $xcol
        set xcol [expr {$xcol + $column_pitch}]
    }
    set width [expr {$xcol + 0.5}]
    set half [expr {$track_w / 2.0}]
    set reach [dict create]
    foreach channel $channels {
        lassign $channel tracks shields
        dict for {net track} $tracks {
            lassign $track yt xlo xhi
            if {[dict exists $column_x $net]} {
                set xhi [expr {[dict get $column_x $net] + 0.3}]
                via3 [dict get $column_x $net] $yt
                dict lappend reach $net $yt
            }
            rect metal3 [expr {$xlo - 0.3}] [expr {$yt - $half}] [expr {$xhi + 0.3}] [expr {$yt + $half}]
        }
        foreach shield $shields {
            lassign $shield net yt xlo
            set xc [dict get $column_x $net]
            via3 $xc $yt
            dict lappend reach $net $yt
            rect metal3 [expr {$xlo - 0.3}] [expr {$yt - $half}] [expr {$xc + 0.3}] [expr {$yt + $half}]
        }
    }
    dict for {net xc} $column_x {
        if {![dict exists $reach $net]} {
            # a port that no device of the block uses keeps a stub at the top edge
            set ys [list [expr {$top - 2.0}]]
        } else {
            set ys [dict get $reach $net]
        }
        set ylo [tcl::mathfunc::min {*}$ys]
        if {$net in $ports} {
            set yhi $top
        } else {
            set yhi [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        }
        set half_column [expr {$column_w / 2.0}]
        rect metal4 [expr {$xc - $half_column}] [expr {$ylo - 0.3}] [expr {$xc + $half_column}] $yhi
    }
    set port_x [dict create]
    foreach port $ports {
        dict set port_x $port [dict get $column_x $port]
    }
    dict set blocks $name [dict create size [list $width $top] ports $port_x]
    return $column_x
}

# Labels on the port columns at the top edge of a block
proc finish_block {name ports} {
    global blocks
    edit $name
    set top [lindex [dict get $blocks $name size] 1]
    set index 1
    foreach port $ports {
        set xc [dict get $blocks $name ports $port]
        box values [on_grid [expr {$xc - 0.3}]]um [on_grid [expr {$top - 1.0}]]um [on_grid [expr {$xc + 0.3}]]um [on_grid $top]um
        label $port c metal4
        port make $index
        incr index
    }
    puts "$name size: [dict get $blocks $name size] um"
}

# A device item is {instance w l drain gate source}. Dummies have every terminal on
# the row's rail, so LVS drops them.
proc unit {name w l drain gate source} {
    return [list $name $w $l $drain $gate $source]
}
proc dummy {w l rail} {
    global dummy_count
    incr dummy_count
    return [list XDUMMY$dummy_count $w $l $rail $rail $rail]
}

# Two halves of one device in mirrored order, between dummies. Each entry of order
# is {name drain gate source}.
proc centroid {order w l rail} {
    set half [expr {$w / 2.0}]
    set items [list [dummy $half $l $rail]]
    foreach entry [concat $order [lreverse $order]] {
        lassign $entry name drain gate source
        lappend items [unit $name $half $l $drain $gate $source]
    }
    lappend items [dummy $half $l $rail]
    return $items
}

