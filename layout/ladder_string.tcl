# ------------------------------------------------------------------------------
# ladder_string.tcl Tapped rhigh string from VREF to ground
# ------------------------------------------------------------------------------

source $::env(WB_PRIMITIVES)/common.tcl
source $::env(WB_PRIMITIVES)/resistor_ladder.tcl
source [file join [file dirname [info script]] ladder_plan.tcl]

# ---- taps --------------------------------------------------------------------
set taps [list FB $ladder_fb]
for {set code 0} {$code < $ladder_trims} {incr code} {
    lappend taps T$code [expr {$ladder_trim0 + $code}]
}

wb::start ladder_string
wb::resistor_ladder RS $ladder_material $ladder_units $ladder_width $ladder_length \
    $ladder_dummies $taps -top VREF -bottom GND -sub GND
wb::finish ladder_string
