set mode redundant
device::context $mode

# the AOI's A stack and both inverter fingers in the lower row, its B stack in
# the upper row; the inverter lines reach up to their pad in the upper gap,
# where the upper row has no diffusion
set placed [device::place [list \
    [list B1 $pitch none pad] \
    [list A1 $pitch pad none] \
    [list B2 $pitch none pad] \
    [list A2 $pitch pad none] \
    [list INV $pitch line pad] \
    [list INVB $pitch line under]] $mode [expr {$side + $reach}]]
set right [expr {[lindex [dict get $placed INVB] 0] + $length + $reach + $side}]
lassign [device::fit $placed $mode $right] sites placed
array set gate [device::gates $placed]

# x of the diffusion cuts
set zend [expr {$gate(A1) - $rule(licon.11) - $cut}]
set vgnd [device::between $gate(A2) $gate(INV) $mode]
set vgndn [expr {$gate(A2) + $length + $rule(licon.11)}]
set output [device::between $gate(INV) $gate(INVB) $mode]
set rightend [expr {$gate(INVB) + $length + $rule(licon.11)}]
set upperend [expr {$gate(B1) - $rule(licon.11) - $cut}]
set upperright [expr {$gate(B2) + $length + $rule(licon.11)}]

# the m node of both rows is contacted in one column, so that it crosses VPWR straight
set m [expr {max($gate(A1), $gate(B1)) + $length + $rule(licon.11)}]
if {$m + $cut + $rule(licon.11) > min($gate(A2), $gate(B2))} {
    error "no column holds the m contact of both rows"
}

# Z crosses VPWR one li1 spacing right of the upper m li, which reaches li.5 past its cuts in x,
# and joins the upper Z column
set zcross [expr {$m + $cut + $rule(li.5) + $rule(li.3)}]
if {$zcross + $rule(li.1) < $upperright || $zcross + $rule(li.1) + $rule(li.3) > $vgnd} {
    error "the Z crossing at $zcross misses the upper Z column or the VPWR column"
}

frame::build twinsite__a22o_aoi_2 $sites [list \
    [device::crossgap $m [expr {$m + $cut}] $mode] \
    [device::crossgap $zcross [expr {$zcross + $rule(li.1)}] $mode]] $mode

# lower row diffusion: n Z | A1 | n | A2 | VGND | INV | X | INV | VGND, p VPWR | A1 | m | A2 | VPWR | INV | X | INV | VPWR
frame::box ndiff [expr {$zend - $rule(licon.5c)}] $n0 [expr {$rightend + $cut + $rule(licon.5c)}] $n1
frame::box pdiff [expr {$zend - $rule(licon.5a)}] $p0 [expr {$rightend + $cut + $rule(licon.5a)}] $p1

# upper row diffusion: n Z | B1 | n | B2 | VGND, p Z | B1 | m | B2 | Z
frame::upper ndiff [expr {$upperend - $rule(licon.5c)}] $n0 [expr {$upperright + $cut + $rule(licon.5c)}] $n1
frame::upper pdiff [expr {$upperend - $rule(licon.5a)}] $p0 [expr {$upperright + $cut + $rule(licon.5a)}] $p1

# gate lines and pads; the inverter lines run from the lower row up to their pad
foreach name {A1 A2} {
    device::line $gate($name) lower $mode
}
foreach name {B1 B2} {
    device::line $gate($name) upper $mode
}
foreach name {INV INVB} {
    device::line $gate($name) lower $mode
    frame::box poly $gate($name) $p1 [expr {$gate($name) + $length}] [frame::mirror [expr {$c0 - $rule(licon.8a)}]]
}
foreach name {A1 A2 B1 B2 INV} {
    lassign [dict get $placed $name] line padleft padrow width
    set pin_rect($name) [device::pad $padleft $padrow $mode $width]
}

# n contacts, two cuts stacked
set enc [list $rule(licon.5c) $rule(licon.5a)]
foreach x [list $zend $vgndn $output $rightend] {
    frame::cuts lower ndc [expr {$x - $rule(licon.5c)}] $n0 [expr {$x + $cut + $rule(licon.5c)}] $n1 -mode $mode -enc $enc
}
foreach x [list $upperend $upperright] {
    frame::cuts upper ndc [expr {$x - $rule(licon.5c)}] $n0 [expr {$x + $cut + $rule(licon.5c)}] $n1 -mode $mode -enc $enc
}
set ntop [expr {$n1 - ($n1 - $n0 - 2 * $cut - $rule(licon.2)) / 2}]
set nbottom [expr {$n0 + ($n1 - $n0 - 2 * $cut - $rule(licon.2)) / 2}]

# n li: VGND columns to the rail, Z and X wide enough for their mcon; the
# VGND cut sits at the left of its terminal to leave X its li1 spacing
set floor [expr {$frame::strip_half + $rule(li.3)}]
set ceiling [expr {$c0 - $rule(li.3)}]
frame::box locali [expr {$vgndn - $rule(li.5)}] -$frame::strip_half [expr {$vgndn + $cut + $rule(li.5)}] $ntop
frame::box locali $rightend -$frame::strip_half [expr {$rightend + $cut}] [expr {$ntop + $rule(li.5)}]
frame::upper locali [expr {$upperright - $rule(li.5)}] -$frame::strip_half [expr {$upperright + $cut + $rule(li.5)}] $ntop
set zright [expr {$vgndn - $rule(li.5) - $rule(li.3)}]
frame::box locali [expr {$zend - $rule(li.5)}] $floor $zright $ceiling

# p contacts: the lower row's full height, two cuts stacked
set enc [list $rule(licon.5a) $rule(licon.5c)]
foreach x [list $zend $m $vgnd $output $rightend] {
    frame::cuts lower pdc [expr {$x - $rule(licon.5a)}] $p0 [expr {$x + $cut + $rule(licon.5a)}] $p1 -mode $mode -enc $enc
}
set pbottom [expr {$p0 + ($p1 - $p0 - 2 * $cut - $rule(licon.2)) / 2 - $rule(li.5)}]
set ptop [expr {$p1 - ($p1 - $p0 - 2 * $cut - $rule(licon.2)) / 2 + $rule(li.5)}]
foreach x [list $zend $vgnd $rightend] {
    frame::box locali $x $pbottom [expr {$x + $cut}] $frame::middle
}
frame::box locali $output $pbottom [expr {$output + $cut}] $ptop

# the upper row's Z ends are strapped along the gap side, m is contacted above the strap
set strap0 [expr {$p0 + $rule(licon.5c)}]
set strap1 [expr {$strap0 + $cut}]
set column [expr {$strap0 + 2 * $cut + $rule(licon.2) + $rule(li.5)}]
set upper0 [expr {$strap1 + $rule(li.3)}]
foreach x [list $upperend $upperright] {
    frame::cuts upper pdc [expr {$x - $rule(licon.5a)}] $p0 [expr {$x + $cut + $rule(licon.5a)}] \
        [expr {$strap0 + 2 * $cut + $rule(licon.2) + $rule(licon.5c)}] -mode $mode -enc $enc
    frame::upper locali $x $strap0 [expr {$x + $cut}] $column
}
frame::cuts upper pdc [expr {$m - $rule(licon.5c)}] [expr {$upper0 - $rule(licon.5a)}] \
    [expr {$m + $cut + $rule(licon.5c)}] $p1 -mode $mode -enc [list $rule(licon.5c) $rule(licon.5a)]

# Z of the upper row: strap, drop to the inverter pad, and the crossing
set drop [expr {[lindex $pin_rect(B2) 2] + $rule(li.3)}]
frame::upper locali [expr {$upperend - $rule(li.5)}] $strap0 [expr {$drop + $rule(li.1)}] $strap1
frame::upper locali $drop $c0 [expr {$drop + $rule(li.1)}] $strap1
set high [expr {$frame::middle - $frame::rail_half - $rule(m1.2)}]
set long [expr {2 * $rule(m1.5) + 2 * $cut + $rule(ct.2)}]
frame::box locali $zcross [expr {$high - $long + $rule(m1.5)}] [expr {$zcross + $rule(li.1)}] [frame::mirror $strap0]

# m crosses straight from the lower contact to the upper one
frame::box locali $m $pbottom [expr {$m + $cut}] [frame::mirror $upper0]
frame::upper locali [expr {$m - $rule(li.5)}] $upper0 [expr {$m + $cut + $rule(li.5)}] [expr {$p1 - $rule(licon.5a)}]

# upper n Z: li wide enough for two mcon side by side
set upad [expr {max($upperend - $rule(li.5) - $rule(m1.5), ($rule(m1.2) + 9) / 10 * 5)}]
frame::upper locali [expr {$upperend - $rule(li.5)}] $nbottom [expr {$upad + $long - $rule(m1.5)}] $ntop

# met1 joins: Z of the lower n row to its crossing, Z of the upper n row to
# its strap, X of n and p; pads of two mcon, clear of the rails by m1.2. The
# Z lines cross the gaps between or beside the input pads and never over them,
# where the router drops its via
set flat [expr {2 * $rule(m1.4) + $cut}]
set low [expr {($n0 + $n1) / 2 - $flat / 2}]
set bottom [expr {$frame::rail_half + $rule(m1.2)}]
set menc [list $rule(m1.5) $rule(m1.4)]
set venc [list $rule(m1.4) $rule(m1.5)]

set zmetal [expr {$zcross - $rule(m1.4)}]
set zpad [expr {$zright + $rule(m1.5) - $long}]
set middle [expr {([lindex $pin_rect(A1) 2] + [lindex $pin_rect(A2) 0]) / 2}]
set line [expr {$middle - $middle % $frame::grid - $rule(m1.1) / 2}]
frame::cuts lower mcon $zpad $low [expr {$zpad + $long}] [expr {$low + $flat}] -mode $mode -enc $menc
frame::box metal1 $zpad $low [expr {$zpad + $long}] [expr {$low + $flat}]
frame::cuts lower mcon $zmetal [expr {$high - $long}] [expr {$zmetal + $flat}] $high -mode $mode -enc $venc
frame::box metal1 $zmetal [expr {$high - $long}] [expr {$zmetal + $flat}] $high
frame::box metal1 $line [expr {$high - $flat}] [expr {$zmetal + $flat}] $high
frame::box metal1 $line $low [expr {$line + $rule(m1.1)}] $high

frame::cuts upper mcon $upad $low [expr {$upad + $long}] [expr {$low + $flat}] -mode $mode -enc $menc
frame::upper metal1 $upad $low [expr {$upad + $long}] [expr {$low + $flat}]
frame::cuts upper mcon $upad [expr {$strap0 - $rule(m1.4)}] [expr {$upad + $long}] [expr {$strap1 + $rule(m1.4)}] \
    -mode $mode -enc $menc
frame::upper metal1 $upad [expr {$strap0 - $rule(m1.4)}] [expr {$upad + $long}] [expr {$strap1 + $rule(m1.4)}]
frame::upper metal1 $upad $low [expr {$upad + $rule(m1.1)}] $strap1

set xmetal [expr {$output - $rule(m1.4)}]
frame::cuts lower mcon $xmetal $bottom [expr {$xmetal + $flat}] [expr {$bottom + $long}] -mode $mode -enc $venc
frame::cuts lower mcon $xmetal [expr {$high - $long}] [expr {$xmetal + $flat}] $high -mode $mode -enc $venc
frame::box metal1 $xmetal $bottom [expr {$xmetal + $flat}] $high
set xn [list [expr {$output - $rule(li.5)}] $floor [expr {$output + $cut + $rule(li.5)}] [expr {$bottom + $long}]]
frame::box locali {*}$xn

# ports in the kit's order
frame::port A1 1 locali input signal {*}$pin_rect(A1)
frame::port A2 2 locali input signal {*}$pin_rect(A2)
frame::port B1 3 locali input signal {*}$pin_rect(B1)
frame::port B2 4 locali input signal {*}$pin_rect(B2)
frame::port X [frame::supplies 5] locali output signal {*}$xn
