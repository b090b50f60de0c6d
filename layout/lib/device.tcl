namespace eval device {
    variable length 150
    # magic grows npc 0.1 um round every poly cut when it writes GDS
    variable npc_grow 100
}

# the frame rows, the rule table and the gate pitches of a mode, set in the
# cell script that calls it: rule(), n0 n1 p0 p1 c0 c1, cut, length, pitch
# (contacted), reach (line edge to the outer edge of an n end contact) and side
# (half of difftap.3, the least distance of diffusion from a cell side)
proc device::context {mode} {
    variable length
    upvar 1 rule rule n0 n0 n1 n1 p0 p0 p1 p1 c0 c0 c1 c1 cut cut length line pitch pitch reach reach side side
    array set rule [rules $mode]
    set rows [frame::rows $mode]
    lassign [dict get $rows ndiff] n0 n1
    lassign [dict get $rows pdiff] p0 p1
    lassign [dict get $rows cut] c0 c1
    set cut $rule(licon.1)
    set line $length
    set pitch [expr {$length + 2 * $rule(licon.11) + $cut}]
    set reach [expr {$rule(licon.11) + $cut + $rule(licon.5c)}]
    set side [expr {$rule(difftap.3) / 2}]
}

# sites that a placement needs, with right the edge of its last diffusion, and
# the placement centred in them; returns {sites placed}
proc device::fit {placed mode right} {
    set need [reach $placed $mode $right]
    set sites [expr {($need + $frame::site - 1) / $frame::site}]
    set slack [expr {$sites * $frame::site - $need}]
    set dx [expr {$slack / 2 - ($slack / 2) % $frame::grid}]
    list $sites [shift $placed $dx]
}

# every rule of the table at a mode, as name value pairs for array set
proc device::rules {mode} {
    if {[array size contact::rules] == 0} contact::load
    set result {}
    foreach key [array names contact::rules *,min] {
        set name [lindex [split $key ,] 0]
        lappend result $name [contact::rule $name $mode]
    }
    return $result
}

# width of a gate pad with two cuts side by side
proc device::padwidth {mode} {
    expr {2 * [contact::rule licon.8 $mode] + 2 * [contact::rule licon.1 $mode] + [contact::rule licon.2 $mode]}
}

# least x of a pad's left edge, so that its npc keeps npc.2 from the cell side
# where a kit cell draws npc up to its own side
proc device::padside {mode} {
    variable npc_grow
    expr {[contact::rule npc.2 $mode] + $npc_grow - [contact::rule licon.8 $mode]}
}

# least horizontal distance between the ends of a lower-row and an upper-row
# line that face each other across VPWR
proc device::facing {mode} {
    set rows [frame::rows $mode]
    set end [expr {[lindex [dict get $rows pdiff] 1] + [contact::rule poly.8 $mode]}]
    set apart [expr {2 * ($frame::middle - $end)}]
    set space [contact::rule poly.2 $mode]
    if {$apart >= $space} {return 0}
    set dx [expr {sqrt($space * $space - $apart * $apart)}]
    expr {int(ceil($dx / $frame::grid)) * $frame::grid}
}

# places gate lines left to right at their least positions
# lines: {name pitch lower upper}, pitch the least distance from the previous
# line of the same row, lower and upper one of pad, line, under or none for the
# n to p gap of each row; under puts the line beneath the pad of the line before
# it in that gap, which widens to hold it
# returns name -> {x pad row width}, pad the left edge of the line's pad, row its
# gap and width the pad's width
proc device::place {lines mode start} {
    variable length
    set space [contact::rule poly.2 $mode]
    set padwidth [padwidth $mode]
    set padside [padside $mode]
    set facing [facing $mode]
    # pad li1 reaches li.5 past the cuts, so two pads side by side keep li.3 between their li1
    set padspace [expr {max($space, [contact::rule li.3 $mode] + 2 * ([contact::rule li.5 $mode] - [contact::rule licon.8 $mode]))}]
    array set right {lower -100000 upper -100000 lower_end -100000 upper_end -100000}
    array set kind {lower "" upper ""}
    array set previous {lower "" upper ""}
    array set owner {lower "" upper ""}
    set result [dict create]
    foreach line $lines {
        lassign $line name pitch lower upper
        set x $start
        foreach row {lower upper} item [list $lower $upper] {
            if {$item ne "none" && $previous($row) ne ""} {
                set x [expr {max($x, $previous($row) + $pitch)}]
            }
        }
        set padleft ""
        set padrow ""
        foreach row {lower upper} item [list $lower $upper] {
            switch -- $item {
                line {set x [expr {max($x, $right($row) + $space)}]}
                pad {
                    if {$padrow ne ""} {error "line $name has a pad in both gaps"}
                    set gap [expr {$kind($row) eq "pad" ? $padspace : $space}]
                    set padleft [expr {max($right($row) + $gap, $padside)}]
                    set padrow $row
                    set x [expr {max($x, $padleft)}]
                }
                under {
                    if {$kind($row) ne "pad"} {error "line $name has no pad before it in the $row gap"}
                }
                none {}
                default {error "line $name: '$item' is neither pad, line, under nor none"}
            }
        }
        # a line of one row ends in the middle, facing the lines of the other row
        if {$lower eq "none" && $upper ne "none"} {
            set x [expr {max($x, $right(lower_end) + $facing)}]
        } elseif {$upper eq "none" && $lower ne "none"} {
            set x [expr {max($x, $right(upper_end) + $facing)}]
        } elseif {$upper eq "none"} {
            error "line $name reaches neither row"
        }
        if {$padrow ne ""} {
            set padleft [expr {max($padleft, $x + $length - $padwidth)}]
        }
        dict set result $name [list $x $padleft $padrow [expr {$padrow eq "" ? "" : $padwidth}]]
        foreach row {lower upper} item [list $lower $upper] {
            switch -- $item {
                line {set right($row) [expr {$x + $length}]}
                pad {
                    set right($row) [expr {$padleft + $padwidth}]
                    set owner($row) $name
                }
                under {
                    lassign [dict get $result $owner($row)] ox oleft orow
                    set right($row) [expr {max($right($row), $x + $length)}]
                    set oleft [expr {max($oleft, min($ox, $right($row) - $padwidth))}]
                    dict set result $owner($row) [list $ox $oleft $orow [expr {$right($row) - $oleft}]]
                }
            }
            if {$item ni {none under}} {set kind($row) $item}
        }
        if {$lower eq "none"} {set right(upper_end) [expr {$x + $length}]}
        if {$upper eq "none"} {set right(lower_end) [expr {$x + $length}]}
        foreach row {lower upper} item [list $lower $upper] {
            if {$item ne "none"} {set previous($row) $x}
        }
    }
    return $result
}

# right edge that a placement needs, counting pads and the last line's reach
proc device::reach {placed mode last} {
    variable length
    set edge $last
    dict for {name place} $placed {
        lassign $place x padleft padrow width
        if {$padleft ne ""} {
            set edge [expr {max($edge, $padleft + $width + [padside $mode])}]
        }
    }
    return $edge
}

# x of each line of a placement, as name value pairs for array set
proc device::gates {placed} {
    set result {}
    dict for {name place} $placed {
        lappend result $name [lindex $place 0]
    }
    return $result
}

# moves a placement right by dx
proc device::shift {placed dx} {
    set result [dict create]
    dict for {name place} $placed {
        lassign $place x padleft padrow width
        if {$padleft ne ""} {set padleft [expr {$padleft + $dx}]}
        dict set result $name [list [expr {$x + $dx}] $padleft $padrow $width]
    }
    return $result
}

# a gate line through the rows it names (both, lower or upper), with the
# pfethvt type over the p diffusion of the rows that pmos names (default: rows)
proc device::line {x rows mode {pmos ""}} {
    if {$pmos eq ""} {set pmos $rows}
    variable length
    set layout [frame::rows $mode]
    set bottom [dict get $layout poly]
    lassign [dict get $layout pdiff] p0 p1
    set end [expr {$p1 + [contact::rule poly.8 $mode]}]
    set x1 [expr {$x + $length}]
    switch -- $rows {
        both {frame::box poly $x $bottom $x1 [frame::mirror $bottom]}
        lower {frame::box poly $x $bottom $x1 $end}
        upper {frame::box poly $x [frame::mirror $end] $x1 [frame::mirror $bottom]}
        default {error "rows '$rows' is neither both, lower nor upper"}
    }
    if {$pmos in {both lower}} {frame::box pfethvt $x $p0 $x1 $p1}
    if {$pmos in {both upper}} {frame::upper pfethvt $x $p0 $x1 $p1}
    if {$pmos ni {both lower upper none}} {error "pmos '$pmos' is neither both, lower, upper nor none"}
}

# a gate pad with two cuts side by side in the n to p gap of a row
# returns the li1 over it, which reaches li.5 past the cuts in x
proc device::pad {x row mode {width ""}} {
    if {$width eq ""} {set width [padwidth $mode]}
    set layout [frame::rows $mode]
    lassign [dict get $layout cut] c0 c1
    set enclosure [contact::rule licon.8 $mode]
    set adjacent [contact::rule licon.8a $mode]
    set overhang [contact::rule li.5 $mode]
    set x1 [expr {$x + $width}]
    set y0 [expr {$c0 - $adjacent}]
    set y1 [expr {$c1 + $adjacent}]
    set li [list [expr {$x + $enclosure - $overhang}] $c0 [expr {$x1 - $enclosure + $overhang}] $c1]
    if {$row eq "upper"} {
        lassign [list [frame::mirror $y1] [frame::mirror $y0]] y0 y1
        lset li 1 [frame::mirror $c1]
        lset li 3 [frame::mirror $c0]
    } elseif {$row ne "lower"} {
        error "row '$row' is neither lower nor upper"
    }
    frame::box poly $x $y0 $x1 $y1
    frame::box locali {*}$li
    contact::paint pc $x $y0 $x1 $y1 -mode $mode -enc [list $enclosure $adjacent]
    return $li
}

# x of a contact between the lines at a and b, centred and on the grid
proc device::between {a b mode} {
    variable length
    set cut [contact::rule licon.1 $mode]
    set x [expr {($a + $length + $b - $cut) / 2}]
    expr {$x - $x % $frame::grid}
}

# x of a li column width wide that passes a gap between the li of two pads,
# left the right edge of one and right the left edge of the other, as near to
# x as the room allows
proc device::passage {left right x width mode} {
    set space [contact::rule li.3 $mode]
    set x0 [expr {$left + $space}]
    set x1 [expr {$right - $space - $width}]
    if {$x1 < $x0} {
        error "pads ending at $left and starting at $right leave no room for a li column $width wide"
    }
    expr {min(max($x, $x0), $x1)}
}

# li1 from a lower-row y up through a gap in the VPWR strip to its mirror
# the gap that frame::build must keep free of strip li is {x0 - li.3, x1 + li.3}
proc device::crossing {x0 x1 y mode} {
    frame::box locali $x0 $y $x1 [frame::mirror $y]
}

proc device::crossgap {x0 x1 mode} {
    set space [contact::rule li.3 $mode]
    list [expr {$x0 - $space}] [expr {$x1 + $space}]
}

# width of an antenna diode with its two cuts stacked in y
proc device::diodewidth {mode} {
    expr {[contact::rule licon.1 $mode] + 2 * [contact::rule licon.5a $mode]}
}

# an N+ diode in the substrate part of a row, left edge at x, drawn as in
# twinsite__diode_2 from half of difftap.3 above the row boundary to nsd.5a
# under the nsdm band; returns the li over its cuts, which keeps li.3 from the
# VGND strip
proc device::diode {x row mode} {
    set x1 [expr {$x + [diodewidth $mode]}]
    set y0 [expr {[contact::rule difftap.3 $mode] / 2}]
    set y1 [expr {min([lindex $frame::nwell 0] - [contact::rule difftap.9 $mode], \
        [lindex $frame::nsdm 1] - [contact::rule nsd.5a $mode])}]
    set floor [expr {$frame::strip_half + [contact::rule li.3 $mode] - [contact::rule licon.5c $mode]}]
    set enclosure [list [contact::rule licon.5a $mode] [contact::rule licon.5c $mode]]
    switch -- $row {
        lower {frame::box ndiode $x $y0 $x1 $y1}
        upper {frame::upper ndiode $x $y0 $x1 $y1}
        default {error "row '$row' is neither lower nor upper"}
    }
    set cuts [frame::cuts $row ndiodec $x [expr {max($y0, $floor)}] $x1 $y1 -mode $mode -enc $enclosure]
    set overhang [contact::rule li.5 $mode]
    set li [list [expr {[tcl::mathfunc::min {*}[lmap cut $cuts {lindex $cut 0}]] - $overhang}] \
        [tcl::mathfunc::min {*}[lmap cut $cuts {lindex $cut 1}]] \
        [expr {[tcl::mathfunc::max {*}[lmap cut $cuts {lindex $cut 2}]] + $overhang}] \
        [tcl::mathfunc::max {*}[lmap cut $cuts {lindex $cut 3}]]]
    frame::box locali {*}$li
    return $li
}

# li from the li over a diode to the li of a pad in the gap of the same row:
# a column over the diode to the pad's far edge and a band across at its height
proc device::tie {diode pad} {
    lassign $diode dx0 dy0 dx1 dy1
    lassign $pad px0 py0 px1 py1
    if {$py0 >= $dy1} {
        frame::box locali $dx0 $dy1 $dx1 $py1
    } elseif {$py1 <= $dy0} {
        frame::box locali $dx0 $py0 $dx1 $dy0
    } else {
        error "pad li $pad overlaps the diode li $diode in y"
    }
    frame::box locali [expr {min($dx0, $px0)}] $py0 [expr {max($dx1, $px1)}] $py1
}
