# ------------------------------------------------------------------------------
# prim_pair_b.tcl   Centroid pair primitive, test point B
# ------------------------------------------------------------------------------

source $::env(WB_PRIMITIVES)/common.tcl
source $::env(WB_PRIMITIVES)/guard_ring.tcl
source $::env(WB_PRIMITIVES)/centroid.tcl

wb::start prim_pair_b
set row [wb::device_row sg13_hv_pmos 2.0 0.5 XXABBAABXX {A {DA GA} B {DB GB}} S VPB]
foreach {net y} [dict get $row tracks] {
    wb::pin $net metal3 [dict get $row track_x1] [expr {$y - 0.15}] \
        [expr {[dict get $row track_x1] + 0.3}] [expr {$y + 0.15}]
}
lassign [dict get $row source_bus] x1 y1 x2 y2
wb::pin S metal1 $x1 $y1 $x2 $y2
lassign [dict get $row ring] x1 y1 x2 y2
wb::pin VPB metal1 $x1 $y1 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}]
wb::finish prim_pair_b
