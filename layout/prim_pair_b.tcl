# ------------------------------------------------------------------------------
# prim_pair_b.tcl   Centroid pair primitive, test point B
# ------------------------------------------------------------------------------

source $::env(WB_PRIMITIVES)/common.tcl
source $::env(WB_PRIMITIVES)/guard_ring.tcl
source $::env(WB_PRIMITIVES)/centroid.tcl

wb::start prim_pair_b
set row [wb::device_row sg13_hv_pmos 2.0 0.5 2 XABBAABBAX {A {DA GA} B {DB GB}} S VPB]
wb::row_pins $row S VPB
wb::match pair {*}[dict get $row ring]
wb::finish prim_pair_b
