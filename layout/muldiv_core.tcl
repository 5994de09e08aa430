# muldiv_core layout: four squarer cells, the splitter copies and the subtractor

set build_dir build/layout

# squarer loop, MA = MC = MD, MB in units
set loop_w 10
set loop_l 16
set mb_w 5
set mb_l 8
set mb_units 3

# squarer follower shunt
set ms_w 10
set ms_l 2

# sense mirror, k copies, every unit drawn as two halves for a common centroid
set sense_w 50
set sense_l 4
set sense_k 4
set sense_cascode_l 1

# gate-line driver
set mf_w 100
set mf_l 1
set ls_w 100
set ls_l 1
set lb_w 200
set lb_l 4
set mt_w 160
set mt_l 4

# squarer capacitors, side in um
set cf_side 35
set cx_side 45

# splitter copies x_f, x_g, y_f, y_h
set split_w 50
set split_l 4
set split_cascode_l 1

# subtractor
set flip_w 40
set flip_l 2
set flip_units 8
set flip_cascode_w 320
set flip_cascode_l 1
set pn_w 50
set pn_l 4
set pn_cascode_l 1
set im_w 10
set im_l 4
set im_cascode_l 1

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

# Rail that each net follows. Tracks and columns are ordered vss-side nets, vss, vdd,
# vdd-side nets, so that the rails shield a PMOS gate line from an NMOS one.
set follows_vss {a c m vbn vcn af ag ah az cf cg ch cz nf nf0 nf1 nm0}
set follows_vdd {x g f s pa p0 po out gr vcp hx hy n pn0 qxf qxg qyf qyh bf bg bh bz sf sg sh sz}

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

# Row of MIM capacitors, top plate and bottom plate both rise on metal4. Other metal3
# keeps 1.2 um from a bottom plate and 1.34 um from the cap itself (capm.2b, capm.11).
proc mim_row {items x0 y0} {
    set risers {}
    set cursor [expr {$x0 + 0.5}]
    set top [expr {$y0 + 1.0}]
    foreach item $items {
        lassign $item inst side plate_top plate_bottom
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

proc rail_order {nets} {
    global follows_vss follows_vdd
    set ranked {}
    foreach net $nets {
        if {$net eq "vss"} {
            set rank 1
        } elseif {$net eq "vdd"} {
            set rank 2
        } elseif {[lsearch $follows_vdd $net] >= 0} {
            set rank 3
        } else {
            set rank 0
        }
        lappend ranked [list $rank $net]
    }
    return [lmap item [lsort -index 0 -integer [lsort -index 1 $ranked]] {lindex $item 1}]
}

# Space kept between the outer edges of two rows. Deep n-well must stay 4.5 um from
# other n-well and 6.3 um from other deep n-well, and its ring reaches 0.55 um out.
proc clearance {below above} {
    if {$below eq "iso" && $above eq "iso"} {
        return 5.5
    }
    if {($below eq "iso" && $above eq "nwell") || ($below eq "nwell" && $above eq "iso")} {
        return 4.2
    }
    if {$below eq "nwell" && $above eq "nwell"} {
        return 1.4
    }
    return 1.0
}

# Build a block from rows, bottom to top. A row is {well rail items}, with well one
# of psub, iso (p-well over deep n-well, ring on vdd), nwell, mim or block.
# Every row has a channel above it with one metal3 track per net, which its risers
# reach on metal2 (devices) or metal4 (capacitors, blocks). A net in more than one
# channel, and every port, also gets a metal4 column at the right of the block.
proc build_block {name rows ports} {
    global blocks track_w track_pitch column_w column_pitch riser_w upper_riser_w
    edit $name
    set y 0.0
    set below ""
    set channels {}
    set right 0.0
    foreach row $rows {
        lassign $row well rail items
        if {$below ne ""} {
            set y [expr {max($y, $below_top + [clearance $below $well])}]
        }
        switch $well {
            psub {
                lassign [mos_row n $rail $items 0.3 [expr {$y + 0.3}]] content risers
                set outer [grow $content 0.3]
                rect pwell {*}$outer
            }
            nwell {
                lassign [mos_row p $rail $items 0.45 [expr {$y + 0.45}]] content risers
                set outer [grow $content 0.45]
                rect nwell {*}$outer
            }
            iso {
                # 2.0 um from the content to the deep n-well edge keeps the thick-oxide
                # marker of the top tap rail 0.7 um from that of the ring (hvi.2a)
                lassign [mos_row n $rail $items 2.55 [expr {$y + 2.55}]] content risers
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
                lappend risers [list vdd $xr [expr {$yr - 0.22}] metal2]
            }
            mim {
                lassign [mim_row $items 0.0 $y] outer risers
            }
            block {
                lassign [block_row $items 0.0 $y] outer risers
            }
        }
        set right [expr {max($right, [lindex $outer 2])}]

        # channel above the row, one metal3 track per net
        set nets [rail_order [lsort -unique [lmap r $risers {lindex $r 0}]]]
        set ybase [expr {[lindex $outer 3] + 0.6}]
        set tracks [dict create]
        set i 0
        foreach net $nets {
            dict set tracks $net [expr {$ybase + $track_w / 2.0 + $i * $track_pitch}]
            incr i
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
        foreach net $nets {
            set xs [lmap r $risers {if {[lindex $r 0] ne $net} continue; lindex $r 1}]
            dict set tracks $net [list [dict get $tracks $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        lappend channels $tracks
        set below $well
        set below_top [lindex $outer 3]
        set y [expr {$ybase + $i * $track_pitch + 0.3}]
    }
    set top $y

    # columns for nets in more than one channel, and for ports
    set count [dict create]
    foreach tracks $channels {
        foreach net [dict keys $tracks] {
            dict incr count $net
        }
    }
    set column_nets {}
    foreach net [rail_order [dict keys $count]] {
        if {[dict get $count $net] > 1 || [lsearch $ports $net] >= 0} {
            lappend column_nets $net
        }
    }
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

# squarer cell

# A row item is {instance w l drain gate source}. Dummies have every terminal on the
# row's rail, so LVS drops them.
set dummy_count 0
proc unit {name w l drain gate source} {
    return [list $name $w $l $drain $gate $source]
}
proc dummy {w l rail} {
    global dummy_count
    incr dummy_count
    return [list XDUMMY$dummy_count $w $l $rail $rail $rail]
}

set blocks [dict create]

# loop devices in the substrate
set row_loop [list [dummy $loop_w $loop_l vss] \
    [unit XMA $loop_w $loop_l a a vss] [unit XMD $loop_w $loop_l c c vss] \
    [dummy $loop_w $loop_l vss] [unit XMT $mt_w $mt_l m vbn vss]]

# MB units with MC among them, in the p-well tied to s. MC keeps the size of MA and MD,
# because a split MC would fall in another model bin of the kit.
set row_mb [list [dummy $mb_w $mb_l s]]
for {set i 1} {$i <= $mb_units} {incr i} {
    lappend row_mb [unit XMB$i $mb_w $mb_l f a s]
    if {$i == $mb_units / 2} {
        lappend row_mb [unit XMC $loop_w $loop_l x c s]
    }
}
lappend row_mb [dummy $mb_w $mb_l s]

# follower in its own p-well, level shift in its own n-well
set row_follower [list [unit XMF $mf_w $mf_l vdd x m]]
set row_shift [list [unit XLS $ls_w $ls_l m m g]]

# sense diode, the copy into a and the k output copies, mirrored about the centre
set half_w [expr {$sense_w / 2.0}]
set order [list XPA]
for {set i 1} {$i <= $sense_k / 2} {incr i} {
    lappend order XP$i
}
lappend order XP0
for {set i [expr {$sense_k / 2 + 1}]} {$i <= $sense_k} {incr i} {
    lappend order XP$i
}
set drain_of [dict create XPA pa XP0 p0]
set row_sense [list [dummy $half_w $sense_l vdd]]
foreach side {a b} {
    if {$side eq "b"} {
        set order [lreverse $order]
    }
    foreach name $order {
        set drain [expr {[dict exists $drain_of $name] ? [dict get $drain_of $name] : "po"}]
        lappend row_sense [unit $name$side $half_w $sense_l $drain g vdd]
    }
}
lappend row_sense [dummy $half_w $sense_l vdd]
lappend row_sense [unit XMS $ms_w $ms_l s f vdd] [unit XLB $lb_w $lb_l g gr vdd]

set row_cascode [list [unit XPC0 $sense_w $sense_cascode_l x vcp p0] \
    [unit XPCA $sense_w $sense_cascode_l a vcp pa] \
    [unit XPCO [expr {$sense_w * $sense_k}] $sense_cascode_l out vcp po]]

set row_caps [list [list XCf $cf_side f vdd] [list XCx $cx_side x vdd]]

set squarer_ports {vdd vss a f c s out vcp gr vbn}
build_block muldiv_squarer [list \
    [list psub vss $row_loop] \
    [list iso s $row_mb] \
    [list iso m $row_follower] \
    [list nwell g $row_shift] \
    [list nwell vdd $row_sense] \
    [list nwell vdd $row_cascode] \
    [list mim "" $row_caps]] $squarer_ports

# core

# f + z flip, diode units A and copies B in ABBA order
set row_flip [list [dummy [expr {$flip_w / 2.0}] $flip_l vss]]
for {set i 0} {$i < 2 * $flip_units} {incr i} {
    set letter [string index "abcdefghijklmnopqrstuvwxyz" [expr {$i / 2}]]
    if {$i % 4 == 0 || $i % 4 == 3} {
        lappend row_flip [unit XNF0$letter$i $flip_w $flip_l nf0 nf0 vss]
    } else {
        lappend row_flip [unit XNF1$letter$i $flip_w $flip_l nf1 nf0 vss]
    }
}
lappend row_flip [dummy [expr {$flip_w / 2.0}] $flip_l vss] [unit XNM0 $im_w $im_l nm0 vbn vss]

set row_flip_cascode [list [unit XNFC0 $flip_cascode_w $flip_cascode_l nf nf nf0] \
    [unit XNFC1 $flip_cascode_w $flip_cascode_l n nf nf1] \
    [unit XNMC0 $im_w $im_cascode_l n vcn nm0]]

# splitter copies, halves in a common-centroid line
set split_half [expr {$split_w / 2.0}]
set row_split [list [dummy $split_half $split_l vdd]]
foreach {name drain gate} {XPXFa qxf hx XPXGa qxg hx XPYFa qyf hy XPYHa qyh hy \
        XPYHb qyh hy XPYFb qyf hy XPXGb qxg hx XPXFb qxf hx} {
    lappend row_split [unit $name $split_half $split_l $drain $gate vdd]
}
lappend row_split [dummy $split_half $split_l vdd] [unit XPN0 $pn_w $pn_l pn0 n vdd]

set row_split_cascode [list [unit XCXF $split_w $split_cascode_l af vcp qxf] \
    [unit XCXG $split_w $split_cascode_l ag vcp qxg] \
    [unit XCYF $split_w $split_cascode_l af vcp qyf] \
    [unit XCYH $split_w $split_cascode_l ah vcp qyh] \
    [unit XPNC0 $pn_w $pn_cascode_l n vcp pn0]]

# f and z on one diagonal, g and h on the other
proc squarer_nets {a f c s out} {
    return [dict create vdd vdd vss vss a $a f $f c $c s $s out $out vcp vcp gr gr vbn vbn]
}
set row_low [list [list Xh muldiv_squarer [squarer_nets ah bh ch sh n]] \
    [list Xz muldiv_squarer [squarer_nets az bz cz sz nf]]]
set row_high [list [list Xf muldiv_squarer [squarer_nets af bf cf sf nf]] \
    [list Xg muldiv_squarer [squarer_nets ag bg cg sg n]]]

set core_ports {vdd vss hx hy bf bg bh bz cf cg ch cz sf sg sh sz n vcp gr vcn vbn}
set columns [build_block muldiv_core [list \
    [list psub vss $row_flip] \
    [list psub vss $row_flip_cascode] \
    [list nwell vdd $row_split] \
    [list nwell vdd $row_split_cascode] \
    [list block "" $row_low] \
    [list block "" $row_high]] $core_ports]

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
puts "muldiv_core size: [dict get $blocks muldiv_core size] um"
gds write $build_dir/muldiv_core.gds
quit -noprompt
