set mode redundant
device::context $mode

# the A stack and A pull-ups in the lower row; the B stack, B pull-ups and
# both inverter fingers in the upper row, whose p diffusion breaks between B2
# and INV because the B pull-up pair ends on Z. The VPWR contact after the
# break lies above the Z strap, so it takes licon.5c in x
set break [expr {$length + $rule(licon.11) + $cut + $rule(licon.5a) + $rule(difftap.3) \
    + $rule(licon.5c) + $cut + $rule(licon.11)}]
set placed [device::place [list \
    [list B1 $pitch none pad] \
    [list A1 $pitch pad none] \
    [list B2 $pitch none pad] \
    [list A2 $pitch pad none] \
    [list A3 $pitch pad none] \
    [list INV $break none pad] \
    [list INVB $pitch none under]] $mode [expr {$side + $reach}]]
set right [expr {[lindex [dict get $placed INVB] 0] + $length + $reach + $side}]
lassign [device::fit $placed $mode $right] sites placed
array set gate [device::gates $placed]
set width [expr {$sites * $frame::site}]

# x of the diffusion cuts, lower row: n Z | A1 | n1 | A2 | n2 | A3 | VGND,
# p m | A1 | VPWR | A2 | m | A3 | VPWR
set zend [expr {$gate(A1) - $rule(licon.11) - $cut}]
set aend [expr {$gate(A3) + $length + $rule(licon.11)}]
set supply [device::between $gate(A1) $gate(A2) $mode]
set node [device::between $gate(A2) $gate(A3) $mode]

# upper row: n Z | B1 | nb | B2 | VGND | INV | X | INVB | VGND,
# p Z | B1 | m | B2 | Z, then VPWR | INV | X | INVB | VPWR
set uleft [expr {$gate(B1) - $rule(licon.11) - $cut}]
set zright [expr {$gate(B2) + $length + $rule(licon.11)}]
set ground [device::between $gate(B2) $gate(INV) $mode]
set vleft [expr {$gate(INV) - $rule(licon.11) - $cut}]
set output [device::between $gate(INV) $gate(INVB) $mode]

# m crosses VPWR in one column, licon.11 right of B1 in the upper row and over
# A1 in the lower row, where it runs down to the strap
set m [expr {$gate(B1) + $length + $rule(licon.11)}]
if {$m + $cut + $rule(licon.11) > $gate(B2)} {error "the upper m contact does not fit between B1 and B2"}
if {$m + $cut + $rule(li.3) > $supply - $rule(li.5)} {error "the m column meets the VPWR column between A1 and A2"}

# Z crosses VPWR at the left side, li.3 from it, and joins the upper left Z contact
set zcross [list $rule(li.3) [expr {$rule(li.3) + $rule(li.1)}]]

frame::build twinsite__a32o_aoi_2 $sites [list [list \
    [lindex [device::crossgap {*}$zcross $mode] 0] \
    [lindex [device::crossgap $m [expr {$m + $cut}] $mode] 1]]] $mode

# the strap along the gap side of the p diffusion, and the contacts above it
set strap0 [expr {$p0 + $rule(licon.5c)}]
set strap1 [expr {$strap0 + $cut}]
set column [expr {$strap0 + 2 * $cut + $rule(licon.2) + $rule(li.5)}]
set upper0 [expr {$strap1 + $rule(li.3)}]
set stacked [expr {$strap0 + 2 * $cut + $rule(licon.2) + $rule(licon.5c)}]

# the right end of the upper row moves out so that its VGND li keeps li.3 from the Z pad li
lassign [dict get $placed INV] line padleft padrow padwidth
set padli [expr {$padleft + $padwidth - $rule(licon.8) + $rule(li.5)}]
set ntop [expr {$n1 - ($n1 - $n0 - 2 * $cut - $rule(licon.2)) / 2}]
set rise [expr {$c0 - $ntop - $rule(li.5)}]
set ujog [expr {$rise >= $rule(li.3) ? 0 : int(ceil(sqrt($rule(li.3) ** 2 - $rise ** 2)))}]
set uend [expr {max($gate(INVB) + $length + $rule(licon.11), $padli + $ujog)}]
set uend [expr {($uend + $frame::grid - 1) / $frame::grid * $frame::grid}]
if {$uend + $cut + $rule(licon.5c) + $side > $width} {error "the upper right end at $uend does not fit the sites"}

# diffusion
frame::box ndiff [expr {$zend - $rule(licon.5c)}] $n0 [expr {$aend + $cut + $rule(licon.5c)}] $n1
frame::box pdiff [expr {$zend - $rule(licon.5a)}] $p0 [expr {$aend + $cut + $rule(licon.5a)}] $p1
frame::upper ndiff [expr {$uleft - $rule(licon.5c)}] $n0 [expr {$uend + $cut + $rule(licon.5c)}] $n1
frame::upper pdiff [expr {$uleft - $rule(licon.5a)}] $p0 [expr {$zright + $cut + $rule(licon.5a)}] $p1
frame::upper pdiff [expr {$vleft - $rule(licon.5c)}] $p0 [expr {$uend + $cut + $rule(licon.5a)}] $p1

# gate lines and pads
foreach name {A1 A2 A3} {
    device::line $gate($name) lower $mode
}
foreach name {B1 B2 INV INVB} {
    device::line $gate($name) upper $mode
}
foreach name {A1 A2 A3 B1 B2 INV} {
    lassign [dict get $placed $name] line padleft padrow padwidth
    set pin_rect($name) [device::pad $padleft $padrow $mode $padwidth]
}

# n contacts, two cuts stacked
set enc [list $rule(licon.5c) $rule(licon.5a)]
foreach x [list $zend $aend] {
    frame::cuts lower ndc [expr {$x - $rule(licon.5c)}] $n0 [expr {$x + $cut + $rule(licon.5c)}] $n1 -mode $mode -enc $enc
}
foreach x [list $uleft $ground $output $uend] {
    frame::cuts upper ndc [expr {$x - $rule(licon.5c)}] $n0 [expr {$x + $cut + $rule(licon.5c)}] $n1 -mode $mode -enc $enc
}
set ntop [expr {$n1 - ($n1 - $n0 - 2 * $cut - $rule(licon.2)) / 2}]
set nbottom [expr {$n0 + ($n1 - $n0 - 2 * $cut - $rule(licon.2)) / 2}]

# n li: VGND columns to the rail strips, Z and X wide enough for two mcon side by side
set long [expr {2 * $rule(m1.5) + 2 * $cut + $rule(ct.2)}]
set flat [expr {2 * $rule(m1.4) + $cut}]
set edge [expr {($rule(m1.2) + 9) / 10 * 5}]
frame::box locali [expr {$aend - $rule(li.5)}] -$frame::strip_half [expr {$aend + $cut + $rule(li.5)}] $ntop
frame::upper locali [expr {$ground - $rule(li.5)}] -$frame::strip_half [expr {$ground + $cut + $rule(li.5)}] $ntop
frame::upper locali $uend -$frame::strip_half [expr {$uend + $cut}] [expr {$ntop + $rule(li.5)}]
set zli [list [expr {$edge + $rule(m1.5)}] $nbottom [expr {$zend + $cut + $rule(li.5)}] $ntop]
frame::box locali {*}$zli
frame::upper locali [expr {$edge + $rule(m1.5)}] $nbottom [expr {max($uleft + $cut + $rule(li.5), $edge + $long - $rule(m1.5))}] $ntop
set xright [expr {$uend - $rule(li.3)}]
set xn [list [expr {$xright - $long + 2 * $rule(m1.5)}] $nbottom $xright $ntop]
if {[lindex $xn 0] > $output - $rule(li.5) || $xright < $output + $cut + $rule(li.5)} {
    error "the X li over the n contact does not enclose its cuts"
}
frame::upper locali {*}$xn

# lower p: the m strap from the left end to the m contact between A2 and A3,
# VPWR contacted above it between A1 and A2 and at the right end over the full height
set enc [list $rule(licon.5a) $rule(licon.5c)]
foreach x [list $zend $node] {
    frame::cuts lower pdc [expr {$x - $rule(licon.5a)}] $p0 [expr {$x + $cut + $rule(licon.5a)}] $stacked -mode $mode -enc $enc
    frame::box locali $x $strap0 [expr {$x + $cut}] $column
}
frame::box locali [expr {$zend - $rule(li.5)}] $strap0 [expr {$node + $cut + $rule(li.5)}] $strap1
frame::cuts lower pdc [expr {$supply - $rule(licon.5c)}] [expr {$upper0 - $rule(licon.5a)}] \
    [expr {$supply + $cut + $rule(licon.5c)}] $p1 -mode $mode -enc [list $rule(licon.5c) $rule(licon.5a)]
frame::box locali [expr {$supply - $rule(li.5)}] $upper0 [expr {$supply + $cut + $rule(li.5)}] $frame::middle
set cuts [frame::cuts lower pdc [expr {$aend - $rule(licon.5a)}] $p0 [expr {$aend + $cut + $rule(licon.5a)}] $p1 \
    -mode $mode -enc $enc]
set bottom [expr {[tcl::mathfunc::min {*}[lmap item $cuts {lindex $item 1}]] - $rule(li.5)}]
frame::box locali $aend $bottom [expr {$aend + $cut}] $frame::middle

# upper p: the Z strap from the left end over the break to a drop onto the
# inverter pad; m and the VPWR after the break are contacted above it, X and
# the right VPWR end over the full height
foreach x [list $uleft $zright] {
    frame::cuts upper pdc [expr {$x - $rule(licon.5a)}] $p0 [expr {$x + $cut + $rule(licon.5a)}] $stacked -mode $mode -enc $enc
    frame::upper locali $x $strap0 [expr {$x + $cut}] $column
}
set enc [list $rule(licon.5c) $rule(licon.5a)]
foreach x [list $m $vleft] {
    frame::cuts upper pdc [expr {$x - $rule(licon.5c)}] [expr {$upper0 - $rule(licon.5a)}] \
        [expr {$x + $cut + $rule(licon.5c)}] $p1 -mode $mode -enc $enc
}
frame::upper locali [expr {$m - $rule(li.5)}] $upper0 [expr {$m + $cut + $rule(li.5)}] [expr {$p1 - $rule(licon.5a)}]
frame::upper locali [expr {$vleft - $rule(li.5)}] $upper0 [expr {$vleft + $cut + $rule(li.5)}] $frame::middle
set enc [list $rule(licon.5a) $rule(licon.5c)]
foreach x [list $output $uend] {
    frame::cuts upper pdc [expr {$x - $rule(licon.5a)}] $p0 [expr {$x + $cut + $rule(licon.5a)}] $p1 -mode $mode -enc $enc
}
set cuts [contact::cuts pdc [expr {$uend - $rule(licon.5a)}] $p0 [expr {$uend + $cut + $rule(licon.5a)}] $p1 -mode $mode -enc $enc]
set bottom [expr {[tcl::mathfunc::min {*}[lmap item $cuts {lindex $item 1}]] - $rule(li.5)}]
frame::upper locali $uend $bottom [expr {$uend + $cut}] $frame::middle

set drop [expr {$output - $rule(li.3) - $rule(li.1)}]
if {$drop + $rule(li.1) <= [lindex $pin_rect(INV) 0]} {error "the Z drop at $drop misses the inverter pad"}
frame::upper locali [expr {$uleft - $rule(li.5)}] $strap0 [expr {$drop + $rule(li.1)}] $strap1
frame::upper locali $drop $c0 [expr {$drop + $rule(li.1)}] $strap1

# m runs straight from the upper contact to the lower strap
frame::box locali $m $strap0 [expr {$m + $cut}] [frame::mirror $upper0]

# Z from its landing in the lower p row through VPWR to the upper strap
set high [expr {$frame::middle - $frame::rail_half - $rule(m1.2)}]
set landing [expr {$high - $long + $rule(m1.5)}]
frame::box locali [lindex $zcross 0] $landing [lindex $zcross 1] [frame::mirror $strap0]

# X over the p contact, up to its two mcon and li.3 short of the VPWR strip
frame::upper locali $output $bottom [expr {$output + $cut}] [expr {$frame::middle - $frame::strip_half - $rule(li.3)}]

# met1: Z of each n row to the landing beside the left side, left of the A1
# and B1 pads; X of the upper n row to its p column over the inverter pad
set low [expr {($n0 + $n1) / 2 - $flat / 2}]
set menc [list $rule(m1.5) $rule(m1.4)]
set venc [list $rule(m1.4) $rule(m1.5)]
set zmetal [expr {[lindex $zcross 0] - $rule(m1.4)}]
frame::contacts mcon $edge $low [expr {$edge + $long}] [expr {$low + $flat}] -mode $mode -enc $menc
frame::both metal1 $edge $low [expr {$edge + $long}] [expr {$low + $flat}]
frame::contacts mcon $zmetal [expr {$high - $long}] [expr {$zmetal + $flat}] $high -mode $mode -enc $venc
frame::both metal1 $zmetal [expr {$high - $long}] [expr {$zmetal + $flat}] $high
frame::both metal1 $edge $low [expr {$edge + $rule(m1.1)}] $high
if {$edge + $rule(m1.1) + $rule(m1.2) > [lindex $pin_rect(A1) 0] - $rule(m1.4)} {error "the Z met1 comes near the A1 pad"}

set xpad [expr {[lindex $xn 0] - $rule(m1.5)}]
frame::cuts upper mcon $xpad $low [expr {$xpad + $long}] [expr {$low + $flat}] -mode $mode -enc $menc
frame::upper metal1 $xpad $low [expr {$xpad + $long}] [expr {$low + $flat}]
set xmetal [expr {$output - $rule(m1.4)}]
frame::cuts upper mcon $xmetal [expr {$high - $long}] [expr {$xmetal + $flat}] $high -mode $mode -enc $venc
frame::upper metal1 $xmetal $low [expr {$xmetal + $flat}] $high

# ports in the kit's order
frame::port A1 1 locali input signal {*}$pin_rect(A1)
frame::port A2 2 locali input signal {*}$pin_rect(A2)
frame::port A3 3 locali input signal {*}$pin_rect(A3)
frame::port B1 4 locali input signal {*}$pin_rect(B1)
frame::port B2 5 locali input signal {*}$pin_rect(B2)
lassign $xn x0 y0 x1 y1
frame::port X [frame::supplies 6] locali output signal $x0 [frame::mirror $y1] $x1 [frame::mirror $y0]
