set mode redundant
set rows [frame::rows $mode]
lassign [dict get $rows ndiff] n0 n1
lassign [dict get $rows pdiff] p0 p1
lassign [dict get $rows cut] c0 c1
set bottom [dict get $rows poly]

foreach name {licon.1 licon.2 licon.5a licon.5c licon.8 licon.8a licon.11 li.3 li.5 ct.2 m1.2 m1.4 m1.5} {
    set rule($name) [contact::rule $name $mode]
}
set cut $rule(licon.1)
set length 150

# gates B2 B1 A1 A2 (left edges), and the left edge of each gate's pad
set gates {600 1220 1860 2470}
lassign $gates g1 g2 g3 g4
set pads {
    B2 310  lower
    B1 980  upper
    A1 1595 lower
    A2 2250 upper
}

# x of the diffusion cuts: row ends, Y of the nmos, the p node between B1 and A1, Y and VPWR of the pmos
set end0 [expr {$g1 - $rule(licon.11) - $cut}]
set end4 [expr {$g4 + $length + $rule(licon.11)}]
set drain 1530
set middle 1580
set output 900
set supply 2155

frame::build twinsite__a22oi_2 7 {{945 1475}} $mode

# diffusion; the n ends hold the one-direction enclosure in x, the p ends have it in y
frame::both ndiff [expr {$end0 - $rule(licon.5c)}] $n0 [expr {$end4 + $cut + $rule(licon.5c)}] $n1
frame::both pdiff [expr {$end0 - $rule(licon.5a)}] $p0 [expr {$end4 + $cut + $rule(licon.5a)}] $p1

# one poly line per input through both rows
foreach x $gates {
    frame::box poly $x $bottom [expr {$x + $length}] [frame::mirror $bottom]
    frame::both pfethvt $x $p0 [expr {$x + $length}] $p1
}

# gate pads, two cuts side by side in the n to p gap
set padwidth [expr {2 * $rule(licon.8) + 2 * $cut + $rule(licon.2)}]
set pady0 [expr {$c0 - $rule(licon.8a)}]
set pady1 [expr {$c1 + $rule(licon.8a)}]
foreach {pin x row} $pads {
    set y0 $pady0
    set y1 $pady1
    set liy0 $c0
    set liy1 $c1
    if {$row eq "upper"} {
        lassign [list [frame::mirror $pady1] [frame::mirror $pady0]] y0 y1
        lassign [list [frame::mirror $c1] [frame::mirror $c0]] liy0 liy1
    }
    set x1 [expr {$x + $padwidth}]
    frame::box poly $x $y0 $x1 $y1
    set li0 [expr {$x + $rule(licon.8) - $rule(li.5)}]
    set li1 [expr {$x1 - $rule(licon.8) + $rule(li.5)}]
    frame::box locali $li0 $liy0 $li1 $liy1
    contact::paint pc $x $y0 $x1 $y1 -mode $mode -enc [list $rule(licon.8) $rule(licon.8a)]
    set pin_rect($pin) [list $li0 $liy0 $li1 $liy1]
}

# nmos: VGND | B2 | n | B1 | Y | A1 | n | A2 | VGND
set enc [list $rule(licon.5c) $rule(licon.5a)]
foreach x [list $end0 $drain $end4] {
    frame::contacts ndc [expr {$x - $rule(licon.5c)}] $n0 [expr {$x + $cut + $rule(licon.5c)}] $n1 -mode $mode -enc $enc
}
set ntop [expr {$n1 - ($n1 - $n0 - 2 * $cut - $rule(licon.2)) / 2}]
set nbottom [expr {$n0 + ($n1 - $n0 - 2 * $cut - $rule(licon.2)) / 2}]
foreach x [list $end0 $end4] {
    frame::both locali [expr {$x - $rule(li.5)}] -$frame::strip_half [expr {$x + $cut + $rule(li.5)}] $ntop
}
frame::both locali 805 $nbottom [expr {$drain + $cut + $rule(li.5)}] $ntop

# pmos: p | B2 | Y | B1 | p | A1 | VPWR | A2 | p
# the p node is strapped on li along the bottom of the diffusion, Y and VPWR are contacted above it
set strap0 [expr {$p0 + $rule(licon.5c)}]
set strap1 [expr {$strap0 + $cut}]
set column [expr {$strap0 + 2 * $cut + $rule(licon.2) + $rule(li.5)}]
set enc [list $rule(licon.5a) $rule(licon.5c)]
foreach x [list $end0 $middle $end4] {
    frame::contacts pdc [expr {$x - $rule(licon.5a)}] $p0 [expr {$x + $cut + $rule(licon.5a)}] \
        [expr {$strap0 + 2 * $cut + $rule(licon.2) + $rule(licon.5c)}] -mode $mode -enc $enc
    frame::both locali $x $strap0 [expr {$x + $cut}] $column
}
frame::both locali [expr {$end0 - $rule(li.5)}] $strap0 [expr {$end4 + $cut + $rule(li.5)}] $strap1

set upper0 [expr {$strap1 + $rule(li.3)}]
set enc [list $rule(licon.5c) $rule(licon.5a)]
foreach x [list $output $supply] {
    frame::contacts pdc [expr {$x - $rule(licon.5c)}] [expr {$upper0 - $rule(licon.5a)}] \
        [expr {$x + $cut + $rule(licon.5c)}] $p1 -mode $mode -enc $enc
}
set uppertop [expr {$p1 - $rule(licon.5a)}]
frame::both locali [expr {$end0 + $cut + $rule(li.3)}] $upper0 [expr {$middle - $rule(li.3)}] $uppertop
frame::both locali [expr {$supply - $rule(li.5)}] $upper0 [expr {$supply + $cut + $rule(li.5)}] $frame::middle

# Y crosses under VPWR into the upper row
frame::box locali 1125 $uppertop 1295 [frame::mirror $uppertop]

# Y joins nmos and pmos of each row on met1
set pad [list [expr {2 * $rule(m1.5) + 2 * $cut + $rule(ct.2)}] [expr {2 * $rule(m1.4) + $cut}]]
set metal0 735
set metal1 [expr {$metal0 + [lindex $pad 0]}]
set low [expr {($n0 + $n1) / 2 - [lindex $pad 1] / 2}]
set high [expr {$frame::middle - $frame::rail_half - $rule(m1.2) - [lindex $pad 1]}]
foreach y [list $low $high] {
    set y1 [expr {$y + [lindex $pad 1]}]
    frame::contacts mcon $metal0 $y $metal1 $y1 -mode $mode -enc [list $rule(m1.5) $rule(m1.4)]
    frame::both metal1 $metal0 $y $metal1 $y1
}
frame::both metal1 930 $low 1230 [expr {$high + [lindex $pad 1]}]

# ports in the kit's order
frame::port A1 1 locali input signal {*}$pin_rect(A1)
frame::port A2 2 locali input signal {*}$pin_rect(A2)
frame::port B1 3 locali input signal {*}$pin_rect(B1)
frame::port B2 4 locali input signal {*}$pin_rect(B2)
frame::port Y [frame::supplies 5] locali output signal 805 $nbottom [expr {$drain + $cut + $rule(li.5)}] $ntop
