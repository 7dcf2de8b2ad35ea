# ------------------------------------------------------------------------------
# common.tcl        Shared helpers for the layout primitives
# ------------------------------------------------------------------------------

namespace eval wb {}

# ---- units -------------------------------------------------------------------
# Every primitive takes microns. One internal unit is 5 nm on this kit.
set wb::grid 0.005

proc wb::snap {value} {
    return [expr {round($value / $::wb::grid) * $::wb::grid}]
}

proc wb::rect {layer x1 y1 x2 y2} {
    box [wb::snap $x1]um [wb::snap $y1]um [wb::snap $x2]um [wb::snap $y2]um
    paint $layer
}

proc wb::erase_rect {layer x1 y1 x2 y2} {
    box [wb::snap $x1]um [wb::snap $y1]um [wb::snap $x2]um [wb::snap $y2]um
    erase $layer
}

# ---- cells -------------------------------------------------------------------
# Drawing goes into CELL_draw, which wb::finish flattens into CELL.
proc wb::start {cell} {
    load ${cell}_draw -silent
    box 0 0 0 0
}

# Place a kit device from its generator and return the new instance's bounding
# box in microns. The generator's labels stay in the subcell, so ports are
# labelled again in the top cell by wb::pin.
proc wb::device {generator name x y args} {
    box [wb::snap $x]um [wb::snap $y]um [wb::snap $x]um [wb::snap $y]um
    set instance [magic::gencell sg13g2::$generator $name {*}$args]
    select cell $instance
    return [wb::selected_bbox]
}

proc wb::selected_bbox {} {
    set values [box values]
    return $values
}

# ---- ports -------------------------------------------------------------------
# Ports are recorded and labelled by wb::finish after the cell is flattened,
# because flattening drops labels.
set wb::ports {}

proc wb::pin {name layer x1 y1 x2 y2} {
    lappend ::wb::ports [list $name $layer $x1 $y1 $x2 $y2]
}

# ---- matched groups ----------------------------------------------------------
# A matched group is marked by a text at its centre, added to the GDS after
# Magic has written it (GDS layer 63/0, which Magic reads as a comment).
set wb::matches {}

proc wb::match {name x1 y1 x2 y2} {
    lappend ::wb::matches [list $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# ---- output ------------------------------------------------------------------
# Flatten the cell so that every shape is in the top cell, label the ports on
# metal, then write the .mag and the GDS into the build tree.
proc wb::finish {cell} {
    set root $::env(WB_ROOT)
    load ${cell}_draw
    select top cell
    flatten -nolabels $cell
    load $cell
    select clear
    foreach entry $::wb::ports {
        lassign $entry name layer x1 y1 x2 y2
        box [wb::snap $x1]um [wb::snap $y1]um [wb::snap $x2]um [wb::snap $y2]um
        label $name c $layer
        if {[catch {magic::port make} msg]} { error "port $name on $layer: $msg" }
    }
    set ::wb::ports {}
    select top cell
    file mkdir [file join $root build gds]
    gds write [file join $root build gds $cell.gds]
    set marks [open [file join $root build gds $cell.marks] w]
    foreach entry $::wb::matches {
        puts $marks "match [join $entry { }]"
    }
    close $marks
    set ::wb::matches {}
}
