set mode redundant
device::context $mode
set diode [device::diodewidth $mode]
set outer [expr {$side + $diode + $rule(difftap.3)}]

# gate lines at the contacted pitch or wider, each padded in one gap and passing the other
set placed [device::place [list \
    [list B2 0 pad line] \
    [list B1 $pitch line pad] \
    [list A1 $pitch pad line] \
    [list A2 $pitch line pad]] $mode [expr {$outer + $reach}]]
set right [expr {[lindex [dict get $placed A2] 0] + $length + $reach + $outer}]
lassign [device::fit $placed $mode $right] sites placed
array set gate [device::gates $placed]

# x of the diffusion cuts: row ends, Y of the nmos, the p node between B1 and A1, Y and VPWR of the pmos
set end0 [expr {$gate(B2) - $rule(licon.11) - $cut}]
set end4 [expr {$gate(A2) + $length + $rule(licon.11)}]
# the terminal between B1 and A1 is longer than in twinsite__a22oi_2; its cuts
# sit at its right end, so that the Y li above the p strap holds the two mcon
# of the met1 join
set drain [expr {$gate(A1) - $rule(licon.11) - $cut}]
set middle $drain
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

frame::build twinsite__a22oi_ad_2 $sites [list [device::crossgap {*}$crossing $mode]] $mode

# diffusion; the n ends hold the one-direction enclosure in x, the p ends have it in y
frame::both ndiff [expr {$end0 - $rule(licon.5c)}] $n0 [expr {$end4 + $cut + $rule(licon.5c)}] $n1
frame::both pdiff [expr {$end0 - $rule(licon.5a)}] $p0 [expr {$end4 + $cut + $rule(licon.5a)}] $p1

# one poly line per input through both rows, padded in one gap
foreach name {B2 B1 A1 A2} {
    device::line $gate($name) both $mode
    lassign [dict get $placed $name] line padleft padrow width
    set pin_rect($name) [device::pad $padleft $padrow $mode $width]
}

# a diode beyond each end of the n diffusion in each row, tied to the nearest pad of its row
set dleft [expr {$end0 - $rule(licon.5c) - $rule(difftap.3) - $diode}]
set dright [expr {$end4 + $cut + $rule(licon.5c) + $rule(difftap.3)}]
foreach {input x row} [list B2 $dleft lower B1 $dleft upper A1 $dright lower A2 $dright upper] {
    device::tie [device::diode $x $row $mode] $pin_rect($input)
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
set nleft [expr {$end0 + $cut + $rule(li.5) + $rule(li.3)}]
frame::both locali $nleft $nbottom [expr {$drain + $cut + $rule(li.5)}] $ntop

# pmos: p | B2 | Y | B1 | p | A1 | VPWR | A2 | p
set enc [list $rule(licon.5a) $rule(licon.5c)]
foreach x [list $end0 $middle $end4] {
    frame::contacts pdc [expr {$x - $rule(licon.5a)}] $p0 [expr {$x + $cut + $rule(licon.5a)}] \
        [expr {$strap0 + 2 * $cut + $rule(licon.2) + $rule(licon.5c)}] -mode $mode -enc $enc
    frame::both locali $x $strap0 [expr {$x + $cut}] $column
}
frame::both locali [expr {$end0 - $rule(li.5)}] $strap0 [expr {$end4 + $cut + $rule(li.5)}] $strap1

set enc [list $rule(licon.5c) $rule(licon.5a)]
foreach x [list $output $supply] {
    frame::contacts pdc [expr {$x - $rule(licon.5c)}] [expr {$upper0 - $rule(licon.5a)}] \
        [expr {$x + $cut + $rule(licon.5c)}] $p1 -mode $mode -enc $enc
}
frame::both locali $yleft $upper0 $yright $uppertop
frame::both locali [expr {$supply - $rule(li.5)}] $upper0 [expr {$supply + $cut + $rule(li.5)}] $frame::middle
device::crossing {*}$crossing $uppertop $mode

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
set strap [expr {($metal0 + $metal1) / 2 - ($metal0 + $metal1) / 2 % $frame::grid - 150}]
frame::both metal1 $strap $low [expr {$strap + 300}] [expr {$high + [lindex $pad 1]}]

# ports in the kit's order
frame::port A1 1 locali input signal {*}$pin_rect(A1)
frame::port A2 2 locali input signal {*}$pin_rect(A2)
frame::port B1 3 locali input signal {*}$pin_rect(B1)
frame::port B2 4 locali input signal {*}$pin_rect(B2)
frame::port Y [frame::supplies 5] locali output signal $nleft $nbottom [expr {$drain + $cut + $rule(li.5)}] $ntop
