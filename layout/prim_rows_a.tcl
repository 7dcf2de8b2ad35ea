# ------------------------------------------------------------------------------
# prim_rows_a.tcl   Two rows joined by net, test point A
# ------------------------------------------------------------------------------

source $::env(WB_PRIMITIVES)/common.tcl
source $::env(WB_PRIMITIVES)/guard_ring.tcl
source $::env(WB_PRIMITIVES)/centroid.tcl

# A five-transistor amplifier: NMOS pair over its tail bus, PMOS mirror load.
wb::start prim_rows_a
set pair [wb::device_row sg13_hv_nmos 1.0 1.0 2 XABBAX {A {DA GA} B {DB GB}} TAIL GND 0 0 1]
set load [wb::device_row sg13_hv_pmos 1.0 1.0 2 XAABBX {A {DA DA} B {DB DA}} VDD VDD 0 12]
wb::join_rows [list $pair $load] {DA DB} -2.0
wb::row_pins $pair TAIL GND
wb::row_pins $load VDD VDD
wb::match pair {*}[dict get $pair ring]
wb::match load {*}[dict get $load ring]
wb::finish prim_rows_a
