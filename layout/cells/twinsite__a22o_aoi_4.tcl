set mode redundant
device::context $mode

# each row holds a whole AOI and two inverter fingers on lines through both
# rows, A2 A1 B1 B2 INV INVB; the AOI's p diffusion ends on its stack node, so
# the inverter's p diffusion starts difftap.3 past it. A1 and the bridged Z pad
# lie in the lower gap, which leaves the B lines free for Z on li, and A2, B1
# and B2 are padded in the upper gap
set break [expr {$length + 2 * ($rule(licon.11) + $cut + $rule(licon.5a)) + $rule(difftap.3)}]
set placed [device::place [list \
    [list A2 $pitch line pad] \
    [list A1 $pitch pad line] \
    [list B1 $pitch line pad] \
    [list B2 $pitch line pad] \
    [list INV $break pad line] \
    [list INVB $pitch under line]] $mode [expr {$side + $reach}]]

# the right VGND column rises li.5 past its cuts and must keep li.3 from the Z
# pad li in the diagonal, which moves its contact right of licon.11
set ntop [expr {$n1 - ($n1 - $n0 - 2 * $cut - $rule(licon.2)) / 2}]
set nbottom [expr {$n0 + ($n1 - $n0 - 2 * $cut - $rule(licon.2)) / 2}]
set rise [expr {$c0 - $ntop - $rule(li.5)}]
set clear 0
if {$rise < $rule(li.3)} {
    set clear [expr {sqrt($rule(li.3) ** 2 - $rise ** 2)}]
    set clear [expr {int(ceil($clear / $frame::grid)) * $frame::grid}]
}
lassign [dict get $placed INV] line padleft padrow width
set padli [expr {$padleft + $width - $rule(licon.8) + $rule(li.5)}]
set last [expr {[lindex [dict get $placed INVB] 0] + $length}]
set endgap [expr {max($rule(licon.11), $padli + $clear - $last)}]
set right [expr {$last + $endgap + $cut + $rule(licon.5c) + $side}]
lassign [device::fit $placed $mode $right] sites placed
array set gate [device::gates $placed]

# x of the diffusion cuts
set end0 [expr {$gate(A2) - $rule(licon.11) - $cut}]
set supply [device::between $gate(A2) $gate(A1) $mode]
set drain [device::between $gate(A1) $gate(B1) $mode]
set output [device::between $gate(B1) $gate(B2) $mode]
set mend [expr {$gate(B2) + $length + $rule(licon.11)}]
set vgnd [device::between $gate(B2) $gate(INV) $mode]
set vpwr [expr {$gate(INV) - $rule(licon.11) - $cut}]
set xout [device::between $gate(INV) $gate(INVB) $mode]
set end1 [expr {$gate(INVB) + $length + $endgap}]

# the p node is strapped along the bottom of the p diffusion, Z and VPWR are contacted above it
set strap0 [expr {$p0 + $rule(licon.5c)}]
set strap1 [expr {$strap0 + $cut}]
set column [expr {$strap0 + 2 * $cut + $rule(licon.2) + $rule(li.5)}]
set upper0 [expr {$strap1 + $rule(li.3)}]
set uppertop [expr {$p1 - $rule(licon.5a)}]
set pbottom [expr {$p0 + ($p1 - $p0 - 2 * $cut - $rule(licon.2)) / 2 - $rule(li.5)}]

# Z li above the strap, clear of the p node columns; Z crosses VPWR at its left
# end, so that the VPWR piece beyond holds two rail mcon
set zspan [list [expr {$drain + $cut + $rule(li.3)}] [expr {$mend - $rule(li.3)}]]
set zcross [lindex $zspan 0]

# X crosses straight from the lower p contact to the upper n contact. Right of
# it the VPWR strip would hold one rail mcon, so the strip stops at the X
# crossing and the right VPWR column is tied to the rail on met1
frame::build twinsite__a22o_aoi_4 $sites [list \
    [device::crossgap $zcross [expr {$zcross + $rule(li.1)}] $mode] \
    [list [lindex [device::crossgap $xout [expr {$xout + $cut}] $mode] 0] [expr {$sites * $frame::site}]]] $mode

# diffusion: n VGND | A2 | n | A1 | Z | B1 | n | B2 | VGND | INV | X | INVB | VGND,
# p m | A2 | VPWR | A1 | m | B1 | Z | B2 | m, then VPWR | INV | X | INVB | VPWR
frame::both ndiff [expr {$end0 - $rule(licon.5c)}] $n0 [expr {$end1 + $cut + $rule(licon.5c)}] $n1
frame::both pdiff [expr {$end0 - $rule(licon.5a)}] $p0 [expr {$mend + $cut + $rule(licon.5a)}] $p1
frame::both pdiff [expr {$vpwr - $rule(licon.5a)}] $p0 [expr {$end1 + $cut + $rule(licon.5a)}] $p1

# gate lines and pads
foreach name [array names gate] {
    device::line $gate($name) both $mode
}
dict for {name place} $placed {
    lassign $place line padleft padrow width
    if {$padleft ne ""} {
        set pin_rect($name) [device::pad $padleft $padrow $mode $width]
    }
}

# n contacts, two cuts stacked
set enc [list $rule(licon.5c) $rule(licon.5a)]
foreach x [list $end0 $drain $vgnd $xout $end1] {
    frame::contacts ndc [expr {$x - $rule(licon.5c)}] $n0 [expr {$x + $cut + $rule(licon.5c)}] $n1 -mode $mode -enc $enc
}

# n li: VGND to the outer rail; the right column reaches li.5 past its cuts in y,
# so that X has room for two mcon side by side
foreach x [list $end0 $vgnd] {
    frame::both locali [expr {$x - $rule(li.5)}] -$frame::strip_half [expr {$x + $cut + $rule(li.5)}] $ntop
}
frame::both locali $end1 -$frame::strip_half [expr {$end1 + $cut}] [expr {$ntop + $rule(li.5)}]

# p contacts of the AOI: the p node from the bottom, Z and VPWR above the strap
set enc [list $rule(licon.5a) $rule(licon.5c)]
foreach x [list $end0 $drain $mend] {
    frame::contacts pdc [expr {$x - $rule(licon.5a)}] $p0 [expr {$x + $cut + $rule(licon.5a)}] \
        [expr {$strap0 + 2 * $cut + $rule(licon.2) + $rule(licon.5c)}] -mode $mode -enc $enc
    frame::both locali $x $strap0 [expr {$x + $cut}] $column
}
frame::both locali [expr {$end0 - $rule(li.5)}] $strap0 [expr {$mend + $cut + $rule(li.5)}] $strap1
set enc [list $rule(licon.5c) $rule(licon.5a)]
foreach x [list $supply $output] {
    frame::contacts pdc [expr {$x - $rule(licon.5c)}] [expr {$upper0 - $rule(licon.5a)}] \
        [expr {$x + $cut + $rule(licon.5c)}] $p1 -mode $mode -enc $enc
}
frame::both locali [expr {$supply - $rule(li.5)}] $upper0 [expr {$supply + $cut + $rule(li.5)}] $frame::middle
frame::both locali [lindex $zspan 0] $upper0 [lindex $zspan 1] $uppertop
device::crossing $zcross [expr {$zcross + $rule(li.1)}] $uppertop $mode

# p contacts of the inverter, full height
set enc [list $rule(licon.5a) $rule(licon.5c)]
foreach x [list $vpwr $xout $end1] {
    frame::contacts pdc [expr {$x - $rule(licon.5a)}] $p0 [expr {$x + $cut + $rule(licon.5a)}] $p1 -mode $mode -enc $enc
}
frame::both locali $vpwr $pbottom [expr {$vpwr + $cut}] $frame::middle
frame::box locali $end1 $pbottom [expr {$end1 + $cut}] [frame::mirror $pbottom]

# met1 sizes: pads of two mcon, along (long) or across (flat)
set long [expr {2 * $rule(m1.5) + 2 * $cut + $rule(ct.2)}]
set flat [expr {2 * $rule(m1.4) + $cut}]
set menc [list $rule(m1.5) $rule(m1.4)]
set venc [list $rule(m1.4) $rule(m1.5)]
set low [expr {($n0 + $n1) / 2 - $flat / 2}]
set high [expr {$frame::middle - $frame::rail_half - $rule(m1.2)}]
set gap [expr {($c0 + $c1) / 2 - $flat / 2}]

# X: the upper n contact runs straight up through its gap and under VPWR to the
# lower p contact; the lower n contact, under the Z pad, joins it on met1 over the pad
set xli [expr {$vgnd + $cut + $rule(li.5) + $rule(li.3)}]
if {$xli + $long - 2 * $rule(m1.5) > $end1 - $rule(li.3)} {
    error "no room for two mcon on the lower X contact"
}
set xn [list $xli $nbottom [expr {$xli + $long - 2 * $rule(m1.5)}] $ntop]
frame::box locali {*}$xn
frame::box locali [expr {$xout - $rule(li.5)}] $nbottom [expr {$xout + $cut + $rule(li.5)}] $ntop
frame::upper locali [expr {$xout - $rule(li.5)}] $nbottom [expr {$xout + $cut + $rule(li.5)}] $ntop
frame::box locali $xout $pbottom [expr {$xout + $cut}] [frame::mirror $nbottom]
set xpad [expr {$xli - $rule(m1.5)}]
frame::cuts lower mcon $xpad $low [expr {$xpad + $long}] [expr {$low + $flat}] -mode $mode -enc $menc
frame::box metal1 $xpad $low [expr {$xpad + $long}] [expr {$low + $flat}]
set xmetal [expr {$xout - $rule(m1.4)}]
frame::cuts lower mcon $xmetal [expr {$high - $long}] [expr {$xmetal + $flat}] $high -mode $mode -enc $venc
frame::box metal1 $xmetal $low [expr {$xmetal + $flat}] $high

# the right VPWR column is tied to the rail in each row by two mcon under a met1 tab
set tab [expr {$frame::middle - $frame::rail_half - $long}]
frame::contacts mcon [expr {$end1 - $rule(m1.4)}] $tab [expr {$end1 + $cut + $rule(m1.4)}] \
    [expr {$frame::middle - $frame::rail_half}] -mode $mode -enc $venc
frame::both metal1 [expr {$end1 - $rule(m1.4)}] $tab [expr {$end1 + $cut + $rule(m1.4)}] [expr {$frame::middle - $frame::rail_half}]

# Z of the lower row: the n contact climbs into the gap beside the A1 pad and
# runs on li over the B lines to the Z pad; the p contact drops to that li on met1
set zcolumn [expr {[lindex $pin_rect(A1) 2] + $rule(li.3)}]
frame::box locali [expr {$drain - $rule(li.5)}] $nbottom [expr {$zcolumn + $rule(li.1)}] $ntop
frame::box locali $zcolumn $nbottom [expr {$zcolumn + $rule(li.1)}] $c1
frame::box locali $zcolumn $c0 [lindex $pin_rect(INV) 0] $c1
lassign $zspan z0 z1
set zpad [expr {($z0 + $z1 - $long) / 2}]
set zpad [expr {$zpad - $zpad % $frame::grid}]
frame::cuts lower mcon $zpad [expr {$high - $flat}] [expr {$zpad + $long}] $high -mode $mode -enc $menc
frame::cuts lower mcon $zpad $gap [expr {$zpad + $long}] [expr {$gap + $flat}] -mode $mode -enc $menc
frame::box metal1 $zpad [expr {$high - $flat}] [expr {$zpad + $long}] $high
frame::box metal1 $zpad $gap [expr {$zpad + $long}] [expr {$gap + $flat}]
frame::box metal1 $zpad $gap [expr {$zpad + $flat}] $high

# Z of the upper row: the n contact joins the p contact on met1, up beside the
# A1 line and left of the B1 pad, and along under VPWR
set zli [expr {$drain - $rule(li.5)}]
frame::upper locali $zli $nbottom [expr {$zli + $long - 2 * $rule(m1.5)}] $ntop
set znpad [expr {$zli - $rule(m1.5)}]
frame::cuts upper mcon $znpad $low [expr {$znpad + $long}] [expr {$low + $flat}] -mode $mode -enc $menc
frame::upper metal1 $znpad $low [expr {$znpad + $long}] [expr {$low + $flat}]
frame::cuts upper mcon $zpad [expr {$high - $flat}] [expr {$zpad + $long}] $high -mode $mode -enc $menc
frame::upper metal1 $znpad [expr {$high - $flat}] [expr {$zpad + $long}] $high
frame::upper metal1 $znpad $low [expr {$znpad + $rule(m1.1)}] $high
if {$znpad + $rule(m1.1) > [lindex [dict get $placed B1] 1]} {
    error "the upper Z met1 lies over the B1 pad"
}

# ports in the kit's order
frame::port A1 1 locali input signal {*}$pin_rect(A1)
frame::port A2 2 locali input signal {*}$pin_rect(A2)
frame::port B1 3 locali input signal {*}$pin_rect(B1)
frame::port B2 4 locali input signal {*}$pin_rect(B2)
frame::port X [frame::supplies 5] locali output signal {*}$xn
