# ------------------------------------------------------------------------------
# prim_mirror_a.tcl Centroid mirror primitive, test point A
# ------------------------------------------------------------------------------

source $::env(WB_PRIMITIVES)/common.tcl
source $::env(WB_PRIMITIVES)/guard_ring.tcl
source $::env(WB_PRIMITIVES)/centroid.tcl
source $::env(WB_PRIMITIVES)/mirror.tcl

wb::start prim_mirror_a
set row [wb::centroid_mirror sg13_hv_nmos 1.0 1.0 2 1 2 G OUT S GND]
wb::row_pins $row S GND
wb::match mirror {*}[dict get $row ring]
wb::finish prim_mirror_a
