# ------------------------------------------------------------------------------
# prim_ladder_a.tcl Resistor ladder primitive, rhigh test point
# ------------------------------------------------------------------------------

source $::env(WB_PRIMITIVES)/common.tcl
source $::env(WB_PRIMITIVES)/resistor_ladder.tcl

# ---- plan --------------------------------------------------------------------
# The schematic generator reads these lines too.
set material  rhigh
set units     7
set width     0.5
set length    3.0
set dummies   2
set taps      {MID 3 NEAR 1}
set top       TOP
set bottom    BOT
set sub       SUB

wb::start prim_ladder_a
wb::resistor_ladder RL $material $units $width $length $dummies $taps \
    -top $top -bottom $bottom -sub $sub
wb::finish prim_ladder_a
