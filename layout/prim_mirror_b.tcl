# ------------------------------------------------------------------------------
# prim_mirror_b.tcl Centroid mirror primitive, test point B
# ------------------------------------------------------------------------------

source $::env(WB_PRIMITIVES)/common.tcl
source $::env(WB_PRIMITIVES)/guard_ring.tcl
source $::env(WB_PRIMITIVES)/centroid.tcl
source $::env(WB_PRIMITIVES)/mirror.tcl

wb::start prim_mirror_b
set row [wb::centroid_mirror sg13_hv_pmos 0.5 2.0 1 1 3 G OUT VPB VPB]
wb::row_pins $row VPB VPB
wb::match mirror {*}[dict get $row ring]
wb::finish prim_mirror_b
