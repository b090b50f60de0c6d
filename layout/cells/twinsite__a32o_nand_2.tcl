set mode redundant
device::context $mode

# first stages at the left, NAND(A1, A2, A3) in the lower row and NAND(B1, B2)
# in the upper one, their lines staggered; the output NAND's four lines run
# through both rows, nb na na nb, with the na pair bridged by one pad in the
# lower gap and the nb lines padded in the upper gap; only the first two
# cross p diffusion
set open [expr {$length + $rule(poly.2)}]
set pend [expr {$length + $rule(licon.11) + $cut + $rule(licon.5a) + $rule(poly.4)}]
set placed [device::place [list \
    [list A1 $pitch pad none] \
    [list B1 $pitch none pad] \
    [list A2 $pitch pad none] \
    [list B2 $pitch none pad] \
    [list A3 $pitch pad none] \
    [list L1 $pitch line pad] \
    [list L2 $pitch pad line] \
    [list L3 $pend under line] \
    [list L4 $open line pad]] $mode [expr {$side + $reach}]]
set right [expr {[lindex [dict get $placed L4] 0] + $length + $reach + $side}]
lassign [device::fit $placed $mode $right] sites placed
array set gate [device::gates $placed]

# x of the diffusion cuts
set na [expr {$gate(A1) - $rule(licon.11) - $cut}]
set nb [expr {$gate(B1) - $rule(licon.11) - $cut}]
set supply(lower) [device::between $gate(A1) $gate(A2) $mode]
set nap [device::between $gate(A2) $gate(A3) $mode]
set nbp [device::between $gate(B1) $gate(B2) $mode]
set middle(lower) [device::between $gate(A3) $gate(L1) $mode]
set middle(upper) [device::between $gate(B2) $gate(L1) $mode]
set xp [device::between $gate(L1) $gate(L2) $mode]
set xn [device::between $gate(L2) $gate(L3) $mode]
set pright [expr {$gate(L2) + $length + $rule(licon.11)}]
set nright [expr {$gate(L4) + $length + $rule(licon.11)}]

frame::build twinsite__a32o_nand_2 $sites [list [device::crossgap $xp [expr {$xp + $cut}] $mode]] $mode

# diffusion: n na | A1 | s | A2 | s | A3 | VGND | nb | s | na | X | na | s | nb | VGND,
# p na | A1 | VPWR | A2 | na | A3 | VPWR | nb | X | na | VPWR; the upper row
# n nb | B1 | s | B2 | VGND and p VPWR | B1 | nb | B2 | VPWR, then the same
frame::box ndiff [expr {$na - $rule(licon.5c)}] $n0 [expr {$nright + $cut + $rule(licon.5c)}] $n1
frame::box pdiff [expr {$na - $rule(licon.5a)}] $p0 [expr {$pright + $cut + $rule(licon.5a)}] $p1
frame::upper ndiff [expr {$nb - $rule(licon.5c)}] $n0 [expr {$nright + $cut + $rule(licon.5c)}] $n1
frame::upper pdiff [expr {$nb - $rule(licon.5a)}] $p0 [expr {$pright + $cut + $rule(licon.5a)}] $p1

# gate lines and pads
foreach name {A1 A2 A3} {
    device::line $gate($name) lower $mode
}
foreach name {B1 B2} {
    device::line $gate($name) upper $mode
}
foreach name {L1 L2} {
    device::line $gate($name) both $mode
}
foreach name {L3 L4} {
    device::line $gate($name) both $mode none
}
foreach name {A1 A2 A3 B1 B2 L1 L2 L4} {
    lassign [dict get $placed $name] line padleft padrow width
    set pin_rect($name) [device::pad $padleft $padrow $mode $width]
}

# n contacts, two cuts stacked
set enc [list $rule(licon.5c) $rule(licon.5a)]
foreach {row first} [list lower $na upper $nb] {
    foreach x [list $first $middle($row) $xn $nright] {
        frame::cuts $row ndc [expr {$x - $rule(licon.5c)}] $n0 [expr {$x + $cut + $rule(licon.5c)}] $n1 -mode $mode -enc $enc
    }
}
set ntop [expr {$n1 - ($n1 - $n0 - 2 * $cut - $rule(licon.2)) / 2}]
set nbottom [expr {$n0 + ($n1 - $n0 - 2 * $cut - $rule(licon.2)) / 2}]

# n li of both rows: VGND columns to the rails, the first stage outputs and X
# wide enough for two mcon side by side
set long [expr {2 * $rule(m1.5) + 2 * $cut + $rule(ct.2)}]
set flat [expr {2 * $rule(m1.4) + $cut}]
set edge [expr {($rule(m1.2) + 9) / 10 * 5}]
foreach row {lower upper} {
    set draw [expr {$row eq "lower" ? "frame::box" : "frame::upper"}]
    foreach x [list $middle($row) $nright] {
        $draw locali [expr {$x - $rule(li.5)}] -$frame::strip_half [expr {$x + $cut + $rule(li.5)}] $ntop
    }
    $draw locali [expr {$xn - $rule(li.5)}] $nbottom [expr {$xn - $rule(li.5) + $long - $rule(m1.5)}] $ntop
}
set napad $edge
frame::box locali [expr {$napad + $rule(m1.5)}] $nbottom [expr {max($na + $cut + $rule(li.5), $napad + $long - $rule(m1.5))}] $ntop

# the nb met1 climbs between the B1 and B2 pads, so its n pad reaches that far
set climb [expr {([lindex $pin_rect(B1) 2] + [lindex $pin_rect(B2) 0]) / 2}]
set climb [expr {$climb - $climb % $frame::grid - $rule(m1.1) / 2}]
set nbpad [expr {$climb + $rule(m1.1) - $long}]
if {$nbpad + $long - $rule(m1.5) < $nb + $cut + $rule(li.5)} {error "the nb n pad at $nbpad does not reach the nb contact"}
frame::upper locali [expr {min($nbpad + $rule(m1.5), $nb - $rule(li.5))}] $nbottom [expr {$nbpad + $long - $rule(m1.5)}] $ntop
set xpin [list [expr {$xn - $rule(li.5)}] $nbottom [expr {$xn - $rule(li.5) + $long - $rule(m1.5)}] $ntop]

# p contacts; the na strap along the bottom of the lower p diffusion joins its
# left end to its contact between A2 and A3, with VPWR contacted above it
# between A1 and A2; in the upper row the nb strap runs from its contact to a
# drop onto the L1 pad, with VPWR contacted above it between B2 and L1
set strap0 [expr {$p0 + $rule(licon.5c)}]
set strap1 [expr {$strap0 + $cut}]
set upper0 [expr {$strap1 + $rule(li.3)}]
set stacked [expr {$strap0 + 2 * $cut + $rule(licon.2) + $rule(licon.5c)}]
set high [expr {$frame::middle - $frame::rail_half - $rule(m1.2)}]
set landing [expr {$high - $rule(m1.5)}]

set enc [list $rule(licon.5a) $rule(licon.5c)]
foreach {row x} [list lower $na lower $nap upper $nbp] {
    frame::cuts $row pdc [expr {$x - $rule(licon.5a)}] $p0 [expr {$x + $cut + $rule(licon.5a)}] $stacked -mode $mode -enc $enc
}
foreach x [list $na $nap] {
    frame::box locali $x $strap0 [expr {$x + $cut}] $landing
}
frame::box locali [expr {$na - $rule(li.5)}] $strap0 [expr {$nap + $cut + $rule(li.5)}] $strap1
frame::upper locali $nbp $strap0 [expr {$nbp + $cut}] $landing

set drop [expr {$xp - $rule(li.3) - $rule(li.1)}]
if {$drop < [lindex $pin_rect(L1) 0] || $drop + $rule(li.1) > [lindex $pin_rect(L1) 2]} {
    error "the nb drop at $drop misses the L1 pad"
}
frame::upper locali [expr {$nbp - $rule(li.5)}] $strap0 [expr {$drop + $rule(li.1)}] $strap1
frame::upper locali $drop $c0 [expr {$drop + $rule(li.1)}] $strap1

set enc [list $rule(licon.5c) $rule(licon.5a)]
foreach {row x} [list lower $supply(lower) upper $middle(upper)] {
    set draw [expr {$row eq "lower" ? "frame::box" : "frame::upper"}]
    frame::cuts $row pdc [expr {$x - $rule(licon.5c)}] [expr {$upper0 - $rule(licon.5a)}] \
        [expr {$x + $cut + $rule(licon.5c)}] $p1 -mode $mode -enc $enc
    $draw locali [expr {$x - $rule(li.5)}] $upper0 [expr {$x + $cut + $rule(li.5)}] $frame::middle
}

# full-height contacts: VPWR at the left end of the upper row, between A3 and
# L1 in the lower row and after L2 in both; X between L1 and L2, which
# crosses VPWR straight
set enc [list $rule(licon.5a) $rule(licon.5c)]
set cuts [contact::cuts pdc [expr {$xp - $rule(licon.5a)}] $p0 [expr {$xp + $cut + $rule(licon.5a)}] $p1 -mode $mode -enc $enc]
set pbottom [expr {[tcl::mathfunc::min {*}[lmap item $cuts {lindex $item 1}]] - $rule(li.5)}]
foreach {row x} [list upper $nb lower $middle(lower) lower $xp upper $xp lower $pright upper $pright] {
    set draw [expr {$row eq "lower" ? "frame::box" : "frame::upper"}]
    frame::cuts $row pdc [expr {$x - $rule(licon.5a)}] $p0 [expr {$x + $cut + $rule(licon.5a)}] $p1 -mode $mode -enc $enc
    $draw locali $x $pbottom [expr {$x + $cut}] $frame::middle
}
device::crossing $xp [expr {$xp + $cut}] $pbottom $mode

# gap li: na reaches its bridge pad past L1, the nb pads are joined past L2 and L3
set stub [expr {[lindex $pin_rect(A3) 2] + $rule(li.3)}]
frame::box locali $stub $c0 [lindex $pin_rect(L2) 0] $c1
frame::upper locali [lindex $pin_rect(L1) 2] $c0 [lindex $pin_rect(L4) 0] $c1

# met1: na joins its n end and the p strap on a line beside the left side,
# left of the A1 pad, and its gate stub through a bar along the n row; nb
# joins its n end and p contact on a line between the B1 and B2 pads; X joins
# n and p in each row round the end of the na stub. No met1 lies over an
# input pad, where the router drops its via
set menc [list $rule(m1.5) $rule(m1.4)]
set venc [list $rule(m1.4) $rule(m1.5)]
set low [expr {($n0 + $n1) / 2 - $flat / 2}]
set gap [expr {($c0 + $c1) / 2 - $flat / 2}]
set turn [expr {$gap + $flat + $rule(m1.2)}]

frame::cuts lower mcon $napad $low [expr {$napad + $long}] [expr {$low + $flat}] -mode $mode -enc $menc
set gpad [expr {$stub + $rule(li.5) - $rule(m1.5)}]
set line [expr {$gpad + $rule(m1.1)}]
frame::box metal1 $napad $low $line [expr {$low + $flat}]
frame::cuts lower mcon $gpad $gap [expr {$gpad + $long}] [expr {$gap + $flat}] -mode $mode -enc $menc
frame::box metal1 $gpad $gap [expr {$gpad + $long}] [expr {$gap + $flat}]
frame::box metal1 $gpad $low $line [expr {$gap + $flat}]
set pmetal [expr {$na - $rule(m1.4)}]
frame::cuts lower mcon $pmetal [expr {$high - $long}] [expr {$pmetal + $flat}] $high -mode $mode -enc $venc
frame::box metal1 $pmetal [expr {$high - $long}] [expr {$pmetal + $flat}] $high
frame::box metal1 $napad $low [expr {$napad + $rule(m1.1)}] $high
frame::box metal1 $napad [expr {$high - $long}] [expr {$pmetal + $flat}] $high

frame::cuts upper mcon $nbpad $low [expr {$nbpad + $long}] [expr {$low + $flat}] -mode $mode -enc $menc
frame::upper metal1 $nbpad $low [expr {$nbpad + $long}] [expr {$low + $flat}]
set pmetal [expr {$nbp - $rule(m1.4)}]
frame::cuts upper mcon $pmetal [expr {$high - $long}] [expr {$pmetal + $flat}] $high -mode $mode -enc $venc
frame::upper metal1 $pmetal [expr {$high - $long}] [expr {$pmetal + $flat}] $high
frame::upper metal1 $climb $low [expr {$climb + $rule(m1.1)}] $high
frame::upper metal1 $climb [expr {$high - $flat}] [expr {$pmetal + $flat}] $high

set xpad [expr {$xn - $rule(li.5) - $rule(m1.5)}]
set xmetal [expr {$xp - $rule(m1.4)}]
foreach row {lower upper} {
    set draw [expr {$row eq "lower" ? "frame::box" : "frame::upper"}]
    frame::cuts $row mcon $xpad $low [expr {$xpad + $long}] [expr {$low + $flat}] -mode $mode -enc $menc
    $draw metal1 $xpad $low [expr {$xpad + $long}] [expr {$low + $flat}]
    frame::cuts $row mcon $xmetal [expr {$high - $long}] [expr {$xmetal + $flat}] $high -mode $mode -enc $venc
    $draw metal1 $xmetal $turn [expr {$xmetal + $flat}] $high
    $draw metal1 $xmetal $turn [expr {$xpad + $long}] [expr {$turn + $flat}]
    $draw metal1 [expr {$xpad + $long - $flat}] $low [expr {$xpad + $long}] [expr {$turn + $flat}]
}

# ports in the kit's order
frame::port A1 1 locali input signal {*}$pin_rect(A1)
frame::port A2 2 locali input signal {*}$pin_rect(A2)
frame::port A3 3 locali input signal {*}$pin_rect(A3)
frame::port B1 4 locali input signal {*}$pin_rect(B1)
frame::port B2 5 locali input signal {*}$pin_rect(B2)
frame::port X [frame::supplies 6] locali output signal {*}$xpin
