set mode redundant
device::context $mode

# NAND(A) at the left and NAND(B) at the right, one finger of each device in
# each row; the output NAND's eight lines run through both rows, na nb nb na
# na nb nb na, with p diffusion under the first four only. The na pads lie in
# the lower gap and the nb pads in the upper one
set open [expr {$length + $rule(poly.2)}]
set pend [expr {$length + $rule(licon.11) + $cut + $rule(licon.5a) + $rule(poly.4)}]
set placed [device::place [list \
    [list A2 $pitch pad line] \
    [list A1 $pitch line pad] \
    [list L1 $pitch pad line] \
    [list L2 $pitch line pad] \
    [list L3 $pitch line under] \
    [list L4 $pitch pad line] \
    [list L5 $pend under line] \
    [list L6 $open line pad] \
    [list L7 $pitch line under] \
    [list L8 $open pad line] \
    [list B1 $pend line pad] \
    [list B2 $pitch pad line]] $mode [expr {$side + $reach}]]
set right [expr {[lindex [dict get $placed B2] 0] + $length + $reach + $side}]
lassign [device::fit $placed $mode $right] sites placed
array set gate [device::gates $placed]
set width [expr {$sites * $frame::site}]

# x of the diffusion cuts
set na [expr {$gate(A2) - $rule(licon.11) - $cut}]
set nb [expr {$gate(B2) + $length + $rule(licon.11)}]
set supply(left) [device::between $gate(A1) $gate(L1) $mode]
set xp(left) [device::between $gate(L1) $gate(L2) $mode]
set middle [device::between $gate(L2) $gate(L3) $mode]
set xp(right) [device::between $gate(L3) $gate(L4) $mode]
set pright [expr {$gate(L4) + $length + $rule(licon.11)}]
set ground [device::between $gate(L4) $gate(L5) $mode]
set xn [device::between $gate(L6) $gate(L7) $mode]
set supply(right) [device::between $gate(L8) $gate(B1) $mode]
set bleft [expr {$gate(B1) - $rule(licon.11) - $cut}]
set nbp [device::between $gate(B1) $gate(B2) $mode]

# na and nb cross VPWR at their p contacts. The strip pieces outside them
# must each hold two rail mcon, so the na contact sits right of the middle of
# its terminal, where the first piece would hold one
set mcon(second) [expr {$frame::mcon_first + $frame::site}]
set mcon(last) [expr {$frame::mcon_first + ($width - $frame::mcon_first - $frame::mcon_size) / $frame::site * $frame::site}]
set nap [expr {max([device::between $gate(A2) $gate(A1) $mode], $mcon(second) + $frame::mcon_size + $rule(li.3))}]
if {$nap + $cut + $rule(licon.11) > $gate(A1)} {
    error "the na contact at $nap leaves the first VPWR piece one mcon"
}
if {$nbp + $cut + $rule(li.3) > $mcon(last) - $frame::site} {
    error "the nb contact at $nbp leaves the last VPWR piece one mcon"
}

frame::build twinsite__a22o_nand_4 $sites [list \
    [device::crossgap $nap [expr {$nap + $cut}] $mode] \
    [device::crossgap $xp(right) [expr {$xp(right) + $cut}] $mode] \
    [device::crossgap $nbp [expr {$nbp + $cut}] $mode]] $mode

# diffusion, both rows:
# n na | A2 | s | A1 | VGND | na | s | nb | X | nb | s | na | VGND | na | s | nb | X | nb | s | na | VGND | B1 | s | B2 | nb
# p VPWR | A2 | na | A1 | VPWR | na | X | nb | VPWR | nb | X | na | VPWR and VPWR | B1 | nb | B2 | VPWR
frame::both ndiff [expr {$na - $rule(licon.5c)}] $n0 [expr {$nb + $cut + $rule(licon.5c)}] $n1
frame::both pdiff [expr {$na - $rule(licon.5a)}] $p0 [expr {$pright + $cut + $rule(licon.5a)}] $p1
frame::both pdiff [expr {$bleft - $rule(licon.5a)}] $p0 [expr {$nb + $cut + $rule(licon.5a)}] $p1

# gate lines and pads
foreach name {A2 A1 L1 L2 L3 L4 B1 B2} {
    device::line $gate($name) both $mode
}
foreach name {L5 L6 L7 L8} {
    device::line $gate($name) both $mode none
}
dict for {name place} $placed {
    lassign $place line padleft padrow padwidth
    if {$padleft ne ""} {
        set pin_rect($name) [device::pad $padleft $padrow $mode $padwidth]
    }
}

# n contacts, two cuts stacked
set enc [list $rule(licon.5c) $rule(licon.5a)]
foreach x [list $na $supply(left) $middle $ground $xn $supply(right) $nb] {
    frame::contacts ndc [expr {$x - $rule(licon.5c)}] $n0 [expr {$x + $cut + $rule(licon.5c)}] $n1 -mode $mode -enc $enc
}
set ntop [expr {$n1 - ($n1 - $n0 - 2 * $cut - $rule(licon.2)) / 2}]
set nbottom [expr {$n0 + ($n1 - $n0 - 2 * $cut - $rule(licon.2)) / 2}]

# p contacts, two cuts stacked
set enc [list $rule(licon.5a) $rule(licon.5c)]
foreach x [list $na $nap $supply(left) $xp(left) $middle $xp(right) $pright $bleft $nbp $nb] {
    frame::contacts pdc [expr {$x - $rule(licon.5a)}] $p0 [expr {$x + $cut + $rule(licon.5a)}] $p1 -mode $mode -enc $enc
}
set pbottom [expr {$p0 + ($p1 - $p0 - 2 * $cut - $rule(licon.2)) / 2 - $rule(li.5)}]
set ptop [expr {$p1 - ($p1 - $p0 - 2 * $cut - $rule(licon.2)) / 2 + $rule(li.5)}]

# li of both rows: supply columns, n contacts wide enough for two mcon side
# by side, na, nb and X crossing VPWR, and the left X column
set long [expr {2 * $rule(m1.5) + 2 * $cut + $rule(ct.2)}]
set flat [expr {2 * $rule(m1.4) + $cut}]
foreach x [list $supply(left) $ground $supply(right)] {
    frame::both locali [expr {$x - $rule(li.5)}] -$frame::strip_half [expr {$x + $cut + $rule(li.5)}] $ntop
}
foreach x [list $na $middle $xn $nb] {
    frame::both locali [expr {$x - $rule(li.5)}] $nbottom [expr {$x - $rule(li.5) + $long - $rule(m1.5)}] $ntop
}
foreach x [list $na $supply(left) $middle $pright $bleft $nb] {
    frame::both locali $x $pbottom [expr {$x + $cut}] $frame::middle
}
foreach x [list $nap $xp(right) $nbp] {
    device::crossing $x [expr {$x + $cut}] $pbottom $mode
}
frame::both locali $xp(left) $pbottom [expr {$xp(left) + $cut}] $ptop

# na pads joined along the lower gap, nb pads along the upper one
frame::box locali [lindex $pin_rect(L1) 0] $c0 [lindex $pin_rect(L8) 2] $c1
frame::upper locali [lindex $pin_rect(L2) 0] $c0 [lindex $pin_rect(L6) 2] $c1

# met1. na and nb reach their far n contacts on a line along the cell side,
# outside the A2 and B2 pads, and their gap li on the first and last output
# pad, so that no met1 lies over an input pad, where the router drops its via
set menc [list $rule(m1.5) $rule(m1.4)]
set venc [list $rule(m1.4) $rule(m1.5)]
set low [expr {($n0 + $n1) / 2 - $flat / 2}]
set high [expr {$frame::middle - $frame::rail_half - $rule(m1.2)}]
set gap [expr {($c0 + $c1) / 2 - $flat / 2}]
set edge [expr {$na - $rule(li.5) - $rule(m1.5)}]
set outer(left) [list $edge [expr {$edge + $rule(m1.1)}]]
set outer(right) [list [expr {$width - $edge - $rule(m1.1)}] [expr {$width - $edge}]]
foreach {side pad} {left A2 right B2} {
    lassign $outer($side) x0 x1
    lassign $pin_rect($pad) l0 l1 l2 l3
    if {$x1 > $l0 && $x0 < $l2} {error "the $side met1 line lies over the $pad pad"}
}

proc row_draw {row} {
    expr {$row eq "lower" ? "frame::box" : "frame::upper"}
}

# two mcon side by side on the li of an n contact or of a gap pad
proc mcon_pad {row x y} {
    global long flat mode menc
    frame::cuts $row mcon $x $y [expr {$x + $long}] [expr {$y + $flat}] -mode $mode -enc $menc
    [row_draw $row] metal1 $x $y [expr {$x + $long}] [expr {$y + $flat}]
}

# two mcon stacked on a p column, below the VPWR rail
proc mcon_column {row x} {
    global long flat mode venc rule cut high
    set x0 [expr {$x - $rule(m1.4)}]
    frame::cuts $row mcon $x0 [expr {$high - $long}] [expr {$x0 + $flat}] $high -mode $mode -enc $venc
    [row_draw $row] metal1 $x0 [expr {$high - $long}] [expr {$x0 + $flat}] $high
}

# na and nb in each row
foreach row {lower upper} {
    set draw [row_draw $row]
    foreach {x side column} [list $na left $nap $nb right $nbp] {
        lassign $outer($side) x0 x1
        mcon_pad $row [expr {$x - $rule(li.5) - $rule(m1.5)}] $low
        mcon_column $row $column
        $draw metal1 $x0 $low $x1 $high
        set bar [list [expr {min($x0, $column - $rule(m1.4))}] [expr {max($x1, $column + $cut + $rule(m1.4))}]]
        $draw metal1 [lindex $bar 0] [expr {$high - $flat}] [lindex $bar 1] $high
    }
}

# na and nb down to their gap li
set landing(lower) [expr {[lindex $pin_rect(L1) 0] + $rule(li.5) - $rule(m1.5)}]
set landing(upper) [expr {[lindex $pin_rect(L6) 2] - $rule(li.5) + $rule(m1.5) - $long}]
mcon_pad lower $landing(lower) $gap
frame::box metal1 $landing(lower) $gap [expr {$landing(lower) + $flat}] $high
frame::box metal1 $edge [expr {$high - $flat}] [expr {$landing(lower) + $flat}] $high
mcon_pad upper $landing(upper) $gap
frame::upper metal1 [expr {$landing(upper) + $long - $flat}] $gap [expr {$landing(upper) + $long}] $high
frame::upper metal1 [expr {$landing(upper) + $long - $flat}] [expr {$high - $flat}] [lindex $outer(right) 1] $high

# X in each row
foreach row {lower upper} {
    set draw [row_draw $row]
    foreach x [list $middle $xn] {
        mcon_pad $row [expr {$x - $rule(li.5) - $rule(m1.5)}] $low
    }
    $draw metal1 [expr {$middle - $rule(li.5) - $rule(m1.5)}] $low [expr {$xn - $rule(li.5) - $rule(m1.5) + $long}] [expr {$low + $flat}]
    foreach x [list $xp(left) $xp(right)] {
        mcon_column $row $x
    }
    $draw metal1 [expr {$xp(right) - $rule(m1.4)}] $low [expr {$xp(right) - $rule(m1.4) + $flat}] $high
    $draw metal1 [expr {$xp(left) - $rule(m1.4)}] [expr {$high - $flat}] [expr {$xp(right) - $rule(m1.4) + $flat}] $high
}

# ports in the kit's order
set xpin [list [expr {$middle - $rule(li.5)}] $nbottom [expr {$middle - $rule(li.5) + $long - $rule(m1.5)}] $ntop]
frame::port A1 1 locali input signal {*}$pin_rect(A1)
frame::port A2 2 locali input signal {*}$pin_rect(A2)
frame::port B1 3 locali input signal {*}$pin_rect(B1)
frame::port B2 4 locali input signal {*}$pin_rect(B2)
frame::port X [frame::supplies 5] locali output signal {*}$xpin
