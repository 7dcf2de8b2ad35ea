# ------------------------------------------------------------------------------
# prim_bitcell_a.tcl    Register-file bitcell primitive, one cell
# ------------------------------------------------------------------------------

source $::env(WB_PRIMITIVES)/common.tcl
source $::env(WB_PRIMITIVES)/regfile_bitcell.tcl

wb::start prim_bitcell_a
set cell [wb::regfile_bitcell 0 0 -prefix XB]
wb::regfile_pins [dict get $cell lines]
wb::finish prim_bitcell_a
