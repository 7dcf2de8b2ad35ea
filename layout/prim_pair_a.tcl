# ------------------------------------------------------------------------------
# prim_pair_a.tcl   Centroid pair primitive, test point A
# ------------------------------------------------------------------------------

source $::env(WB_PRIMITIVES)/common.tcl
source $::env(WB_PRIMITIVES)/guard_ring.tcl
source $::env(WB_PRIMITIVES)/centroid.tcl

wb::start prim_pair_a
set row [wb::device_row sg13_hv_nmos 1.0 1.0 2 XABBAX {A {DA GA} B {DB GB}} S GND]
wb::row_pins $row S GND
wb::match pair {*}[dict get $row ring]
wb::finish prim_pair_a
