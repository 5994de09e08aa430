# muldiv_splitter layout: input diodes, flips, followers and the PMOS diodes

# input diodes and flips, drawn as halves
set input_w 40
set input_l 2
set input_cascode_l 1
set tail_w 50
set tail_l 4
set follower_w 100
set follower_l 1

# The PMOS diodes take the 25 um fingers of their copies in the core, so that both
# sit at the same point of the model's width bin.
set diode_w 50
set diode_l 4
set diode_finger 25
set cap_side 30

# x on the left, y mirrored on the right, so nx0 and ny0 (nx1 and ny1) share a track
set nmos [list [unit XNXC0 $input_w $input_cascode_l ix vcn nx0] \
    {*}[centroid {{XNX0 nx0 gx vss} {XNX1 nx1 gx vss}} $input_w $input_l vss] \
    [unit XNXC1 $input_w $input_cascode_l px vcn nx1] \
    [unit XTX $tail_w $tail_l gx vbn vss] [unit XTPX $tail_w $tail_l hx vbn vss] \
    [unit XTPY $tail_w $tail_l hy vbn vss] [unit XTY $tail_w $tail_l gy vbn vss] \
    [unit XNYC1 $input_w $input_cascode_l py vcn ny1] \
    {*}[centroid {{XNY1 ny1 gy vss} {XNY0 ny0 gy vss}} $input_w $input_l vss] \
    [unit XNYC0 $input_w $input_cascode_l iy vcn ny0]]

# each follower in its own p-well, tied to its source
set followers {}
foreach {name gate source} {XFX ix gx XFY iy gy XFPX px hx XFPY py hy} {
    lappend followers [list iso $source [list [unit $name $follower_w $follower_l vdd $gate $source]]]
}

set pmos [list [dummy $diode_finger $diode_l vdd]]
foreach {name drain gate} {XPX0 px hx XPY0 py hy} {
    for {set i 0} {$i < $diode_w / $diode_finger} {incr i} {
        lappend pmos [unit $name $diode_finger $diode_l $drain $gate vdd]
    }
}
lappend pmos [dummy $diode_finger $diode_l vdd]
set caps [list [list cap XCPX $cap_side px vdd] [list cap XCPY $cap_side py vdd]]

# Tracks run vss-side nets, rails, vdd-side nets. A rail track also sits between the
# x and y lines, which otherwise ran side by side over the whole width.
set ports {vdd vss ix iy hx hy vcn vbn}
build_block muldiv_splitter [list \
    [list [list [list psub vss $nmos]] \
        {{nx0 ny0} {nx1 ny1} vcn vbn ix gx vss iy gy vss vdd px hx vdd py hy}] \
    [list $followers \
        {ix gx vss iy gy vdd px hx vdd py hy}] \
    [list [list [list nwell vdd $pmos] [list passive "" $caps]] \
        {vdd px hx vdd py hy}]] \
    {vcn vbn ix gx iy gy vss vdd px hx py hy} $ports
finish_block muldiv_splitter $ports
