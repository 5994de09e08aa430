# muldiv_bias layout: cascode gates, the gr replica line and the NMOS bias from ibias

set nmos_w 10
set nmos_l 4
set ncn_w 2
set ncn_l 4
set follower_w 40
set follower_l 2
set replica_w 50
set replica_l 4
set cascode_w 5
set cascode_l 1
set cvbn_side 20
set cvcn_side 20
set cr_side 20
set cvp_side 40

# ibias diode and its copies, mirrored about the centre diode unit
set half_order {K B K T K B K}
set order [concat $half_order B [lreverse $half_order]]
set next [dict create B 0 T 0 K 0]
set names {B {XBN1 XBN2 XBN3 XBN4 XBN5} T {XTR1 XTR2} K {XKR1 XKR2 XKR3 XKR4 XKR5 XKR6 XKR7 XKR8}}
set drains {B ibias T gr K vcp}
set nmos [list [dummy $nmos_w $nmos_l vss]]
foreach letter $order {
    set index [dict get $next $letter]
    set name [lindex [dict get $names $letter] $index]
    dict set next $letter [expr {$index + 1}]
    lappend nmos [unit $name $nmos_w $nmos_l [dict get $drains $letter] ibias vss]
}
lappend nmos [dummy $nmos_w $nmos_l vss] [unit XNCN $ncn_w $ncn_l vcn vcn vss]

# follower in its own p-well on gr
set follower [list [unit XFR $follower_w $follower_l vdd r gr]]

# gr units with the vcn copy at the centre, then the narrow cascode diodes
set pmos [list [dummy $replica_w $replica_l vdd] \
    [unit XPR $replica_w $replica_l r gr vdd] [unit XPR2 $replica_w $replica_l r gr vdd] \
    [unit XPN $replica_w $replica_l vcn gr vdd] \
    [unit XPR3 $replica_w $replica_l r gr vdd] [unit XPR4 $replica_w $replica_l r gr vdd] \
    [dummy $replica_w $replica_l vdd]]
foreach name {XPCR XPCR2 XPCR3 XPCR4} {
    lappend pmos [unit $name $cascode_w $cascode_l vcp vcp r]
}

set passives [list [list cap XCvbn $cvbn_side ibias vss] [list cap XCvcn $cvcn_side vcn vss] \
    [list cap XCR $cr_side r vdd] [list cap XCVP $cvp_side vcp vdd]]

# vss-side nets, the rails, then the vdd-side nets
set bias_ports {vdd vss ibias vcp gr vcn}
build_block muldiv_bias [list \
    [list [list [list psub vss $nmos] [list iso gr $follower]] \
        {ibias vcn vss vdd gr r vcp}] \
    [list [list [list nwell vdd $pmos]] \
        {vcn vss vdd gr r vcp}] \
    [list [list [list passive "" $passives]] \
        {ibias vcn vss vdd r vcp}]] \
    {ibias vcn vss vdd gr r vcp} $bias_ports
finish_block muldiv_bias $bias_ports
