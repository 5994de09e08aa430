# muldiv layout: the core and the blocks around it, each written to its own GDS,
# then the macro muldiv. Run from the project's root by make layout.

set build_dir build/layout

tech unlock *
file delete -force $build_dir/cells
file mkdir $build_dir/cells
addpath $build_dir/cells

source layout/rows.tcl
source layout/muldiv_core.tcl

quit -noprompt
