set mode redundant
device::context $mode

# first stages at the left, NAND(A) in the lower row and NAND(B) in the upper
# one; the output NAND's four lines run through both rows, nb na na nb, with
# the na pair bridged by one pad in the lower gap and the nb lines padded in
# the upper gap; only the first two cross p diffusion
set open [expr {$length + $rule(poly.2)}]
set pend [expr {$length + $rule(licon.11) + $cut + $rule(licon.5a) + $rule(poly.4)}]
set placed [device::place [list \
    [list A2 $pitch pad none] \
    [list B2 $pitch none pad] \
    [list A1 $pitch pad none] \
    [list B1 $pitch none pad] \
    [list L1 $pitch line pad] \
    [list L2 $pitch pad line] \
    [list L3 $pend under line] \
    [list L4 $open line pad]] $mode [expr {$side + $reach}]]
set right [expr {[lindex [dict get $placed L4] 0] + $length + $reach + $side}]
lassign [device::fit $placed $mode $right] sites placed
array set gate [device::gates $placed]

# x of the diffusion cuts
set na [expr {$gate(A2) - $rule(licon.11) - $cut}]
set nb [expr {$gate(B2) - $rule(licon.11) - $cut}]
set nap [device::between $gate(A2) $gate(A1) $mode]
set nbp [device::between $gate(B2) $gate(B1) $mode]
set supply(lower) [device::between $gate(A1) $gate(L1) $mode]
set supply(upper) [device::between $gate(B1) $gate(L1) $mode]
set xp [device::between $gate(L1) $gate(L2) $mode]
set xn [device::between $gate(L2) $gate(L3) $mode]
set pright [expr {$gate(L2) + $length + $rule(licon.11)}]
set nright [expr {$gate(L4) + $length + $rule(licon.11)}]

frame::build twinsite__a22o_nand_2 $sites [list [device::crossgap $xp [expr {$xp + $cut}] $mode]] $mode

# diffusion: n na | A2 | s | A1 | VGND | nb | s | na | X | na | s | nb | VGND, p VPWR | A2 | na | A1 | VPWR | nb | X | na | VPWR,
# and the same in the upper row with B and nb
frame::box ndiff [expr {$na - $rule(licon.5c)}] $n0 [expr {$nright + $cut + $rule(licon.5c)}] $n1
frame::box pdiff [expr {$na - $rule(licon.5a)}] $p0 [expr {$pright + $cut + $rule(licon.5a)}] $p1
frame::upper ndiff [expr {$nb - $rule(licon.5c)}] $n0 [expr {$nright + $cut + $rule(licon.5c)}] $n1
frame::upper pdiff [expr {$nb - $rule(licon.5a)}] $p0 [expr {$pright + $cut + $rule(licon.5a)}] $p1

# gate lines and pads
foreach name {A1 A2} {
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
foreach name {A1 A2 B1 B2 L1 L2 L4} {
    lassign [dict get $placed $name] line padleft padrow width
    set pin_rect($name) [device::pad $padleft $padrow $mode $width]
}

# n contacts, two cuts stacked
set enc [list $rule(licon.5c) $rule(licon.5a)]
foreach {row first middle} [list lower $na $supply(lower) upper $nb $supply(upper)] {
    foreach x [list $first $middle $xn $nright] {
        frame::cuts $row ndc [expr {$x - $rule(licon.5c)}] $n0 [expr {$x + $cut + $rule(licon.5c)}] $n1 -mode $mode -enc $enc
    }
}
set ntop [expr {$n1 - ($n1 - $n0 - 2 * $cut - $rule(licon.2)) / 2}]
set nbottom [expr {$n0 + ($n1 - $n0 - 2 * $cut - $rule(licon.2)) / 2}]

# p contacts, two cuts stacked
set enc [list $rule(licon.5a) $rule(licon.5c)]
foreach {row first output middle} [list lower $na $nap $supply(lower) upper $nb $nbp $supply(upper)] {
    foreach x [list $first $output $middle $xp $pright] {
        frame::cuts $row pdc [expr {$x - $rule(licon.5a)}] $p0 [expr {$x + $cut + $rule(licon.5a)}] $p1 -mode $mode -enc $enc
    }
}
set pbottom [expr {$p0 + ($p1 - $p0 - 2 * $cut - $rule(licon.2)) / 2 - $rule(li.5)}]
set ptop [expr {$p1 - ($p1 - $p0 - 2 * $cut - $rule(licon.2)) / 2 + $rule(li.5)}]

# li of both rows: supplies to their rails, the first stage outputs and X wide
# enough for two mcon side by side in the n row, columns in the p row
set long [expr {2 * $rule(m1.5) + 2 * $cut + $rule(ct.2)}]
set flat [expr {2 * $rule(m1.4) + $cut}]
foreach {row first output middle} [list lower $na $nap $supply(lower) upper $nb $nbp $supply(upper)] {
    set draw [expr {$row eq "lower" ? "frame::box" : "frame::upper"}]
    $draw locali [expr {$middle - $rule(li.5)}] -$frame::strip_half [expr {$middle + $cut + $rule(li.5)}] $ntop
    $draw locali [expr {$nright - $rule(li.5)}] -$frame::strip_half [expr {$nright + $cut + $rule(li.5)}] $ntop
    $draw locali [expr {$first - $rule(li.5)}] $nbottom [expr {$first - $rule(li.5) + $long - $rule(m1.5)}] $ntop
    $draw locali [expr {$xn - $rule(li.5)}] $nbottom [expr {$xn - $rule(li.5) + $long - $rule(m1.5)}] $ntop
    foreach x [list $first $middle $pright] {
        $draw locali $x $pbottom [expr {$x + $cut}] $frame::middle
    }
    $draw locali $output $pbottom [expr {$output + $cut}] $ptop
}
device::crossing $xp [expr {$xp + $cut}] $pbottom $mode
set xpin [list [expr {$xn - $rule(li.5)}] $nbottom [expr {$xn - $rule(li.5) + $long - $rule(m1.5)}] $ntop]

# gap li: na reaches its bridge pad past L1, the nb pads are joined past L2 and L3
set stub [expr {[lindex $pin_rect(A1) 2] + $rule(li.3)}]
frame::box locali $stub $c0 [lindex $pin_rect(L2) 0] $c1
frame::upper locali [lindex $pin_rect(L1) 2] $c0 [lindex $pin_rect(L4) 0] $c1

# met1: each first stage output joins n, p and its gate li in the gap, with a
# bar in the n row, a bar in the p row and one line between them at the gate
# li, so that no met1 lies over an input pad, where the router drops its via;
# X joins n and p in each row round the end of that line
set menc [list $rule(m1.5) $rule(m1.4)]
set venc [list $rule(m1.4) $rule(m1.5)]
set low [expr {($n0 + $n1) / 2 - $flat / 2}]
set high [expr {$frame::middle - $frame::rail_half - $rule(m1.2)}]
set gap [expr {($c0 + $c1) / 2 - $flat / 2}]
set turn [expr {$gap + $flat + $rule(m1.2)}]
foreach {row first output target} [list lower $na $nap $stub upper $nb $nbp [lindex $pin_rect(L1) 0]] {
    set draw [expr {$row eq "lower" ? "frame::box" : "frame::upper"}]
    set npad [expr {max($first - $rule(li.5) - $rule(m1.5), ($rule(m1.2) + 9) / 10 * 5)}]
    set gpad [expr {$target + $rule(li.5) - $rule(m1.5)}]
    set line [expr {$gpad + $rule(m1.1)}]
    frame::cuts $row mcon $npad $low [expr {$npad + $long}] [expr {$low + $flat}] -mode $mode -enc $menc
    $draw metal1 $npad $low $line [expr {$low + $flat}]
    set pmetal [expr {$output - $rule(m1.4)}]
    frame::cuts $row mcon $pmetal [expr {$high - $long}] [expr {$pmetal + $flat}] $high -mode $mode -enc $venc
    $draw metal1 $pmetal [expr {$high - $long}] [expr {$pmetal + $flat}] $high
    $draw metal1 $pmetal [expr {$high - $flat}] $line $high
    frame::cuts $row mcon $gpad $gap [expr {$gpad + $long}] [expr {$gap + $flat}] -mode $mode -enc $menc
    $draw metal1 $gpad $gap [expr {$gpad + $long}] [expr {$gap + $flat}]
    $draw metal1 $gpad $low $line $high

    set xpad [expr {$xn - $rule(li.5) - $rule(m1.5)}]
    frame::cuts $row mcon $xpad $low [expr {$xpad + $long}] [expr {$low + $flat}] -mode $mode -enc $menc
    $draw metal1 $xpad $low [expr {$xpad + $long}] [expr {$low + $flat}]
    set xmetal [expr {$xp - $rule(m1.4)}]
    frame::cuts $row mcon $xmetal [expr {$high - $long}] [expr {$xmetal + $flat}] $high -mode $mode -enc $venc
    $draw metal1 $xmetal $turn [expr {$xmetal + $flat}] $high
    $draw metal1 $xmetal $turn [expr {$xpad + $long}] [expr {$turn + $flat}]
    $draw metal1 [expr {$xpad + $long - $flat}] $low [expr {$xpad + $long}] [expr {$turn + $flat}]
}

# ports in the kit's order
frame::port A1 1 locali input signal {*}$pin_rect(A1)
frame::port A2 2 locali input signal {*}$pin_rect(A2)
frame::port B1 3 locali input signal {*}$pin_rect(B1)
frame::port B2 4 locali input signal {*}$pin_rect(B2)
frame::port X [frame::supplies 5] locali output signal {*}$xpin
