# the platform's tapcell fills only the single rows; a twinsite cell lies in
# the wells of both single rows under its double row, so the library's tap
# goes only where the kit taps of either single row are out of reach
set block [ord::get_db_block]
set tap_name twinsite__tapvpwrvgnd_2
set tap_distance 14.0

set master [[ord::get_db] findMaster $tap_name]
if {$master eq "NULL"} {
    error "taps: no master $tap_name"
}
if {![info exists ::env(TAP_CELL_NAME)] || $::env(TAP_CELL_NAME) eq ""} {
    error "taps: TAP_CELL_NAME does not name the platform's tap"
}
set kit_name $::env(TAP_CELL_NAME)
if {[[ord::get_db] findMaster $kit_name] eq "NULL"} {
    error "taps: no master $kit_name"
}
set bound [expr {int(round($tap_distance * [$block getDbUnitsPerMicron]))}]
set width [$master getWidth]

# placed instances, the kit taps among them
set obstacles {}
set kit_taps {}
foreach inst [$block getInsts] {
    if {![$inst isPlaced]} continue
    set box [$inst getBBox]
    set corners [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
    lappend obstacles $corners
    if {[[$inst getMaster] getName] eq $kit_name} {
        lappend kit_taps $corners
    }
}

proc tap_clear {x y width height obstacles} {
    foreach box $obstacles {
        lassign $box left bottom right top
        if {$left < $x + $width && $x < $right && $bottom < $y + $height && $y < $top} {
            return 0
        }
    }
    return 1
}

proc merge_spans {spans} {
    set merged {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span low high
        if {[llength $merged] && $low <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $high)}]
        } else {
            lappend merged [list $low $high]
        }
    }
    return $merged
}

proc intersect_spans {first second} {
    set common {}
    foreach a $first {
        foreach b $second {
            set low [expr {max([lindex $a 0], [lindex $b 0])}]
            set high [expr {min([lindex $a 1], [lindex $b 1])}]
            if {$low <= $high} {
                lappend common [list $low $high]
            }
        }
    }
    return [merge_spans $common]
}

# spans of a double row in reach of kit taps in all its single rows; a kit
# tap reaches no farther than its own single row, where the wells end
proc kit_reach {block double kit_taps bound} {
    set box [$double getBBox]
    set bottom [$box yMin]
    set top [$box yMax]
    set levels [dict create]
    foreach row [$block getRows] {
        if {[[$row getSite] getName] eq "twinsite"} continue
        set single [$row getBBox]
        if {[$single yMin] < $bottom || [$single yMax] > $top} continue
        dict lappend levels [list [$single yMin] [$single yMax]] [list [$single xMin] [$single xMax]]
    }

    # single rows that leave part of the height open tie none of it
    set reach_top $bottom
    foreach level [lsort -integer -index 0 [dict keys $levels]] {
        if {[lindex $level 0] != $reach_top} {
            return {}
        }
        set reach_top [lindex $level 1]
    }
    if {$reach_top != $top} {
        return {}
    }

    set covered {}
    set first 1
    dict for {level rows} $levels {
        lassign $level low high
        set spans {}
        foreach tap $kit_taps {
            lassign $tap left tap_bottom right tap_top
            if {$tap_bottom < $low || $tap_top > $high} continue
            foreach row $rows {
                lassign $row row_left row_right
                if {$left >= $row_left && $right <= $row_right} {
                    lappend spans [list [expr {max($left - $bound, $row_left)}] [expr {min($right + $bound, $row_right)}]]
                }
            }
        }
        set spans [merge_spans $spans]
        if {$first} {
            set covered $spans
            set first 0
        } else {
            set covered [intersect_spans $covered $spans]
        }
    }
    return $covered
}

proc place_tap {block master row number x obstacles_name} {
    upvar $obstacles_name obstacles
    set name TAP_TWINSITE_[$row getName]_$number
    set inst [odb::dbInst_create $block $master $name]
    if {$inst eq "NULL"} {
        error "taps: cannot create $name"
    }
    set y [lindex [$row getOrigin] 1]
    $inst setOrient [$row getOrient]
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    lappend obstacles [list $x $y [expr {$x + [$master getWidth]}] [expr {$y + [$master getHeight]}]]
}

set doubles {}
foreach row [$block getRows] {
    if {[[$row getSite] getName] eq "twinsite"} {
        lappend doubles $row
    }
}
if {![llength $doubles]} {
    error "taps: the block has no twinsite row"
}

set taps 0
set units [$block getDbUnitsPerMicron]
foreach row $doubles {
    set row_name [$row getName]
    set spacing [$row getSpacing]
    set height [[$row getSite] getHeight]
    lassign [$row getOrigin] start y
    set end [[$row getBBox] xMax]
    if {$width % $spacing != 0 || [$master getHeight] != $height} {
        error "taps: $tap_name does not fit the sites of $row_name"
    }

    # open stretches
    set gaps {}
    set from $start
    foreach span [kit_reach $block $row $kit_taps $bound] {
        lassign $span low high
        if {$low > $from && $from < $end} {
            lappend gaps [list $from [expr {min($low, $end)}]]
        }
        set from [expr {max($from, $high)}]
    }
    if {$from < $end} {
        lappend gaps [list $from $end]
    }

    # from the left, each tap on the rightmost free site that still reaches
    # the first open point, so that it covers the most of the stretch
    set number 0
    set reached $start
    foreach gap $gaps {
        lassign $gap point gap_end
        if {$reached >= $gap_end} continue
        if {$reached > $point} {
            set point $reached
        }
        while {$point < $gap_end} {
            set x [expr {$start + min(($point + $bound - $start) / $spacing, ($end - $width - $start) / $spacing) * $spacing}]
            while {$x >= $start && $x + $width + $bound > $point && ![tap_clear $x $y $width $height $obstacles]} {
                incr x -$spacing
            }
            if {$x < $start || $x + $width + $bound <= $point} {
                error [format "taps: no room for a tap in %s within %.2f um of x = %.3f um" \
                    $row_name $tap_distance [expr {double($point) / $units}]]
            }
            place_tap $block $master $row $number $x obstacles
            incr number
            incr taps
            set point [expr {$x + $width + $bound}]
            set reached $point
        }
    }
}

# one tap at least, because the routed check needs every row cell in the block
if {$taps == 0} {
    set placed 0
    set order {}
    foreach row $doubles {
        lappend order [list {*}[lreverse [$row getOrigin]] $row]
    }
    foreach entry [lsort -integer -index 0 [lsort -integer -index 1 $order]] {
        set row [lindex $entry 2]
        lassign [$row getOrigin] x y
        set end [[$row getBBox] xMax]
        set height [[$row getSite] getHeight]
        while {$x + $width <= $end && ![tap_clear $x $y $width $height $obstacles]} {
            incr x [$row getSpacing]
        }
        if {$x + $width <= $end} {
            place_tap $block $master $row 0 $x obstacles
            set placed 1
            break
        }
    }
    if {!$placed} {
        error "taps: no room for a tap in any twinsite row"
    }
    incr taps
}
puts "taps: $taps $tap_name in [llength $doubles] twinsite rows beside [llength $kit_taps] $kit_name"
