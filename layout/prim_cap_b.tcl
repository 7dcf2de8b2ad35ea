# ------------------------------------------------------------------------------
# prim_cap_b.tcl    MIM capacitor primitive, test point B
# ------------------------------------------------------------------------------

source $::env(WB_PRIMITIVES)/common.tcl
source $::env(WB_PRIMITIVES)/capacitor.tcl

wb::start prim_cap_b
set cap [wb::mim_cap XC1 6 14 0 0]
foreach {plate name} {top PLUS bottom MINUS} {
    lassign [dict get $cap $plate] x y
    wb::pin $name metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
wb::finish prim_cap_b
