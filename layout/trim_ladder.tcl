# ------------------------------------------------------------------------------
# trim_ladder.tcl   Six-level PMOS tap tree onto VSET with its inverters
# ------------------------------------------------------------------------------

source $::env(WB_PRIMITIVES)/common.tcl
source $::env(WB_PRIMITIVES)/guard_ring.tcl
source $::env(WB_PRIMITIVES)/centroid.tcl
source $::env(WB_PRIMITIVES)/tap_switch_tree.tcl
source [file join [file dirname [info script]] trim_ladder_plan.tcl]

# ---- nets --------------------------------------------------------------------
set depth   6
set inputs  {}
for {set code 0} {$code < (1 << $depth)} {incr code} { lappend inputs T$code }
set bits    {}
set bars    {}
set letters {}
set nets    {}
for {set k 0} {$k < $depth} {incr k} {
    lappend bits LQ$k
    lappend bars LQB$k
    set letter [string index ABCDEF $k]
    append letters $letter
    dict set nets $letter [list LQB$k LQ$k]
}

# ---- floorplan ---------------------------------------------------------------
# The inverter rows stand left of the tree and their columns left of them.
# The tree lines cross the rows on Metal5 to reach the columns.
set row_y            2.0
set tree_gap         3.0
set column_gap       1.0
set via              0.3
set pad_length       0.52
set row_finger_least 0.50

wb::start trim_ladder

# Inverters, NMOS below PMOS. Each is drawn with two fingers, because
# wb::device_row sets the gate riser of a single finger too close to its
# drain riser at short lengths.
set fingers 2
foreach size {inverter_nmos_w inverter_pmos_w} {
    if {[set $size] / double($fingers) < $row_finger_least - 1e-9} {
        error "trim_ladder: $size [set $size] um gives fingers below $row_finger_least um"
    }
}
set nrow [wb::device_row sg13_hv_nmos [expr {$inverter_nmos_w / double($fingers)}] $inverter_nmos_l \
              $fingers X${letters}X $nets GND GND 0 $row_y]
set prow [wb::device_row sg13_hv_pmos [expr {$inverter_pmos_w / double($fingers)}] $inverter_pmos_l \
              $fingers X${letters}X $nets VDDA VDDA 0 [wb::above $nrow]]
set rows_x2 [expr {max([dict get $nrow track_x2], [dict get $prow track_x2], \
                       [lindex [dict get $nrow ring] 2], [lindex [dict get $prow ring] 2])}]
set rows_x1 [expr {min([dict get $nrow track_x1], [dict get $prow track_x1])}]

# tree right of the rows, inputs T0 to T63 along its bottom edge
set reach [expr {$::wb::tree_well_enclose + $::wb::tree_reach}]
set tree [wb::tap_switch_tree XT $depth $switch_w $switch_l $inputs -bits $bits -bars $bars \
              -out VSET -well VDDA -internal [concat $bits $bars VDDA] \
              -x [expr {$rows_x2 + $tree_gap + $reach}] -y 0]
lassign [dict get $tree ring] rx1 ry1 rx2 ry2

# ---- wiring ------------------------------------------------------------------
set columns [wb::join_rows [list $nrow $prow] [concat $bits $bars VDDA GND] \
                 [expr {$rows_x1 - $column_gap}]]
set h [expr {$via / 2.0}]

# tree lines up to Metal5 at their left ends, across the rows to the columns
set ports [dict get $tree ports]
foreach net [concat $bits $bars] {
    lassign [dict get $ports $net] layer x1 y1 x2 y2
    set lx [expr {$x1 + $h}]
    set ly [expr {($y1 + $y2) / 2.0}]
    wb::rect via3 [expr {$lx - $h}] [expr {$ly - $h}] [expr {$lx + $h}] [expr {$ly + $h}]
    wb::rect metal4 [expr {$lx - $h}] [expr {$ly - $h}] [expr {$lx - $h + $pad_length}] [expr {$ly + $h}]
    wb::rect via4 [expr {$lx - $h}] [expr {$ly - $h}] [expr {$lx + $h}] [expr {$ly + $h}]
    lassign [dict get $columns $net] cx cy1 cy2
    wb::rect metal5 [expr {$cx - $h}] [expr {$ly - $h}] [expr {$lx + $h}] [expr {$ly + $h}]
    wb::rect via4 [expr {$cx - $h}] [expr {$ly - $h}] [expr {$cx + $h}] [expr {$ly + $h}]
    wb::rect metal4 [expr {$cx - $h}] [expr {min($ly - $h, $cy1)}] [expr {$cx + $h}] [expr {max($ly + $h, $cy2)}]
}

# tree well from the ring's lower-left corner, clear of its contact strips
set wx [expr {$rx1 + $::wb::ring_width / 2.0}]
set wy [expr {$ry1 + $::wb::ring_width / 2.0}]
wb::rect via1 [expr {$wx - $h}] [expr {$wy - $h}] [expr {$wx + $h}] [expr {$wy + $h}]
wb::rect metal2 [expr {$wx - $h}] [expr {$wy - $h}] [expr {$wx + $h}] [expr {$wy - $h + $pad_length}]
wb::rect via2 [expr {$wx - $h}] [expr {$wy - $h}] [expr {$wx + $h}] [expr {$wy + $h}]
wb::tap_column $columns VDDA $wx $wy

# ---- ports -------------------------------------------------------------------
# The tree labels VSET and the inputs itself.
foreach net [concat VDDA GND $bits] {
    wb::column_pin $columns $net
}
wb::match inverter_n {*}[dict get $nrow ring]
wb::match inverter_p {*}[dict get $prow ring]
wb::finish trim_ladder
