# ------------------------------------------------------------------------------
# prim_tree_b.tcl   Tapped ladder primitive, rppd string and depth-3 tree
# ------------------------------------------------------------------------------

source $::env(WB_PRIMITIVES)/common.tcl
source $::env(WB_PRIMITIVES)/guard_ring.tcl
source $::env(WB_PRIMITIVES)/resistor_ladder.tcl
source $::env(WB_PRIMITIVES)/tap_switch_tree.tcl

# ---- plan --------------------------------------------------------------------
# The schematic generator reads these lines too.
set material  rppd
set units     24
set width     0.5
set length    2.0
set dummies   2
set taps      {T0 1 T1 2 T2 5 T3 9 T4 13 T5 17 T6 21 T7 23}
set depth     3
set switch_w  1.5
set switch_l  0.6
set bits      {Q0 Q1 Q2}
set bars      {QB0 QB1 QB2}
set out       VSET
set well      VPB
set top       TOP
set bottom    BOT
set sub       SUB

wb::start prim_tree_b
wb::tapped_ladder RL $material $units $width $length $dummies $taps $depth $switch_w $switch_l \
    -bits $bits -bars $bars -out $out -well $well -top $top -bottom $bottom -sub $sub
wb::finish prim_tree_b
