# ------------------------------------------------------------------------------
# capacitor.tcl     MIM capacitor with both plates brought to Metal3
# ------------------------------------------------------------------------------

# ---- defaults ----------------------------------------------------------------
set wb::cap_tab_gap     2.50
set wb::cap_top_width   1.64
set wb::cap_via5        0.62
set wb::cap_pad         0.60
set wb::cap_top_offset  2.00

# Stack of vias from Metal5 down to a Metal3 pad at x y.
proc wb::via_stack_m5_m3 {x y} {
    set h [expr {$::wb::cap_pad / 2.0}]
    wb::rect metal5 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    wb::rect via4   [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    wb::rect via3   [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    wb::rect metal3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Draw a cap_cmim of w by l um with its lower-left corner at x y. The bottom
# plate (Metal5) leaves on a tab to the right, and the top plate on TopMetal1
# to the left, where it drops to Metal5. Both end on Metal3 pads, whose centres
# are returned as {top {x y} bottom {x y}}.
proc wb::mim_cap {name w l x y} {
    box [wb::snap $x]um [wb::snap $y]um [wb::snap $x]um [wb::snap $y]um
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set ym [expr {($by1 + $by2) / 2.0}]
    set gap $::wb::cap_tab_gap
    set half [expr {$::wb::cap_top_width / 2.0}]

    # bottom plate tab
    set bx [expr {$bx2 + $gap}]
    wb::rect metal5 $bx2 [expr {$ym - $half}] $bx [expr {$ym + $half}]
    wb::via_stack_m5_m3 $bx $ym

    # top plate on TopMetal1, dropped at another height than the bottom tab
    # so that Metal3 lines from both pads can run to the right
    set tx [expr {$bx1 - $gap}]
    set ty [expr {$ym + min($::wb::cap_top_offset, ($by2 - $by1) / 2.0 - $::wb::cap_top_width)}]
    set xc [expr {($bx1 + $bx2) / 2.0}]
    wb::rect metal6 [expr {$tx - $half}] [expr {$ty - $half}] $xc [expr {$ty + $half}]
    set v [expr {$::wb::cap_via5 / 2.0}]
    wb::rect metal5 [expr {$tx - $half}] [expr {$ty - $half}] [expr {$tx + $half}] [expr {$ty + $half}]
    wb::rect via5 [expr {$tx - $v}] [expr {$ty - $v}] [expr {$tx + $v}] [expr {$ty + $v}]
    wb::via_stack_m5_m3 $tx $ty
    return [dict create top [list $tx $ty] bottom [list $bx $ym] box [list $bx1 $by1 $bx2 $by2]]
}
