# ------------------------------------------------------------------------------
# prim_bitcell_b.tcl    Register-file bitcells, 2 x 2 tile
# ------------------------------------------------------------------------------

source $::env(WB_PRIMITIVES)/common.tcl
source $::env(WB_PRIMITIVES)/regfile_bitcell.tcl

wb::start prim_bitcell_b
set tile [wb::regfile_array 2 2]
wb::regfile_pins [dict get $tile lines]
wb::finish prim_bitcell_b
