# muldiv_core layout: four squarer cells, the splitter copies and the subtractor

set build_dir build/layout

# squarer loop, MA = MC = MD = one unit, MA and MC in 2 units, MB in 3
set loop_w 6
set loop_l 20
set ma_units 2
set mc_units 2
set mb_units 3

# pedestal sinks XNP and XNA, each drawn as halves
set pedestal_w 50
set pedestal_l 20

# squarer follower shunt, cascode gate and driver
set ms_w 10
set ms_l 2
set qb_w 2
set qb_l 8
set qn_w 10
set qn_l 4
set qb2_w 1
set qb2_l 15
set qn2_w 10
set qn2_l 8
set mf_w 10
set mf_l 2
set mt_w 20
set mt_l 4
set ls_w 100
set ls_l 1
set lb_w 44
set lb_l 1

# restart hold, as {name w l drain gate source}
set hold_long {{XHC 1 20 kc c vss} {XHT 1 1 ha kc a} {XHI 0.42 20 x kc hs}}
set hold_sinks {{XHL 1.5 4 k vbn vss} {XHJ 15 4 hs vbn vss}}
set hold_pmos {{XHR 1 2 k f vdd} {XHP 2 1 vss k f} {XHA 10 1 ha gr vdd} {XHB 3 4 kc gr vdd}}

# sense mirror, k copies, every unit drawn as two halves for a common centroid
set sense_w 50
set sense_l 6
set sense_k 4
set sense_cascode_l 1

# squarer passives, side in um
set cf_side 45
set cx_side 45
set cvcs_side 15
set cvcs2_side 15
set rx_w 1.41
set rx_l 15

# splitter copies x_f, x_g, y_f, y_h
set split_w 50
set split_l 4
set split_cascode_l 1

# subtractor: flip units of two devices in series, cascodes, bias and feedthrough cancellation
set flip_w 10
set flip_l 10.5
set flip_units 8
set flip_cascode_w 150
set flip_cascode_l 1.5
set copy_w 25
set copy_l 4
set nb1_w 0.5
set nb1_l 1.4
set nb0_w 10
set nb0_l 12
set pn_w 25
set pn_l 6.25
set pn_cascode_l 1
set im_w 75
set im_l 12
set im_cascode_w 25
set im_cascode_l 1
set cancel_w 10
set cancel_l 4
set cancel_cascode_l 1
set ck_side 14
set cb_side 15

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

# Rail that each net follows. Tracks are stacked vss-side nets, vss, vdd, n, vdd-side
# nets, and columns are ordered the same way, so that the rails sit between the two
# kinds. Nets not listed follow vss. n follows vdd and keeps a track of its own next
# to vdd, because any coupling from n to a vss-side net reaches the output.
set follows_vdd {x xr g f s pa p0 po oc out vcs vcs2 gr vcp hx hy pn0 qxf qxg qyf qyh
    bf bg bh bz sf sg sh sz}

tech unlock *
file delete -force $build_dir/cells
file mkdir $build_dir/cells
addpath $build_dir/cells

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

set device_cache [dict create]
set edit_cell ""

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

proc rank {net} {
    global follows_vdd
    if {$net eq "vss"} {
        return 1
    } elseif {$net eq "vdd"} {
        return 2
    } elseif {$net eq "n"} {
        return 3
    } elseif {[lsearch $follows_vdd $net] >= 0} {
        return 4
    }
    return 0
}

proc rail_order {nets} {
    set ranked [lmap net $nets {list [rank $net] $net}]
    return [lmap item [lsort -index 0 -integer [lsort -index 1 $ranked]] {lindex $item 1}]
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

# Metal3 tracks of one channel. Nets that share no stretch of the channel share a
# track, and the groups keep their rail order from the bottom up. A net with a
# column runs on to the right edge.
proc pack_tracks {risers columns} {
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
    set assigned [dict create]
    set offset 0
    foreach group {0 1 2 3 4} {
        set nets [lmap net [dict keys $spans] {if {[rank $net] != $group} continue; set net}]
        set nets [lsort -command [list compare_span $spans] $nets]
        set ends {}
        foreach net $nets {
            lassign [dict get $spans $net] lo hi
            if {[lsearch $columns $net] >= 0} {
                set hi 1e9
            }
            set slot -1
            for {set i 0} {$i < [llength $ends]} {incr i} {
                if {[lindex $ends $i] + 1.2 < $lo} {
                    set slot $i
                    break
                }
            }
            if {$slot < 0} {
                set slot [llength $ends]
                lappend ends $hi
            } else {
                lset ends $slot $hi
            }
            dict set assigned $net [expr {$offset + $slot}]
        }
        incr offset [llength $ends]
    }
    return [list $assigned $offset]
}

proc compare_span {spans one two} {
    return [expr {[lindex [dict get $spans $one] 0] < [lindex [dict get $spans $two] 0] ? -1 : 1}]
}

# Build a block from rows, bottom to top. A row is a list of segments side by side,
# each {well rail items} with well one of psub, iso (p-well over deep n-well, ring on
# vdd), nwell, passive or block. Every row has a channel above it with metal3 tracks,
# which its risers reach on metal2 (devices, resistors) or metal4 (capacitors,
# blocks). A net in more than one row, and every port, also gets a metal4 column at
# the right of the block.
proc build_block {name rows ports} {
    global blocks track_w track_pitch column_w column_pitch riser_w upper_riser_w
    edit $name

    # nets that need a column
    set count [dict create]
    foreach row $rows {
        set nets {}
        foreach segment $row {
            lappend nets {*}[segment_nets $segment]
        }
        foreach net [lsort -unique $nets] {
            dict incr count $net
        }
    }
    set column_nets {}
    foreach net [rail_order [dict keys $count]] {
        if {[dict get $count $net] > 1 || [lsearch $ports $net] >= 0} {
            lappend column_nets $net
        }
    }

    set y 0.0
    set below {}
    set channels {}
    set right 0.0
    foreach row $rows {
        set wells [lmap segment $row {lindex $segment 0}]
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
        foreach segment $row {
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
        lassign [pack_tracks $risers $column_nets] slots count_tracks
        set ybase [expr {$row_top + 0.6}]
        set tracks [dict create]
        dict for {net slot} $slots {
            dict set tracks $net [expr {$ybase + $track_w / 2.0 + $slot * $track_pitch}]
        }
        foreach r $risers {
            lassign $r net x ystart layer
            set yt [dict get $tracks $net]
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
        foreach net [dict keys $tracks] {
            set xs [lmap r $risers {if {[lindex $r 0] ne $net} continue; lindex $r 1}]
            dict set tracks $net [list [dict get $tracks $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        lappend channels $tracks
        set below $wells
        set below_top $row_top
        set y [expr {$ybase + $count_tracks * $track_pitch + 0.3}]
    }
    set top $y

    # columns
    set xcol [expr {$right + 1.5}]
    set columns [dict create]
    foreach net $column_nets {
        dict set columns $net $xcol
        set xcol [expr {$xcol + $column_pitch}]
    }
    set width [expr {$xcol + 0.5}]
    foreach tracks $channels {
        dict for {net track} $tracks {
            lassign $track yt xlo xhi
            set half [expr {$track_w / 2.0}]
            if {[dict exists $columns $net]} {
                set xhi [expr {[dict get $columns $net] + 0.3}]
                via3 [dict get $columns $net] $yt
            }
            rect metal3 [expr {$xlo - 0.3}] [expr {$yt - $half}] [expr {$xhi + 0.3}] [expr {$yt + $half}]
        }
    }
    dict for {net xc} $columns {
        set ylo 1e9
        set yhi -1e9
        foreach tracks $channels {
            if {[dict exists $tracks $net]} {
                set yt [lindex [dict get $tracks $net] 0]
                set ylo [expr {min($ylo, $yt)}]
                set yhi [expr {max($yhi, $yt)}]
            }
        }
        if {[lsearch $ports $net] >= 0} {
            set yhi $top
        } else {
            set yhi [expr {$yhi + 0.3}]
        }
        set half [expr {$column_w / 2.0}]
        rect metal4 [expr {$xc - $half}] [expr {$ylo - 0.3}] [expr {$xc + $half}] $yhi
    }
    set port_x [dict create]
    foreach port $ports {
        dict set port_x $port [dict get $columns $port]
    }
    dict set blocks $name [dict create size [list $width $top] ports $port_x]
    return $columns
}

# A device item is {instance w l drain gate source}. Dummies have every terminal on
# the row's rail, so LVS drops them.
set dummy_count 0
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

set blocks [dict create]

# squarer cell

# MA and MD in the substrate, MD at the centre
set loop_sub [list [dummy $loop_w $loop_l vss]]
for {set i 1} {$i <= $ma_units} {incr i} {
    lappend loop_sub [unit XMA$i $loop_w $loop_l a a vss]
    if {$i == $ma_units / 2} {
        lappend loop_sub [unit XMD $loop_w $loop_l c c vss]
    }
}
lappend loop_sub [dummy $loop_w $loop_l vss]
foreach device $hold_long {
    lappend loop_sub [unit {*}$device]
}

# MB and MC interleaved in the p-well tied to s
set loop_iso [list [dummy $loop_w $loop_l s]]
for {set i 1} {$i <= $mb_units} {incr i} {
    lappend loop_iso [unit XMB$i $loop_w $loop_l f a s]
    if {$i <= $mc_units} {
        lappend loop_iso [unit XMC$i $loop_w $loop_l x c s]
    }
}
lappend loop_iso [dummy $loop_w $loop_l s]

# pedestal sinks, then the tails of the driver and of the cascode gate
set pedestal [centroid {{XNP x vbn vss} {XNA a vbn vss}} $pedestal_w $pedestal_l vss]
lappend pedestal [unit XMT $mt_w $mt_l m vbn vss] [unit XQN $qn_w $qn_l vcs vbn vss] \
    [unit XQN2 $qn2_w $qn2_l vcs2 vbn vss]
foreach device $hold_sinks {
    lappend pedestal [unit {*}$device]
}

# sense diode, the copy into a and the k output copies, mirrored about the centre
set order {{XPA pa g vdd}}
for {set i 1} {$i <= $sense_k} {incr i} {
    lappend order [list XP$i po g vdd]
    if {$i == $sense_k / 2} {
        lappend order {XP0 p0 g vdd}
    }
}
set sense [centroid $order $sense_w $sense_l vdd]
lappend sense [unit XMS $ms_w $ms_l s f vdd] [unit XLB $lb_w $lb_l g gr vdd] \
    [unit XQB $qb_w $qb_l vcs vcs vdd] [unit XQB2 $qb2_w $qb2_l vcs2 vcs2 vdd]
set hold_p {}
foreach device $hold_pmos {
    lappend hold_p [unit {*}$device]
}

set cascodes [list [unit XPC0 $sense_w $sense_cascode_l x vcs p0] \
    [unit XPCA $sense_w $sense_cascode_l a vcs pa] \
    [unit XPCO [expr {$sense_w * $sense_k}] $sense_cascode_l oc vcs po] \
    [unit XPCO2 [expr {$sense_w * $sense_k}] $sense_cascode_l out vcs2 oc]]

set squarer_passives [list [list res XRx $rx_w $rx_l xr vdd vss p] \
    [list cap XCvcs $cvcs_side vcs vdd] [list cap XCvcs2 $cvcs2_side vcs2 vdd] [list cap XCf $cf_side f vdd] [list cap XCx $cx_side x xr]]

set squarer_ports {vdd vss a f c s out gr vbn}
build_block muldiv_squarer [list \
    [list [list psub vss $loop_sub] [list iso m [list [unit XMF $mf_w $mf_l vdd x m]]]] \
    [list [list psub vss $pedestal] [list nwell g [list [unit XLS $ls_w $ls_l vss m g]]]] \
    [list [list iso s $loop_iso] [list nwell vdd $hold_p]] \
    [list [list nwell vdd $sense]] \
    [list [list nwell vdd $cascodes] [list passive "" $squarer_passives]]] $squarer_ports

# core

# f + z flip, units of two devices in series, ABBA in one row and BAAB in the next
proc flip_unit {side letter} {
    global flip_w flip_l
    set middle m$side$letter
    return [list [unit XNF$side${letter}1 $flip_w $flip_l $middle nf vss] \
        [unit XNF$side${letter}2 $flip_w $flip_l nf$side nf $middle]]
}
set letters [split abcdefghijklmnopqrstuvwxyz ""]
set flip_rows {}
set next {0 0}
for {set row 0} {$row < 2} {incr row} {
    set items [list [dummy $flip_w $flip_l vss]]
    for {set i 0} {$i < $flip_units} {incr i} {
        set side [expr {(($i % 4 == 0 || $i % 4 == 3) ^ $row) ? 0 : 1}]
        set count [lindex $next $side]
        lappend items {*}[flip_unit $side [lindex $letters $count]]
        lset next $side [expr {$count + 1}]
    }
    lappend items [dummy $flip_w $flip_l vss]
    lappend flip_rows $items
}

set flip_cascodes [list [unit XNFC0 $flip_cascode_w $flip_cascode_l nf vcf nf0] \
    [unit XNFC1 $flip_cascode_w $flip_cascode_l n vcf nf1] \
    [unit XNMC0 $im_cascode_w $im_cascode_l n vcn nm0]]
set im_finger [expr {$im_w / [fingers $im_w]}]
set im_sink [list [dummy $im_finger $im_l vss] [unit XNM0 $im_w $im_l nm0 vbn vss] \
    [dummy $im_finger $im_l vss]]

# cancellation diodes and copies, the rc and rb chains side by side, then the vcf diodes
set cancel [list [dummy $cancel_w $cancel_l vss] [unit XNK0 $cancel_w $cancel_l rc rc vss] \
    [unit XNK1 $cancel_w $cancel_l k1 rc vss] [unit XNKB1 $cancel_w $cancel_l nm0 rb vss] \
    [unit XNKB0 $cancel_w $cancel_l rb rb vss] [dummy $cancel_w $cancel_l vss] \
    [unit XNKC1 $cancel_w $cancel_cascode_l nf vcn k1] \
    [unit XNB1 $nb1_w $nb1_l vcf vcf vb1] [unit XNB0 $nb0_w $nb0_l vb1 vb1 vss]]

# splitter copies as halves in a common-centroid line, the n diode between dummies,
# then the cascodes
set splitter [centroid {{XPXF qxf hx vdd} {XPXG qxg hx vdd} {XPYF qyf hy vdd} {XPYH qyh hy vdd}} \
    $split_w $split_l vdd]
lappend splitter [dummy [expr {$pn_w / 2.0}] $pn_l vdd] [unit XPN0 $pn_w $pn_l pn0 n vdd] \
    [dummy [expr {$pn_w / 2.0}] $pn_l vdd]
lappend splitter [unit XCXF $split_w $split_cascode_l af vcp qxf] \
    [unit XCXG $split_w $split_cascode_l ag vcp qxg] \
    [unit XCYF $split_w $split_cascode_l af vcp qyf] \
    [unit XCYH $split_w $split_cascode_l ah vcp qyh] \
    [unit XPNC0 $pn_w $pn_cascode_l n vcp pn0]

# Copies of the gr line, then two replicas of the squarer's XPCO2, held off. The
# replicas take XPCO2's size and fingers, so that drain junction and overlap match.
set pmos_bias [list [unit XPB0 $copy_w $copy_l vcf gr vdd] [unit XPKA $copy_w $copy_l rc gr vdd] \
    [unit XPKB $copy_w $copy_l rb gr vdd] \
    [unit XPK1 [expr {$sense_w * $sense_k}] $sense_cascode_l rc vdd vdd] \
    [unit XPK2 [expr {$sense_w * $sense_k}] $sense_cascode_l rc vdd vdd]]

set subtractor_passives [list [list cap XCK $ck_side rc vdd] [list cap XCB $cb_side vcf vss]]

# f and z on one diagonal, g and h on the other
proc squarer_nets {a f c s out} {
    return [dict create vdd vdd vss vss a $a f $f c $c s $s out $out gr gr vbn vbn]
}
set row_low [list [list Xh muldiv_squarer [squarer_nets ah bh ch sh n]] \
    [list Xz muldiv_squarer [squarer_nets az bz cz sz nf]]]
set row_high [list [list Xf muldiv_squarer [squarer_nets af bf cf sf nf]] \
    [list Xg muldiv_squarer [squarer_nets ag bg cg sg n]]]

set core_ports {vdd vss hx hy bf bg bh bz cf cg ch cz sf sg sh sz n vcp gr vcn vbn}
set columns [build_block muldiv_core [list \
    [list [list psub vss [lindex $flip_rows 0]] [list psub vss $flip_cascodes] [list psub vss $im_sink]] \
    [list [list psub vss [lindex $flip_rows 1]] [list psub vss $cancel]] \
    [list [list nwell vdd $splitter] [list nwell vdd $pmos_bias] [list passive "" $subtractor_passives]] \
    [list [list block "" $row_low]] \
    [list [list block "" $row_high]]] $core_ports]

# port labels on the metal4 columns
set top [lindex [dict get $blocks muldiv_core size] 1]
set index 1
foreach port $core_ports {
    set xc [dict get $columns $port]
    box values [on_grid [expr {$xc - 0.3}]]um [on_grid [expr {$top - 1.0}]]um [on_grid [expr {$xc + 0.3}]]um [on_grid $top]um
    label $port c metal4
    port make $index
    incr index
}

select top cell
puts "muldiv_squarer size: [dict get $blocks muldiv_squarer size] um"
puts "muldiv_core size: [dict get $blocks muldiv_core size] um"
gds write $build_dir/muldiv_core.gds
quit -noprompt
