# ------------------------------------------------------------------------------
# ref_diode.tcl     Reference diode MD with dummies and guard ring
# ------------------------------------------------------------------------------

package require json

source $::env(WB_PRIMITIVES)/common.tcl
source $::env(WB_PRIMITIVES)/guard_ring.tcl
source $::env(WB_PRIMITIVES)/centroid.tcl

# ---- size from the sizing study ----------------------------------------------
set handle [open [file join $::env(WB_ROOT) weybridge_cells sizing reference_choice.json]]
set choice [json::json2dict [read $handle]]
close $handle
set diode  [dict get $choice diode]
set width  [dict get $diode w_um]
set length [dict get $diode l_um]
set units  [dict get $diode units]

# ---- drawing -----------------------------------------------------------------
# Each unit is one finger, with two dummies at each end of the row.
set pattern XX[string repeat A $units]XX
wb::start ref_diode
set row [wb::device_row sg13_hv_nmos $width $length 1 $pattern {A {MD MD}} GND GND]
wb::row_pins $row GND GND
wb::match md {*}[dict get $row ring]
wb::finish ref_diode
