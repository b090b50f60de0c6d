namespace eval frame {
    variable grid 5
    variable site 460
    variable height 5440
    variable middle 2720
    variable width 0
    variable rail_half 240
    variable strip_half 85
    variable mcon_size 170
    variable mcon_first 145
    variable nwell {1305 4135}
    variable nwell_overhang 190
    variable nsdm {-190 1015}
    variable hvtp {1250 4190}
    variable nfet_width 650
    variable pfet_width 1000
    variable gap 615
}

# lower-row y positions of a rule set, from the rule table
# poly ends half the poly spacing from the rail side, so that a mirrored row beyond keeps the full spacing
proc frame::rows {mode} {
    variable nfet_width
    variable pfet_width
    variable gap
    set poly [expr {(([contact::rule poly.2 $mode] + 9) / 10) * 5}]
    set ndiff0 [expr {$poly + [contact::rule poly.8 $mode]}]
    set ndiff1 [expr {$ndiff0 + $nfet_width}]
    set cut0 [expr {$ndiff1 + [contact::rule licon.14 $mode]}]
    set cut1 [expr {$cut0 + [contact::rule licon.1 $mode]}]
    set psdm [expr {$cut1 + [contact::rule licon.9 $mode]}]
    set pdiff0 [expr {max($psdm + [contact::rule psd.5a $mode], $ndiff1 + $gap)}]
    set pdiff1 [expr {$pdiff0 + $pfet_width}]
    dict create poly $poly ndiff [list $ndiff0 $ndiff1] cut [list $cut0 $cut1] \
        psdm $psdm pdiff [list $pdiff0 $pdiff1]
}

proc frame::internal {value} {
    variable grid
    if {![string is integer -strict $value] || $value % $grid != 0} {
        error "coordinate '$value' is not on the $grid nm grid"
    }
    return [expr {$value / $grid}]
}

proc frame::box {layer x0 y0 x1 y1} {
    magic::box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
    magic::paint $layer
}

# y of the mirrored upper row
proc frame::mirror {y} {
    variable height
    return [expr {$height - $y}]
}

# paints a lower-row shape and its mirror in the upper row
proc frame::both {layer x0 y0 x1 y1} {
    box $layer $x0 $y0 $x1 $y1
    box $layer $x0 [mirror $y1] $x1 [mirror $y0]
}

# paints the mirror of a lower-row shape in the upper row only
proc frame::upper {layer x0 y0 x1 y1} {
    box $layer $x0 [mirror $y1] $x1 [mirror $y0]
}

# contact cuts of a lower-row region in one row: lower as given, upper mirrored
proc frame::cuts {row type x0 y0 x1 y1 args} {
    switch -- $row {
        lower {return [contact::paint $type $x0 $y0 $x1 $y1 {*}$args]}
        upper {return [contact::paint $type $x0 [mirror $y1] $x1 [mirror $y0] {*}$args]}
        default {error "row '$row' is neither lower nor upper"}
    }
}

# contact cuts in a lower-row region and in its mirror
proc frame::contacts {type x0 y0 x1 y1 args} {
    set lower [contact::paint $type $x0 $y0 $x1 $y1 {*}$args]
    set upper [contact::paint $type $x0 [mirror $y1] $x1 [mirror $y0] {*}$args]
    return [concat $lower $upper]
}

proc frame::rect {x0 y0 x1 y1} {
    return "[internal $x0] [internal $y0] [internal $x1] [internal $y1]"
}

# li strip under a rail from x0 to x1, with mcon on the sky130_fd_sc_hd grid
proc frame::strip {y x0 x1} {
    variable site
    variable strip_half
    variable mcon_size
    variable mcon_first
    box locali $x0 [expr {$y - $strip_half}] $x1 [expr {$y + $strip_half}]
    for {set x $mcon_first} {$x + $mcon_size <= $x1} {incr x $site} {
        if {$x >= $x0} {
            box viali $x [expr {$y - $strip_half}] [expr {$x + $mcon_size}] [expr {$y + $strip_half}]
        }
    }
}

# rails, rail li and rail mcon, wells and implants of a cell of a number of sites
# gaps: x ranges {x0 x1} kept free of li under the VPWR rail, for row crossings
proc frame::build {name sites gaps mode} {
    variable site
    variable height
    variable middle
    variable width
    variable rail_half
    variable strip_half
    variable nwell
    variable nwell_overhang
    variable nsdm
    variable hvtp

    set psdm [dict get [rows $mode] psdm]
    set psdm [list $psdm [mirror $psdm]]
    set width [expr {$sites * $site}]
    load $name
    drc off
    magic::units internal
    snap internal

    # met1 rails
    foreach y [list 0 $middle $height] {
        box metal1 0 [expr {$y - $rail_half}] $width [expr {$y + $rail_half}]
    }

    # full li strips under both VGND rails
    foreach y [list 0 $height] {
        strip $y 0 $width
    }

    # li under VPWR in pieces between the crossings
    set pieces {}
    set start 0
    foreach gap [lsort -integer -index 0 $gaps] {
        lassign $gap x0 x1
        if {$x0 > $start} {lappend pieces [list $start $x0]}
        set start $x1
    }
    if {$start < $width} {lappend pieces [list $start $width]}
    foreach piece $pieces {
        strip $middle {*}$piece
    }

    # wells
    lassign $nwell y0 y1
    box nwell -$nwell_overhang $y0 [expr {$width + $nwell_overhang}] $y1
    box pwell 0 -$strip_half $width [lindex $nsdm 1]
    box pwell 0 [mirror [lindex $nsdm 1]] $width [expr {$height + $strip_half}]

    # implants and hvtp across the whole width, written through mask hints
    lassign $nsdm y0 y1
    property MASKHINTS_NSDM "[rect 0 $y0 $width $y1] [rect 0 [mirror $y1] $width [mirror $y0]]"
    lassign $psdm y0 y1
    property MASKHINTS_PSDM [rect 0 $y0 $width $y1]
    lassign $hvtp y0 y1
    property MASKHINTS_HVTP [rect 0 $y0 $width $y1]

    # the standard-cell marker areaid.sc over the outline, as on every kit cell
    property MASKHINTS_STDCELL [rect 0 0 $width $height]

    property FIXED_BBOX [rect 0 0 $width $height]
    property LEFclass CORE
    property LEFsite twinsite
    property LEFsymmetry "X Y"
}

# a port labelled on one or more rectangles of one layer
proc frame::port {name index layer class use args} {
    foreach {x0 y0 x1 y1} $args {
        magic::box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
        magic::label $name c $layer
        magic::port make $index
        magic::port class $class
        magic::port use $use
    }
}

# supply ports from index first on, returns the next index
proc frame::supplies {first} {
    variable width
    variable height
    variable middle
    variable rail_half
    variable strip_half
    variable nwell
    set top [expr {$height - $rail_half}]
    port VGND $first metal1 bidirectional ground \
        0 -$rail_half $width $rail_half 0 $top $width [expr {$height + $rail_half}]
    port VNB [incr first] pwell bidirectional ground \
        0 0 $width $strip_half 0 [expr {$height - $strip_half}] $width $height
    port VPB [incr first] nwell bidirectional power 0 [lindex $nwell 0] $width [lindex $nwell 1]
    port VPWR [incr first] metal1 bidirectional power \
        0 [expr {$middle - $rail_half}] $width [expr {$middle + $rail_half}]
    return [incr first]
}

# rectangles of one layer in a saved .mag file, in nm
proc frame::saved {path layer} {
    variable grid
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set section ""
    set result {}
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set section $name
        } elseif {$section eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            lappend result [list [expr {$x0 * $grid}] [expr {$y0 * $grid}] [expr {$x1 * $grid}] [expr {$y1 * $grid}]]
        } elseif {$section eq $layer && [string match rect* $line]} {
            error "$path: cannot read '$line'"
        }
    }
    return $result
}

# the mcon cuts of a saved cell, each one 170 nm square, in nm
# magic stores a cut as tiles, which may split it where other planes have edges
proc frame::mcon {name} {
    variable mcon_size
    set pieces [saved $name.mag viali]
    set merged 1
    while {$merged} {
        set merged 0
        set count [llength $pieces]
        for {set i 0} {$i < $count && !$merged} {incr i} {
            lassign [lindex $pieces $i] ax0 ay0 ax1 ay1
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $pieces $j] bx0 by0 bx1 by1
                set across [expr {$ay0 == $by0 && $ay1 == $by1 && ($ax1 == $bx0 || $bx1 == $ax0)}]
                set along [expr {$ax0 == $bx0 && $ax1 == $bx1 && ($ay1 == $by0 || $by1 == $ay0)}]
                if {$across || $along} {
                    set union [list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] \
                        [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
                    set pieces [lreplace [lreplace $pieces $j $j] $i $i $union]
                    set merged 1
                    break
                }
            }
        }
    }
    foreach cut $pieces {
        lassign $cut x0 y0 x1 y1
        if {$x1 - $x0 != $mcon_size || $y1 - $y0 != $mcon_size} {
            error "$name: mcon $cut is not one $mcon_size nm square cut"
        }
    }
    return [lsort -integer -index 0 [lsort -integer -index 1 $pieces]]
}

# magic 8.3.629 leaves cut layers out of a LEF, so the router would not see the
# cell's mcon and could drop a via that merges with one; they go in as OBS
proc frame::lef_mcon {text name} {
    set rects {}
    foreach cut [mcon $name] {
        lappend rects "        RECT [join [lmap value $cut {format %.3f [expr {$value / 1000.0}]}]] ;"
    }
    if {[llength $rects] == 0} {return $text}
    set layer "      LAYER mcon ;\n[join $rects \n]\n"
    set end [string last "END $name\n" $text]
    if {$end < 0} {error "lef write gave no 'END $name'"}
    set head [string range $text 0 [expr {$end - 1}]]
    if {[string match "*\n  OBS\n*" $head] && [string match "*\n  END\n" $head]} {
        set head "[string range $head 0 end-6]$layer  END\n"
    } else {
        append head "  OBS\n$layer  END\n"
    }
    return "$head[string range $text $end end]"
}

# magic counts a diode junction on a pin as gate area too; a pin that also
# drives gates gets the junction taken out again, and a diode's own pin keeps
# both figures equal, as the kit's diode_2 does
proc frame::lef_antenna {text} {
    set lines {}
    set gate ""
    foreach line [split $text \n] {
        if {[regexp {^  PIN } $line]} {
            set gate ""
        } elseif {[regexp {^(\s+ANTENNAGATEAREA )([0-9.]+)( ;)$} $line -> head value tail]} {
            set gate [list [llength $lines] $head $value $tail]
        } elseif {$gate ne "" && [regexp {^\s+ANTENNADIFFAREA ([0-9.]+) ;$} $line -> diffusion]} {
            lassign $gate index head value tail
            if {$value - $diffusion > 0.0005} {
                lset lines $index "$head[format %.6f [expr {$value - $diffusion}]]$tail"
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}
