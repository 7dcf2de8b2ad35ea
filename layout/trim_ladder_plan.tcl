# ------------------------------------------------------------------------------
# trim_ladder_plan.tcl  Device sizes of the trim ladder's tree and inverters
# ------------------------------------------------------------------------------

# Sizes in um. The layout script and the schematic generator read these lines.
set switch_w        2.0
set switch_l        0.45
set inverter_nmos_w 1.0
set inverter_nmos_l 0.45
set inverter_pmos_w 2.0
set inverter_pmos_l 0.45
