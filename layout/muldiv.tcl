# muldiv layout: the core and the blocks around it, then the macro muldiv with its
# rings, wires and pins, its GDS and its LEF abstract. Run from the project's root
# by make layout.
#
# Every block is signed off from the one GDS of the macro, because a second GDS write
# in one Magic session drops the poly resistor's implant (RPM) from the squarer's XRx.

set build_dir build/layout

tech unlock *
file delete -force $build_dir/cells
file mkdir $build_dir/cells
addpath $build_dir/cells

source layout/rows.tcl
source layout/muldiv_core.tcl
source layout/muldiv_outmirror.tcl
source layout/muldiv_splitter.tcl
source layout/muldiv_bias.tcl
source layout/muldiv_iwbank.tcl

# macro

# Blocks with the nets of circuits/muldiv.spice on their ports, in a row from the
# left or on top of a block of the row. The core's ports leave at its top right, so
# the output mirror sits next to it, to keep n short. The bank follows, mirrored so
# that its ports face the core, because the capacitance of its twelve lines reaches
# the supply rejection. The bias and the splitter sit on the bank, clear of its ports.
set instances {
    {Xcore muldiv_core {vdd vdd vss vss hx hx hy hy bf bf bg bg bh bh bz bz cf cf cg cg ch ch cz cz
        sf sf sg sg sh sh sz sz n n vcp vcp gr gr vcn vcn vbn ibias} row}
    {Xout muldiv_outmirror {vdd vdd vss vss gn n vcp vcp vcn vcn vbn ibias iout iout} row}
    {Xbank muldiv_iwbank {vdd vdd vss vss iw iw bf bf bg bg bh bh bz bz cf cf cg cg ch ch cz cz
        sf sf sg sg sh sh sz sz vcp vcp vcn vcn} {row mirrored}}
    {Xbias muldiv_bias {vdd vdd vss vss ibias ibias vcp vcp gr gr vcn vcn} {above Xbank 60}}
    {Xsplit muldiv_splitter {vdd vdd vss vss ix ix iy iy hx hx hy hy vcn vcn vbn ibias} {above Xbank 60}}
}

# Tracks of the channel above the blocks, bottom to top. The vss-referenced lines
# sit below vss, n alone beside vdd, then vcp and gr, then the lines that follow vdd.
# The c lines have vss on either side. The b and s lines sit side by side, because
# vdd shields between them added capacitance that cost more supply rejection than the
# coupling they removed. vdd and vss listed again are shields, tied to the ring at
# both ends.
set macro_tracks {ibias vss vcn vss cf vss cg vss ch vss cz vss vdd n vdd vcp gr vdd hx vdd hy vdd
    bf bg bh bz sf sg sh sz}

# pins at the top edge, as {net class use}
set macro_pins {
    {vss inout ground} {vdd inout power} {ibias input signal} {ix input signal}
    {iy input signal} {iw input signal} {iout output signal}
}

set block_gap 10.0
set macro_track_pitch 1.2

# rings, distances from the macro's edge in um
set vss_ring {0.0 5.0}
set vdd_ring {7.0 12.0}
set nwell_ring {7.5 11.5}
set ring_clearance 12.0

# Magic draws a via4 cut only in a contact area of 1.18 um or more
proc via4 {x y} {
    rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect metal4 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# A tap line of one rail, along x or y from (x0, y0) to (x1, y1)
proc tap_line {kind x0 y0 x1 y1} {
    set diff [expr {$kind eq "p" ? "mvpsd" : "mvnsd"}]
    set contact [expr {$kind eq "p" ? "mvpsc" : "mvnsc"}]
    foreach {layer half} [list $diff 0.3 locali 0.125 $contact 0.085 mcon 0.085 metal1 0.145] {
        if {$y0 == $y1} {
            set inset [expr {$layer in [list $contact mcon] ? 0.3 : 0.0}]
            rect $layer [expr {$x0 + $inset}] [expr {$y0 - $half}] [expr {$x1 - $inset}] [expr {$y0 + $half}]
        } else {
            set inset [expr {$layer in [list $contact mcon] ? 0.3 : 0.0}]
            rect $layer [expr {$x0 - $half}] [expr {$y0 + $inset}] [expr {$x0 + $half}] [expr {$y1 - $inset}]
        }
    }
}

# A metal ring between distances lo and hi from the edge: metal4 on the left, right
# and bottom, metal5 on the top, where the pins cross it on metal4
proc metal_ring {lo hi width height} {
    set top0 [expr {$height - $hi}]
    set top1 [expr {$height - $lo}]
    rect metal4 $lo $lo $hi $top1
    rect metal4 [expr {$width - $hi}] $lo [expr {$width - $lo}] $top1
    rect metal4 $lo $lo [expr {$width - $lo}] $hi
    rect metal5 $lo $top0 [expr {$width - $lo}] $top1
    foreach x [list [expr {($lo + $hi) / 2.0}] [expr {$width - ($lo + $hi) / 2.0}]] {
        for {set y [expr {$top0 + 1.0}]} {$y < $top1 - 0.9} {set y [expr {$y + 2.0}]} {
            via4 $x $y
        }
    }
}

# Tap ring on the centre line at distance d, tied to the metal ring above it on the
# left, right and bottom every 20 um, away from the channel between y0 and y1, where
# the straps and shields cross on metal3
proc tap_ring {kind d width height clear0 clear1} {
    set x1 [expr {$width - $d}]
    set y1 [expr {$height - $d}]
    tap_line $kind [expr {$d - 0.3}] $d [expr {$x1 + 0.3}] $d
    tap_line $kind [expr {$d - 0.3}] $y1 [expr {$x1 + 0.3}] $y1
    tap_line $kind $d [expr {$d - 0.3}] $d [expr {$y1 + 0.3}]
    tap_line $kind $x1 [expr {$d - 0.3}] $x1 [expr {$y1 + 0.3}]
    set points {}
    for {set y [expr {$d + 10.0}]} {$y < $y1 - 20.0} {set y [expr {$y + 20.0}]} {
        if {$y < $clear0 - 1.0 || $y > $clear1 + 1.0} {
            lappend points [list $d $y] [list $x1 $y]
        }
    }
    for {set x [expr {$d + 10.0}]} {$x < $x1 - 5.0} {set x [expr {$x + 20.0}]} {
        lappend points [list $x $d]
    }
    foreach point $points {
        lassign $point x y
        via1 $x $y
        via2 $x $y
        via3 $x $y
    }
}

edit muldiv
set origin [expr {[lindex $vdd_ring 1] + $ring_clearance}]

# blocks
set x $origin
set tallest 0.0
set right 0.0
set ends [dict create]
set boxes [dict create]
set above [dict create]
foreach instance $instances {
    lassign $instance inst cell nets where
    lassign [dict get $blocks $cell size] width height
    if {[lindex $where 0] eq "above"} {
        # on top of another block, right of its ports
        lassign $where - under offset
        lassign [dict get $boxes $under] ux0 uy0 ux1 uy1
        if {![dict exists $above $under]} {
            dict set above $under [expr {$ux0 + $offset}]
        }
        set bx [dict get $above $under]
        set by [expr {$uy1 + $block_gap}]
        dict set above $under [expr {$bx + $width + $block_gap}]
    } else {
        set bx $x
        set by $origin
        set x [expr {$x + $width + $block_gap}]
    }
    place $cell $inst $bx $by

    # a mirrored block turns about the middle of its box, in Magic's units of 5 nm
    set mirror ""
    if {"mirrored" in $where} {
        select cell $inst
        sideways
        lassign [select bbox] mx0 my0 mx1 my1
        set mirror [expr {($mx0 + $mx1) * 0.005}]
        select clear
    }
    set top [expr {$by + $height}]
    dict set boxes $inst [list $bx $by [expr {$bx + $width}] $top]
    dict for {port net} $nets {
        set xp [expr {$bx + [dict get $blocks $cell ports $port]}]
        if {$mirror ne ""} {
            set xp [expr {$mirror - $xp}]
        }
        dict lappend ends $net [list $xp $top $inst]
    }
    set tallest [expr {max($tallest, $top - $origin)}]
    set right [expr {max($right, $bx + $width)}]
}

# channel above the blocks
set base [expr {$origin + $tallest + 3.0}]
set track_y [dict create]
set shields {}
set slot 0
foreach net $macro_tracks {
    set y [expr {$base + $slot * $macro_track_pitch}]
    if {[dict exists $track_y $net]} {
        if {$net ni {vdd vss}} {
            error "macro: $net listed twice"
        }
        lappend shields [list $net $y]
    } else {
        dict set track_y $net $y
    }
    incr slot
}
set channel_top [expr {$base + $slot * $macro_track_pitch}]
set width [expr {$right + $ring_clearance + [lindex $vdd_ring 1]}]
set height [expr {$channel_top + $ring_clearance + [lindex $vdd_ring 1]}]

# Every port rises on metal4 to its net's track. A pin's net goes on up to the top
# edge from its first port; a net on one port only needs no track.
set pin_x [dict create]
dict for {net points} $ends {
    set pin [lsearch -index 0 $macro_pins $net]
    if {![dict exists $track_y $net]} {
        if {[llength $points] != 1 || $pin < 0} {
            error "macro: $net joins [llength $points] ports and has no track"
        }
    }
    set xs {}
    foreach point $points {
        lassign $point xc ytop
        if {$pin >= 0 && ![dict exists $pin_x $net] && $net ni {vdd vss}} {
            set yend $height
            dict set pin_x $net $xc
        } else {
            set yend [expr {[dict get $track_y $net] + 0.3}]
        }
        rect metal4 [expr {$xc - 0.3}] [expr {$ytop - 0.5}] [expr {$xc + 0.3}] $yend
        if {[dict exists $track_y $net]} {
            via3 $xc [dict get $track_y $net]
        }
        lappend xs $xc
    }
    if {[dict exists $track_y $net]} {
        set yt [dict get $track_y $net]
        if {$net eq "vss"} {
            set xs [list [expr {[lindex $vss_ring 0] + 2.5}] [expr {$width - [lindex $vss_ring 0] - 2.5}]]
        } elseif {$net eq "vdd"} {
            set xs [list [expr {[lindex $vdd_ring 0] + 2.5}] [expr {$width - [lindex $vdd_ring 0] - 2.5}]]
        }
        set xlo [tcl::mathfunc::min {*}$xs]
        set xhi [tcl::mathfunc::max {*}$xs]
        rect metal3 [expr {$xlo - 0.3}] [expr {$yt - 0.25}] [expr {$xhi + 0.3}] [expr {$yt + 0.25}]
        if {$net in {vdd vss}} {
            via3 $xlo $yt
            via3 $xhi $yt
        }
    }
}
foreach net $macro_tracks {
    if {![dict exists $ends $net]} {
        error "macro: track for $net, which no port has"
    }
}
foreach shield $shields {
    lassign $shield net yt
    set ring [set ${net}_ring]
    set xlo [expr {[lindex $ring 0] + 2.5}]
    set xhi [expr {$width - [lindex $ring 0] - 2.5}]
    rect metal3 [expr {$xlo - 0.3}] [expr {$yt - 0.25}] [expr {$xhi + 0.3}] [expr {$yt + 0.25}]
    via3 $xlo $yt
    via3 $xhi $yt
}

# rings and straps
metal_ring {*}$vss_ring $width $height
metal_ring {*}$vdd_ring $width $height
tap_ring p [expr {([lindex $vss_ring 0] + [lindex $vss_ring 1]) / 2.0}] $width $height $base $channel_top
lassign $nwell_ring n0 n1
rect nwell $n0 $n0 [expr {$width - $n0}] $n1
rect nwell $n0 [expr {$height - $n1}] [expr {$width - $n0}] [expr {$height - $n0}]
rect nwell $n0 $n0 $n1 [expr {$height - $n0}]
rect nwell [expr {$width - $n1}] $n0 [expr {$width - $n0}] [expr {$height - $n0}]
tap_ring n [expr {($n0 + $n1) / 2.0}] $width $height $base $channel_top

# Supply pins rise from the top of their ring on metal4, left of the signal pins
set xpin [expr {[lindex $vdd_ring 1] + $ring_clearance}]
foreach net {vss vdd} {
    set ring [set ${net}_ring]
    set y0 [expr {$height - [lindex $ring 1]}]
    rect metal4 [expr {$xpin - 1.0}] [expr {$y0 + 0.5}] [expr {$xpin + 1.0}] $height
    via4 $xpin [expr {$y0 + 2.5}]
    dict set pin_x $net $xpin
    set xpin [expr {$xpin + 6.0}]
}

# pin labels at the top edge
set index 1
foreach pin $macro_pins {
    lassign $pin net class use
    if {![dict exists $pin_x $net]} {
        error "macro: no pin for $net"
    }
    set xc [dict get $pin_x $net]
    box values [on_grid [expr {$xc - 0.3}]]um [on_grid [expr {$height - 1.0}]]um [on_grid [expr {$xc + 0.3}]]um [on_grid $height]um
    label $net n metal4
    port make $index
    port class $class
    port use $use
    incr index
}

select top cell
puts "muldiv size: [format %.2f $width] [format %.2f $height] um"
gds write $build_dir/muldiv.gds
lef write $build_dir/muldiv.lef -hide
puts "layout written"

quit -noprompt
