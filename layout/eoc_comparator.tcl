# ------------------------------------------------------------------------------
# eoc_comparator.tcl    End-of-charge comparator with output inverters
# ------------------------------------------------------------------------------

source $::env(WB_PRIMITIVES)/common.tcl
source $::env(WB_PRIMITIVES)/guard_ring.tcl
source $::env(WB_PRIMITIVES)/centroid.tcl
source $::env(WB_PRIMITIVES)/mirror.tcl

# ---- devices -----------------------------------------------------------------
# Sizes follow weybridge_cells/sizing/comparator_cells.py; LVS compares them.
# The 0.4 um and 0.45 um devices are drawn as two fingers of half the width,
# because single-finger rows need a longer gate to space their Metal2 risers.
set nmos sg13_hv_nmos
set pmos sg13_hv_pmos

wb::start eoc_comparator
set rows {}
set y 0.0

# tail MT and cascode bias MBP, stacks of the diode unit on NBIAS
set tail [wb::device_row $nmos 0.5 1.0 1 XAAAX {A {tail NBIAS}} GND GND 0 $y 0 1]
lappend rows $tail
set y [wb::above $tail]

set bias [wb::device_row $nmos 0.5 1.0 1 X[string repeat A 14]X {A {VCP NBIAS}} GND GND 0 $y 0 1]
lappend rows $bias
set y [wb::above $bias]

# input pair on its tail: MI1 (A) on VCELL, MI2 (B) on VSET
set pair [wb::device_row $nmos 7.0 6.0 1 XABBAABBAABBAX \
              {A {f1 VCELL} B {f2 VSET}} tail GND 0 $y 1]
lappend rows $pair
set y [wb::above $pair]

# load mirror: MN1 diode on o1, MN2 onto AOUT
set mirror [wb::centroid_mirror $nmos 4.0 2.0 1 6 6 o1 AOUT GND GND 0 $y]
lappend rows $mirror
set y [wb::above $mirror]

# output stage NMOS: MN5 (A), MAN (B), MBN (C). The tracks follow the
# order of the letters, so MN5 comes last to keep AOUT off the s2 track,
# whose swing would multiply that coupling.
set drivers [wb::device_row $nmos 0.5 0.45 2 XBCAX \
                 {A {s2 AOUT} B {OUTB s2} C {OUT OUTB}} GND GND 0 $y]
lappend rows $drivers
set y [wb::above $drivers]

# cascodes, each on a source of its own: MC2 (B) from f2, MCP (P) from VBP,
# MC1 (A) from f1. MC2 comes first, so that AOUT is the lowest track.
set cascode [wb::device_row $pmos 2.0 1.0 1 XBPAX \
                 {A {o1 VCP f1} P {VCP VCP VBP} B {AOUT VCP f2}} VDDA VDDA 0 $y]
lappend rows $cascode
set y [wb::above $cascode]

# hysteresis switch MS and its current source MH, a stack of two
set switch [wb::device_row $pmos 1.0 0.4 2 XAX {A {f2 OUT}} h VDDA 0 $y 1]
lappend rows $switch
set y [wb::above $switch]

set hysteresis [wb::device_row $pmos 1.2 6.0 1 XAAX {A {h VBP}} VDDA VDDA 0 $y 0 1]
lappend rows $hysteresis
set y [wb::above $hysteresis]

# PMOS sources: bias diode MPB (P), folds MF1 (A) and MF2 (B)
set sources [wb::device_row $pmos 1.2 6.0 1 XPABBAABBAABBAPX \
                 {P {VBP VBP} A {f1 VBP} B {f2 VBP}} VDDA VDDA 0 $y]
lappend rows $sources
set y [wb::above $sources]

# output stage PMOS on VDDO: MP5, then MAP (A) and MBQ (B)
set pullup [wb::device_row $pmos 1.2 6.0 1 XAX {A {s2 VBP}} VDDO VDDO 0 $y]
lappend rows $pullup
set y [wb::above $pullup]

set inverters [wb::device_row $pmos 1.0 0.4 2 XABX {A {OUTB s2} B {OUT OUTB}} VDDO VDDO 0 $y]
lappend rows $inverters

# ---- nets --------------------------------------------------------------------
# AOUT takes the column nearest the rows, to keep the high-impedance node
# short. The inputs come next, on rows that no output track reaches.
set nets {AOUT VCELL VSET o1 f1 f2 tail VCP NBIAS VBP h s2 OUTB OUT GND VDDA VDDO}
set columns [wb::join_rows $rows $nets -2.0]

foreach net {VDDA VDDO GND NBIAS VSET VCELL OUT OUTB AOUT} {
    wb::column_pin $columns $net
}
foreach row [list $tail $bias $pair $mirror $cascode $sources] \
        name {tail bias pair mirror cascode sources} {
    wb::match $name {*}[dict get $row ring]
}
wb::finish eoc_comparator
