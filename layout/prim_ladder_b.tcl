# ------------------------------------------------------------------------------
# prim_ladder_b.tcl Resistor ladder primitive, rppd test point
# ------------------------------------------------------------------------------

source $::env(WB_PRIMITIVES)/common.tcl
source $::env(WB_PRIMITIVES)/resistor_ladder.tcl

# ---- plan --------------------------------------------------------------------
# The schematic generator reads these lines too.
set material  rppd
set units     4
set width     1.0
set length    8.0
set dummies   1
set taps      {Q 2}
set top       TOP
set bottom    BOT
set sub       SUB

wb::start prim_ladder_b
wb::resistor_ladder RL $material $units $width $length $dummies $taps \
    -top $top -bottom $bottom -sub $sub
wb::finish prim_ladder_b
