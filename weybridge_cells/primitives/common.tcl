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
if {![info exists wb::ports]} { set wb::ports {} }

proc wb::pin {name layer x1 y1 x2 y2} {
    lappend ::wb::ports [list $name $layer $x1 $y1 $x2 $y2]
}

# ---- matched groups ----------------------------------------------------------
# A matched group is marked by a text at its centre, added to the GDS after
# Magic has written it (GDS layer 63/0, which Magic reads as a comment).
if {![info exists wb::matches]} { set wb::matches {} }

proc wb::match {name x1 y1 x2 y2} {
    lappend ::wb::matches [list $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# ---- blocks ------------------------------------------------------------------
# A cell script sourced with wb::as_block set leaves its drawing in CELL_draw
# and its ports and group marks in wb::blocks, so that a larger cell can place
# it with wb::place_block and wire to its ports.
if {![info exists wb::as_block]} { set wb::as_block 0 }
if {![info exists wb::blocks]} { set wb::blocks {} }

proc wb::draw_block {cell} {
    set ::wb::as_block 1
    uplevel #0 [list source [file join $::env(WB_ROOT) layout $cell.tcl]]
    set ::wb::as_block 0
    if {![dict exists $::wb::blocks $cell]} {
        error "draw_block: layout/$cell.tcl did not finish $cell"
    }
    load ${cell}_draw
    select top cell
    set bbox [box values]
    select clear
    return $bbox
}

# Place a drawn block with its origin at x y in the cell being drawn. Returns
# its ports as a dict of name to {layer x1 y1 x2 y2}, moved to the new place;
# its group marks move along.
proc wb::place_block {cell parent x y} {
    load ${parent}_draw
    box [wb::snap $x]um [wb::snap $y]um [wb::snap $x]um [wb::snap $y]um
    getcell ${cell}_draw child 0 0 parent [wb::snap $x]um [wb::snap $y]um
    select clear
    set block [dict get $::wb::blocks $cell]
    set ports {}
    foreach entry [dict get $block ports] {
        lassign $entry name layer x1 y1 x2 y2
        dict set ports $name [list $layer [expr {$x1 + $x}] [expr {$y1 + $y}] \
                                   [expr {$x2 + $x}] [expr {$y2 + $y}]]
    }
    foreach entry [dict get $block matches] {
        lassign $entry name mx my
        lappend ::wb::matches [list ${cell}_$name [expr {$mx + $x}] [expr {$my + $y}]]
    }
    return $ports
}

# ---- output ------------------------------------------------------------------
# Flatten the cell so that every shape is in the top cell, label the ports on
# metal, then write the .mag and the GDS into the build tree.
proc wb::finish {cell} {
    if {$::wb::as_block} {
        dict set ::wb::blocks $cell [dict create ports $::wb::ports matches $::wb::matches]
        set ::wb::ports {}
        set ::wb::matches {}
        return
    }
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
