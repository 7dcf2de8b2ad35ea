# ------------------------------------------------------------------------------
# ref_amp.tcl       Reference amplifier A1
# ------------------------------------------------------------------------------

source $::env(WB_PRIMITIVES)/common.tcl
source $::env(WB_PRIMITIVES)/guard_ring.tcl
source $::env(WB_PRIMITIVES)/centroid.tcl
source $::env(WB_PRIMITIVES)/capacitor.tcl

# ---- devices -----------------------------------------------------------------
# Sizes follow weybridge_cells/sizing/core_cells.py; LVS compares them.
set nmos sg13_hv_nmos
set pmos sg13_hv_pmos

wb::start ref_amp
set rows {}
set y 0.0

# bias: stack of 16 MD-sized units with its gate on the diode node
set row [wb::device_row $nmos 0.5 1.0 1 X[string repeat A 16]X {A {nb NBIAS}} GND GND 0 $y 0 1]
lappend rows $row
set y [wb::above $row]

# NMOS mirrors: MN1 (A), MN2 (B), MN3 (C), MN4 (D)
set row [wb::device_row $nmos 1.0 4.0 1 XABCDDCBAX \
             {A {da da} B {db db} C {pm da} D {X db}} GND GND 0 $y]
lappend rows $row
set y [wb::above $row]

# input pair on its tail: MIP (A) on INP, MIN (B) on INN
set row [wb::device_row $pmos 2.0 2.0 1 XABBAABBAX {A {da INP} B {db INN}} tail VDDA 0 $y 1]
lappend rows $row
set y [wb::above $row]

# PMOS on VDDA: output MO (O), tail MPT (T), bias diode MPB (B), mirror MP1 (P), MP2 (Q)
set outputs [string repeat O 11]
set row [wb::device_row $pmos 2.0 2.0 1 X${outputs}TBPQT${outputs}X \
             {O {OUT X} T {tail nb} B {nb nb} P {pm pm} Q {X pm}} VDDA VDDA 0 $y]
lappend rows $row

# ---- nets --------------------------------------------------------------------
set nets {nb da db pm X tail OUT INP INN NBIAS GND VDDA}
set columns [wb::join_rows $rows $nets -2.0]

# Miller capacitor below the rows, from X to OUT
set left [expr {-2.0 - [llength $nets] * $::wb::column_pitch - 25.0}]
set cap [wb::mim_cap XCC 18.0 18.0 $left -30.0]
wb::tap_column $columns X {*}[dict get $cap top]
wb::tap_column $columns OUT {*}[dict get $cap bottom]

foreach net {VDDA GND INP INN OUT NBIAS X} {
    wb::column_pin $columns $net
}
foreach row $rows name {bias mirror pair load} {
    wb::match $name {*}[dict get $row ring]
}
wb::finish ref_amp
