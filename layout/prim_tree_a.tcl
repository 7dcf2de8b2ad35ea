# ------------------------------------------------------------------------------
# prim_tree_a.tcl   Tapped ladder primitive, rhigh string and depth-2 tree
# ------------------------------------------------------------------------------

source $::env(WB_PRIMITIVES)/common.tcl
source $::env(WB_PRIMITIVES)/guard_ring.tcl
source $::env(WB_PRIMITIVES)/resistor_ladder.tcl
source $::env(WB_PRIMITIVES)/tap_switch_tree.tcl

# ---- plan --------------------------------------------------------------------
# The schematic generator reads these lines too.
set material  rhigh
set units     12
set width     0.5
set length    3.0
set dummies   1
set taps      {T0 2 T1 5 T2 8 T3 11}
set depth     2
set switch_w  1.0
set switch_l  0.45
set bits      {S0 S1}
set bars      {S0B S1B}
set out       VSET
set well      VPB
set top       TOP
set bottom    BOT
set sub       SUB

wb::start prim_tree_a
wb::tapped_ladder RL $material $units $width $length $dummies $taps $depth $switch_w $switch_l \
    -bits $bits -bars $bars -out $out -well $well -top $top -bottom $bottom -sub $sub
wb::finish prim_tree_a
