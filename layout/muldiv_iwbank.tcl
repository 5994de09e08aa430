# muldiv_iwbank layout: the iw line, its NMOS sinks and the PMOS copies into the cells

set sink_w 40
set sink_l 2
set cascode_w 80
set cascode_l 1
set stack_w 58
set stack_l 16
set stack_finger 14.5
set pull_w 5.8
set pull_l 16

# Sinks and iw diode units in one line, each group mirrored about the centre
set sink_half {F G H Z W1 Z H G F W0}
set sink_order [concat $sink_half [lreverse $sink_half]]
set sink_names {F {XSF1 XSF2 XSF3 XSF4} G {XSG1 XSG2 XSG3 XSG4} H {XSH1 XSH2 XSH3 XSH4}
    Z {XSZ1 XSZ2 XSZ3 XSZ4} W0 {XNW0a XNW0b} W1 {XNW1a XNW1b}}
set sink_drains {F sf G sg H sh Z sz W0 nw0 W1 nw1}
set next [dict create]
set sinks [list [dummy $sink_w $sink_l vss]]
foreach group $sink_order {
    set index [expr {[dict exists $next $group] ? [dict get $next $group] : 0}]
    dict set next $group [expr {$index + 1}]
    lappend sinks [unit [lindex [dict get $sink_names $group] $index] $sink_w $sink_l \
        [dict get $sink_drains $group] iw vss]
}
lappend sinks [dummy $sink_w $sink_l vss]

# cascodes of the iw line and the pull-down path
set sink_cascodes [list [unit XNWC0 $cascode_w $cascode_l iw vcn nw0] \
    [unit XNWC1 $cascode_w $cascode_l pw vcn nw1] \
    [unit XNWDC 3.4 1 pwd vcn nwd] [unit XNWD 3.4 2 nwd iw vss] [unit XPWS 4 1 pwp vcn vss]]
set pull_copy [list [unit XPWDu $pull_w $pull_l pwd1 pw vdd] [unit XPWDl $pull_w $pull_l pwd pw pwd1]]
set pull_up [list [unit XPWP 4 1 pwp pwd pw]]

# PMOS stacks. Every stack has its upper device in a middle row and its lower device
# in the outer row beside it, and the second row is the first turned about the
# centre, so that every ID pair, the pw diode and the f + z and g + h pairs of IB
# share one centroid.
set first_row {DF1 DG1 PW1 BF BG DH1 DZ1}
set partner {DF1 DF2 DG1 DG2 DH1 DH2 DZ1 DZ2 PW1 PW2 BF BZ BG BH}
set second_row {}
foreach stack [lreverse $first_row] {
    lappend second_row [dict get $partner $stack]
}

proc stack_nets {stack} {
    set cell [string tolower [string index $stack 1]]
    switch [string index $stack 0] {
        P {
            set number [string index $stack 2]
            return [list pw$number pw]
        }
        B {
            return [list b${cell}1 b$cell]
        }
        D {
            set number [string index $stack 2]
            return [list d$cell$number c$cell]
        }
    }
}

proc stack_row {stacks half} {
    global stack_w stack_l stack_finger
    set items [list [dummy $stack_finger $stack_l vdd]]
    foreach stack $stacks {
        lassign [stack_nets $stack] middle out
        if {$half eq "u"} {
            lappend items [unit X${stack}u $stack_w $stack_l $middle pw vdd]
        } else {
            lappend items [unit X${stack}l $stack_w $stack_l $out pw $middle]
        }
    }
    lappend items [dummy $stack_finger $stack_l vdd]
    return $items
}

# The bank has no device on vcp. Its port is a metal4 stub at the top edge, right of
# the columns, so that the macro sees the subcircuit's ports in order.
proc spare_port {name net} {
    global blocks column_pitch column_w
    lassign [dict get $blocks $name size] width top
    set x [expr {$width + $column_pitch - 0.5}]
    rect metal4 [expr {$x - $column_w / 2.0}] [expr {$top - 2.0}] [expr {$x + $column_w / 2.0}] $top
    dict set blocks $name size [list [expr {$x + 0.8}] $top]
    dict set blocks $name ports $net $x
}

set first_middles [lmap stack $first_row {lindex [stack_nets $stack] 0}]
set second_middles [lmap stack $second_row {lindex [stack_nets $stack] 0}]

# vss-side nets, the rails, then the vdd-side nets
set bank_ports {vdd vss iw bf bg bh bz cf cg ch cz sf sg sh sz vcp vcn}
set drawn_ports [lsearch -all -inline -not -exact $bank_ports vcp]
set columns [list iw sf sg sh sz cf cg ch cz vcn vss vdd pw {*}$first_middles {*}$second_middles bf bg bh bz]
build_block muldiv_iwbank [list \
    [list [list [list psub vss [concat $sinks $sink_cascodes]] [list nwell vdd $pull_copy] [list nwell pw $pull_up]] \
        {iw nw0 nw1 nwd sf sg sh sz pwp vcn vss vdd pw pwd1 pwd}] \
    [list [list [list nwell vdd [stack_row $first_row l]]] \
        [list cf cg ch cz vss vdd pw {*}$first_middles bf bg]] \
    [list [list [list nwell vdd [stack_row $first_row u]]] \
        [list vss vdd pw {*}$first_middles]] \
    [list [list [list nwell vdd [stack_row $second_row u]]] \
        [list vss vdd pw {*}$second_middles]] \
    [list [list [list nwell vdd [stack_row $second_row l]]] \
        [list cf cg ch cz vss vdd pw {*}$second_middles bh bz]]] \
    $columns $drawn_ports
spare_port muldiv_iwbank vcp
finish_block muldiv_iwbank $bank_ports
