# muldiv_core layout: four squarer cells, the splitter copies and the subtractor.
# layout/muldiv.tcl sources layout/rows.tcl and then this script.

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
set im_w 75
set im_l 12
set im_cascode_w 25
set im_cascode_l 1
set cancel_w 10
set cancel_l 4
set cancel_cascode_l 1
set ck_side 14
set cb_side 15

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

# Channel tracks, bottom to top, vss-side nets first, then the rails, then the
# vdd-side nets. Columns left to right in the same order.
set squarer_ports {vdd vss a f c s out gr vbn}
build_block muldiv_squarer [list \
    [list [list [list psub vss $loop_sub] [list iso m [list [unit XMF $mf_w $mf_l vdd x m]]]] \
        {a c kc ha hs m vss vdd x}] \
    [list [list [list psub vss $pedestal] [list nwell g [list [unit XLS $ls_w $ls_l vss m g]]]] \
        {vbn a m k hs vss x vcs vcs2 g}] \
    [list [list [list iso s $loop_iso] [list nwell vdd $hold_p]] \
        {a c k ha kc vss vdd s f x gr}] \
    [list [list [list nwell vdd $sense]] \
        {vdd pa g po p0 s f gr vcs vcs2}] \
    [list [list [list nwell vdd $cascodes] [list passive "" $squarer_passives]] \
        {a vss vdd p0 x vcs pa po {oc vcs2} out xr f}]] \
    {a c ha hs k kc m vbn vss vdd f g gr out p0 pa po s vcs vcs2 x} $squarer_ports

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

# splitter copies as halves in a common-centroid line, then the cascodes
set splitter [centroid {{XPXF qxf hx vdd} {XPXG qxg hx vdd} {XPYF qyf hy vdd} {XPYH qyh hy vdd}} \
    $split_w $split_l vdd]
lappend splitter [unit XCXF $split_w $split_cascode_l af vcp qxf] \
    [unit XCXG $split_w $split_cascode_l ag vcp qxg] \
    [unit XCYF $split_w $split_cascode_l af vcp qyf] \
    [unit XCYH $split_w $split_cascode_l ah vcp qyh]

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

# n has vdd beside it and nf has vss, in every channel. The cells' lines keep the
# order a, c, b, s in both rows.
set core_ports {vdd vss hx hy bf bg bh bz cf cg ch cz sf sg sh sz n vcp gr vcn vbn}
build_block muldiv_core [list \
    [list [list [list psub vss [lindex $flip_rows 0]] [list psub vss $flip_cascodes] [list psub vss $im_sink]] \
        {{m0a m1a m1b m0b m0c m1c m1d m0d vcf} nf0 nf1 nm0 vcn vbn nf vss vdd n}] \
    [list [list [list psub vss [lindex $flip_rows 1]] [list psub vss $cancel]] \
        {{m1e m0e m0f m1f m1g m0g m0h m1h rc} nf1 nf0 {k1 vcn} nm0 rb vb1 vcf nf vss}] \
    [list [list [list nwell vdd $splitter] [list nwell vdd $pmos_bias] [list passive "" $subtractor_passives]] \
        {af ag ah vcf rc rb vss vdd {qxf vcp} hx {qxg gr} qyf hy qyh}] \
    [list [list [list block "" $row_low]] \
        {ah ch az cz vbn nf vss vdd n gr bh sh bz sz}] \
    [list [list [list block "" $row_high]] \
        {af cf ag cg vbn nf vss vdd n gr bf sf bg sg}]] \
    {af ag ah cf cg ch cz nf0 nf1 nm0 rb rc vbn vcf vcn nf vss vdd n bf bg bh bz gr hx hy sf sg sh sz vcp} \
    $core_ports
finish_block muldiv_core $core_ports
