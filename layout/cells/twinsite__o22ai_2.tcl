set mode redundant
device::context $mode

# the Y and VGND terminals of the nmos hold two cuts side by side, because
# the n node straps leave room for one row of cuts there
set wide [expr {$length + 2 * $rule(licon.11) + 2 * $cut + $rule(licon.2)}]

# B1 and A2 padded in the lower gap, B2 and A1 in the upper one
set placed [device::place [list \
    [list B1 0 pad line] \
    [list B2 $wide line pad] \
    [list A2 $pitch pad line] \
    [list A1 $wide line pad]] $mode [expr {$side + $reach}]]
set right [expr {[lindex [dict get $placed A1] 0] + $length + $reach + $side}]
lassign [device::fit $placed $mode $right] sites placed
array set gate [device::gates $placed]

# x of the diffusion cuts: row ends, the middle terminal, the pull-up nodes and
# the first cut of each pair in the nmos
set end0 [expr {$gate(B1) - $rule(licon.11) - $cut}]
set end4 [expr {$gate(A1) + $length + $rule(licon.11)}]
set middle [device::between $gate(B2) $gate(A2) $mode]
set node(B) [device::between $gate(B1) $gate(B2) $mode]
set node(A) [device::between $gate(A2) $gate(A1) $mode]
set output [expr {$gate(B1) + $length + $rule(licon.11)}]
set ground [expr {$gate(A2) + $length + $rule(licon.11)}]
set pair [expr {2 * $cut + $rule(licon.2)}]

# heights in the nmos: stacked n node cuts, the Y pair above the lower strap,
# the VGND pair below the upper one
set low0 [expr {$n0 + $rule(licon.5a)}]
set low1 [expr {$low0 + $cut}]
set high1 [expr {$low1 + $rule(licon.2) + $cut}]
set ntop [expr {$high1 + $rule(li.5)}]
set yrow [expr {$low1 + $rule(li.3)}]
set groundtop [expr {$low1 + $rule(li.5)}]
set strap0 [expr {$groundtop + $rule(li.3)}]
if {$ntop > $c0 - $rule(li.3)} {error "n node li at $ntop comes within li.3 of the gate pads"}
if {$yrow + $cut > $n1 - $rule(licon.5a)} {error "Y cuts at $yrow leave the n diffusion"}
if {$ntop - $strap0 < $rule(li.1)} {error "the strap over VGND is [expr {$ntop - $strap0}] nm high"}

# Y crosses under VPWR straight up from its p contact
set crossing [list $middle [expr {$middle + $cut}]]

frame::build twinsite__o22ai_2 $sites [list [device::crossgap {*}$crossing $mode]] $mode

# diffusion; the n ends hold the one-direction enclosure in x, the p ends have it in y
frame::both ndiff [expr {$end0 - $rule(licon.5c)}] $n0 [expr {$end4 + $cut + $rule(licon.5c)}] $n1
frame::both pdiff [expr {$end0 - $rule(licon.5a)}] $p0 [expr {$end4 + $cut + $rule(licon.5a)}] $p1

# one poly line per input through both rows, padded in one gap
foreach name {B1 B2 A2 A1} {
    device::line $gate($name) both $mode
    lassign [dict get $placed $name] line padleft padrow width
    set pin_rect($name) [device::pad $padleft $padrow $mode $width]
}

# nmos: n | B1 | Y | B2 | n | A2 | VGND | A1 | n
set enc [list $rule(licon.5c) $rule(licon.5a)]
foreach x [list $end0 $middle $end4] {
    frame::contacts ndc [expr {$x - $rule(licon.5c)}] $n0 [expr {$x + $cut + $rule(licon.5c)}] \
        [expr {$high1 + $rule(licon.5a)}] -mode $mode -enc $enc
}
frame::contacts ndc [expr {$output - $rule(licon.5c)}] [expr {$yrow - $rule(licon.5a)}] \
    [expr {$output + $pair + $rule(licon.5c)}] [expr {$yrow + $cut + $rule(licon.5a)}] -mode $mode -enc $enc
frame::contacts ndc [expr {$ground - $rule(licon.5c)}] $n0 \
    [expr {$ground + $pair + $rule(licon.5c)}] [expr {$low1 + $rule(licon.5a)}] -mode $mode -enc $enc

# the n node: columns at the ends and the middle, a strap along the bottom
# from the left end to the middle and one along the top from there to the right end
frame::both locali $end0 $low0 [expr {$end0 + $cut}] $ntop
frame::both locali $middle $low0 [expr {$middle + $cut}] $ntop
frame::both locali [expr {$end4 - $rule(li.5)}] $low0 [expr {$end4 + $cut + $rule(li.5)}] $ntop
frame::both locali [expr {$end0 - $rule(li.5)}] $low0 [expr {$middle + $cut + $rule(li.5)}] $low1
frame::both locali $middle $strap0 [expr {$end4 + $cut}] $ntop

# Y pair above the lower strap, VGND pair below the upper one and down to the rail strip
set yli [list [expr {$output - $rule(li.5)}] $yrow [expr {$output + $pair + $rule(li.5)}] [expr {$yrow + $cut}]]
frame::both locali {*}$yli
frame::both locali $ground -$frame::strip_half [expr {$ground + $pair}] $groundtop

# pmos: VPWR | B1 | pb | B2 | Y | A2 | pa | A1 | VPWR
set enc [list $rule(licon.5a) $rule(licon.5c)]
foreach x [list $end0 $end4] {
    set cuts [frame::contacts pdc [expr {$x - $rule(licon.5a)}] $p0 [expr {$x + $cut + $rule(licon.5a)}] $p1 \
        -mode $mode -enc $enc]
    frame::both locali [expr {$x - $rule(li.5)}] [lindex $cuts 0 1] [expr {$x + $cut + $rule(li.5)}] $frame::middle
}
set enc [list $rule(licon.5c) $rule(licon.5a)]
foreach x [list $node(B) $middle $node(A)] {
    set cuts [frame::contacts pdc [expr {$x - $rule(licon.5c)}] $p0 [expr {$x + $cut + $rule(licon.5c)}] $p1 \
        -mode $mode -enc $enc]
    set cuts [lrange $cuts 0 [expr {[llength $cuts] / 2 - 1}]]
    set bottom($x) [lindex $cuts 0 1]
    set top($x) [lindex $cuts end 3]
}
foreach x [list $node(B) $node(A)] {
    frame::both locali [expr {$x - $rule(li.5)}] $bottom($x) [expr {$x + $cut + $rule(li.5)}] $top($x)
}
device::crossing {*}$crossing [expr {$bottom($middle) - $rule(li.5)}] $mode

# Y joins nmos and pmos of each row on met1, two mcon at each end; the climb
# passes the gap beside the pads of that gap, so it lies left of the A2 pad in
# the lower row and right of the B2 pad in the upper one
set span [expr {2 * $rule(m1.5) + 2 * $cut + $rule(ct.2)}]
set nmetal [list [expr {$output + $pair / 2 - $span / 2}] [expr {$yrow - $rule(m1.4)}] \
    [expr {$output + $pair / 2 + $span / 2}] [expr {$yrow + $cut + $rule(m1.4)}]]
set pmetal [list [expr {$middle - $rule(m1.4)}] $p0 [expr {$middle + $cut + $rule(m1.4)}] [expr {$p0 + $span}]]
frame::contacts mcon {*}$nmetal -mode $mode -enc [list $rule(m1.5) $rule(m1.4)]
frame::contacts mcon {*}$pmetal -mode $mode -enc [list $rule(m1.4) $rule(m1.5)]
frame::both metal1 {*}$nmetal
frame::both metal1 {*}$pmetal
set climb(lower) [list [lindex $pmetal 0] [lindex $pin_rect(A2) 0]]
set climb(upper) [list [lindex $pin_rect(B2) 2] [lindex $pmetal 2]]
foreach row {lower upper} {
    lassign $climb($row) x0 x1
    if {$x1 - $x0 < $rule(m1.1)} {error "the $row Y climb is [expr {$x1 - $x0}] nm wide"}
    set shape [list [lindex $nmetal 0] [lindex $nmetal 1] $x1 [lindex $nmetal 3]]
    set rise [list $x0 [lindex $nmetal 1] $x1 [lindex $pmetal 3]]
    if {$row eq "lower"} {
        frame::box metal1 {*}$shape
        frame::box metal1 {*}$rise
    } else {
        frame::upper metal1 {*}$shape
        frame::upper metal1 {*}$rise
    }
}

# ports in the kit's order
frame::port A1 1 locali input signal {*}$pin_rect(A1)
frame::port A2 2 locali input signal {*}$pin_rect(A2)
frame::port B1 3 locali input signal {*}$pin_rect(B1)
frame::port B2 4 locali input signal {*}$pin_rect(B2)
frame::port Y [frame::supplies 5] locali output signal {*}$yli
