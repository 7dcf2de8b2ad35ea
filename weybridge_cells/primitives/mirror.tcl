# ------------------------------------------------------------------------------
# mirror.tcl        Common-centroid 1:N current mirrors
# ------------------------------------------------------------------------------

# Row pattern for a reference of a units and an output of b units, as a
# palindrome with one dummy at each end, so both centroids fall on the row
# centre. A palindrome holds at most one letter an odd number of times, so
# when both counts are odd both are doubled.
proc wb::mirror_pattern {a b} {
    if {$a % 2 == 1 && $b % 2 == 1 && $a + $b > 1} {
        set a [expr {2 * $a}]
        set b [expr {2 * $b}]
    }
    set middle ""
    if {$a % 2 == 1} { set middle A }
    if {$b % 2 == 1} { set middle B }
    set half_a [expr {$a / 2}]
    set half_b [expr {$b / 2}]
    set half ""
    set placed 0
    set length [expr {$half_a + $half_b}]

    # spread the reference units evenly over the half row
    for {set i 0} {$i < $length} {incr i} {
        if {$half_a > 0 && ($i + 1) * $half_a / $length > $placed} {
            append half A
            incr placed
        } else {
            append half B
        }
    }
    return X${half}${middle}[string reverse $half]X
}

# Draw a mirror with ratio output units for each reference unit. The reference
# is diode connected on net gate, the output drain is net out, and both share
# the source bus. Returns the device_row dict with the pattern added.
proc wb::centroid_mirror {device w l nf reference output gate out source body {x0 0} {y0 0}} {
    if {$reference < 1 || $output < 1} {
        error "centroid_mirror: unit counts must be at least 1"
    }
    set pattern [wb::mirror_pattern $reference $output]
    set row [wb::device_row $device $w $l $nf $pattern [list A [list $gate $gate] B [list $out $gate]] \
                 $source $body $x0 $y0]
    dict set row pattern $pattern
    return $row
}
