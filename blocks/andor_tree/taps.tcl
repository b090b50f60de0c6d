# the platform's tapcell fills only the unithd rows, so the twinsite rows get
# the library's tap here, at the platform's tap distance
set block [ord::get_db_block]
set tap_name twinsite__tapvpwrvgnd_2
set tap_distance 14.0

set master [[ord::get_db] findMaster $tap_name]
if {$master eq "NULL"} {
    error "taps: no master $tap_name"
}
set bound [expr {int(round($tap_distance * [$block getDbUnitsPerMicron]))}]
set width [$master getWidth]

# placed instances, the kit taps among them
set obstacles {}
foreach inst [$block getInsts] {
    if {[$inst isPlaced]} {
        set box [$inst getBBox]
        lappend obstacles [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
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

set rows 0
set taps 0
foreach row [$block getRows] {
    set site [$row getSite]
    if {[$site getName] ne "twinsite"} continue
    incr rows
    set row_name [$row getName]
    set spacing [$row getSpacing]
    set height [$site getHeight]
    lassign [$row getOrigin] start y
    set end [[$row getBBox] xMax]
    if {$width % $spacing != 0 || [$master getHeight] != $height} {
        error "taps: $tap_name does not fit the sites of $row_name"
    }

    # each step leaves one tap width of the bound for the shift past a kit tap
    set step [expr {($bound / $spacing - $width / $spacing) * $spacing}]
    set previous $start
    set x $start
    set number 0
    while {1} {
        while {$x + $width <= $end && ![tap_clear $x $y $width $height $obstacles]} {
            incr x $spacing
        }
        if {$x + $width > $end || $x - $previous > $bound} {
            error [format "taps: no room for a tap in %s within %.2f um of x = %.2f um" \
                $row_name $tap_distance [expr {double($previous) / [$block getDbUnitsPerMicron]}]]
        }

        set inst [odb::dbInst_create $block $master TAP_TWINSITE_${row_name}_$number]
        if {$inst eq "NULL"} {
            error "taps: cannot create TAP_TWINSITE_${row_name}_$number"
        }
        $inst setOrient [$row getOrient]
        $inst setLocation $x $y
        $inst setPlacementStatus FIRM
        lappend obstacles [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
        incr number
        incr taps

        set previous $x
        if {$end - $x <= $bound} break
        incr x $step
    }
}

if {$rows == 0} {
    error "taps: the block has no twinsite row"
}
puts "taps: $taps $tap_name in $rows twinsite rows"
