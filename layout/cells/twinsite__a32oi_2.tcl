set mode redundant
device::context $mode

# B2, A1 and A3 padded in the lower gap, B1 and A2 in the upper one
set placed [device::place [list \
    [list B2 0 pad line] \
    [list B1 $pitch line pad] \
    [list A1 $pitch pad line] \
    [list A2 $pitch line pad] \
    [list A3 $pitch pad line]] $mode [expr {$side + $reach}]]
set right [expr {[lindex [dict get $placed A3] 0] + $length + $reach + $side}]
lassign [device::fit $placed $mode $right] sites placed
array set gate [device::gates $placed]

# x of the diffusion cuts: row ends, Y of the nmos, the p node between B1 and A1
# and between A2 and A3, Y and VPWR of the pmos
set end0 [expr {$gate(B2) - $rule(licon.11) - $cut}]
set end5 [expr {$gate(A3) + $length + $rule(licon.11)}]
set drain [device::between $gate(B1) $gate(A1) $mode]
set middle $drain
set node [device::between $gate(A2) $gate(A3) $mode]
set output [device::between $gate(B2) $gate(B1) $mode]
set supply [device::between $gate(A1) $gate(A2) $mode]

# the p node is strapped on li along the bottom of the p diffusion, Y and VPWR are contacted above it
set strap0 [expr {$p0 + $rule(licon.5c)}]
set strap1 [expr {$strap0 + $cut}]
set column [expr {$strap0 + 2 * $cut + $rule(licon.2) + $rule(li.5)}]
set upper0 [expr {$strap1 + $rule(li.3)}]
set uppertop [expr {$p1 - $rule(licon.5a)}]

# Y on li over the p diffusion, clear of the p node columns, and its crossing under VPWR at the right end
set yleft [expr {$end0 + $cut + $rule(li.3)}]
set yright [expr {$middle - $rule(li.3)}]
set crossing [list [expr {$yright - $rule(li.1)}] $yright]

frame::build twinsite__a32oi_2 $sites [list [device::crossgap {*}$crossing $mode]] $mode

# diffusion; the n ends hold the one-direction enclosure in x, the p ends have it in y
frame::both ndiff [expr {$end0 - $rule(licon.5c)}] $n0 [expr {$end5 + $cut + $rule(licon.5c)}] $n1
frame::both pdiff [expr {$end0 - $rule(licon.5a)}] $p0 [expr {$end5 + $cut + $rule(licon.5a)}] $p1

# one poly line per input through both rows, padded in one gap
foreach name {B2 B1 A1 A2 A3} {
    device::line $gate($name) both $mode
    lassign [dict get $placed $name] line padleft padrow width
    set pin_rect($name) [device::pad $padleft $padrow $mode $width]
}

# nmos: VGND | B2 | n | B1 | Y | A1 | n | A2 | n | A3 | VGND
set enc [list $rule(licon.5c) $rule(licon.5a)]
foreach x [list $end0 $drain $end5] {
    frame::contacts ndc [expr {$x - $rule(licon.5c)}] $n0 [expr {$x + $cut + $rule(licon.5c)}] $n1 -mode $mode -enc $enc
}
set ntop [expr {$n1 - ($n1 - $n0 - 2 * $cut - $rule(licon.2)) / 2}]
set nbottom [expr {$n0 + ($n1 - $n0 - 2 * $cut - $rule(licon.2)) / 2}]
foreach x [list $end0 $end5] {
    frame::both locali [expr {$x - $rule(li.5)}] -$frame::strip_half [expr {$x + $cut + $rule(li.5)}] $ntop
}
set nleft [expr {$end0 + $cut + $rule(li.5) + $rule(li.3)}]
frame::both locali $nleft $nbottom [expr {$drain + $cut + $rule(li.5)}] $ntop

# pmos: p | B2 | Y | B1 | p | A1 | VPWR | A2 | p | A3 | VPWR
set enc [list $rule(licon.5a) $rule(licon.5c)]
foreach x [list $end0 $middle $node] {
    frame::contacts pdc [expr {$x - $rule(licon.5a)}] $p0 [expr {$x + $cut + $rule(licon.5a)}] \
        [expr {$strap0 + 2 * $cut + $rule(licon.2) + $rule(licon.5c)}] -mode $mode -enc $enc
    frame::both locali $x $strap0 [expr {$x + $cut}] $column
}
frame::both locali [expr {$end0 - $rule(li.5)}] $strap0 [expr {$node + $cut + $rule(li.5)}] $strap1

set enc [list $rule(licon.5c) $rule(licon.5a)]
foreach x [list $output $supply] {
    frame::contacts pdc [expr {$x - $rule(licon.5c)}] [expr {$upper0 - $rule(licon.5a)}] \
        [expr {$x + $cut + $rule(licon.5c)}] $p1 -mode $mode -enc $enc
}
frame::both locali $yleft $upper0 $yright $uppertop
frame::both locali [expr {$supply - $rule(li.5)}] $upper0 [expr {$supply + $cut + $rule(li.5)}] $frame::middle
device::crossing {*}$crossing $uppertop $mode

# the VPWR end lies past the strap, so its cuts take the whole height
set enc [list $rule(licon.5a) $rule(licon.5c)]
set cuts [frame::contacts pdc [expr {$end5 - $rule(licon.5a)}] $p0 [expr {$end5 + $cut + $rule(licon.5a)}] $p1 \
    -mode $mode -enc $enc]
set bottom [expr {[tcl::mathfunc::min {*}[lmap item $cuts {lindex $item 1}]] - $rule(li.5)}]
frame::both locali $end5 $bottom [expr {$end5 + $cut}] $frame::middle

# Y joins nmos and pmos of each row on met1, two mcon at each end
set pad [list [expr {2 * $rule(m1.5) + 2 * $cut + $rule(ct.2)}] [expr {2 * $rule(m1.4) + $cut}]]
set metal0 [expr {$nleft - $rule(m1.5)}]
set metal1 [expr {$metal0 + [lindex $pad 0]}]
set low [expr {($n0 + $n1) / 2 - [lindex $pad 1] / 2}]
set high [expr {$frame::middle - $frame::rail_half - $rule(m1.2) - [lindex $pad 1]}]
foreach y [list $low $high] {
    set y1 [expr {$y + [lindex $pad 1]}]
    frame::contacts mcon $metal0 $y $metal1 $y1 -mode $mode -enc [list $rule(m1.5) $rule(m1.4)]
    frame::both metal1 $metal0 $y $metal1 $y1
}

# each row climbs through its own gap beside the B pads, right of B2 in the
# lower row and left of B1 in the upper one, so that no met1 lies over a pad
set climb 300
set lower [list [lindex $pin_rect(B2) 2] [expr {[lindex $pin_rect(B2) 2] + $climb}]]
set upper [list [expr {[lindex $pin_rect(B1) 0] - $climb}] [lindex $pin_rect(B1) 0]]
foreach span [list $lower $upper] {
    lassign $span x0 x1
    if {$x0 >= $metal1 || $x1 <= $metal0} {error "Y climb at $x0 to $x1 misses the met1 pads"}
}
if {[lindex $lower 1] > [lindex $pin_rect(A1) 0]} {error "lower Y climb reaches the A1 pad"}
frame::box metal1 [lindex $lower 0] $low [lindex $lower 1] [expr {$high + [lindex $pad 1]}]
frame::upper metal1 [lindex $upper 0] $low [lindex $upper 1] [expr {$high + [lindex $pad 1]}]

# ports in the kit's order
frame::port A1 1 locali input signal {*}$pin_rect(A1)
frame::port A2 2 locali input signal {*}$pin_rect(A2)
frame::port A3 3 locali input signal {*}$pin_rect(A3)
frame::port B1 4 locali input signal {*}$pin_rect(B1)
frame::port B2 5 locali input signal {*}$pin_rect(B2)
frame::port Y [frame::supplies 6] locali output signal $nleft $nbottom [expr {$drain + $cut + $rule(li.5)}] $ntop
