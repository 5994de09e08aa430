# muldiv_outmirror layout: the n diode and the two output units in one common-centroid group.

set unit_w 50
set unit_l 3.125
set cascode_w 25
set cascode_l 1
set sink_w 25
set sink_l 12
set sink_cascode_w 50
set sink_cascode_l 1

# 2 Im removal, the two units interleaved between dummies
set sink [list [dummy $sink_w $sink_l vss]]
foreach part {a b c} {
    lappend sink [unit XNO1$part $sink_w $sink_l no vbn vss] [unit XNO2$part $sink_w $sink_l no vbn vss]
}
lappend sink [dummy $sink_w $sink_l vss] [unit XNOC $sink_cascode_w $sink_cascode_l iout vcn no]

# diode halves at the centre, the output units around them, then the cascodes
set mirror [centroid {{XPO1 po gn vdd} {XPO2 po gn vdd} {XPN0 pn0 gn vdd}} $unit_w $unit_l vdd]
lappend mirror [unit XPNC0 $cascode_w $cascode_l gn vcp pn0] \
    [unit XPOC $sink_cascode_w $cascode_l iout vcp po]

# Supply coupling into gn or iout reaches the output at full weight, so gn runs
# alone beside vdd and iout keeps vss between itself and both.
set ports {vdd vss gn vcp vcn vbn iout}
build_block muldiv_outmirror [list \
    [list [list [list psub vss $sink]] \
        {no vbn vcn iout vss}] \
    [list [list [list nwell vdd $mirror]] \
        {iout vss vdd gn pn0 po vcp}]] \
    {vbn vcn iout vss vdd gn vcp} $ports
finish_block muldiv_outmirror $ports
