set mode redundant
device::context $mode
set diode [device::diodewidth $mode]
set outer [expr {$side + $diode + $rule(difftap.3)}]

# the twinsite__a22oi_4 row with its halves apart, each with a VGND end
# contact, so that a diode for A1 and one for A2 fit between them; the A pads
# are joined on li in their gaps across the middle and each outer B pair on met1
set split [expr {$length + 2 * $reach + 2 * $rule(difftap.3) + $diode}]
set placed [device::place [list \
    [list B2,left 0 pad line] \
    [list B1,left $pitch line pad] \
    [list A1,left $pitch pad line] \
    [list A2,left $pitch line pad] \
    [list A2,right $split line pad] \
    [list A1,right $pitch pad line] \
    [list B1,right $pitch line pad] \
    [list B2,right $pitch pad line]] $mode [expr {$outer + $reach}]]
set right [expr {[lindex [dict get $placed B2,right] 0] + $length + $reach + $side}]
lassign [device::fit $placed $mode $right] sites placed
array set gate [device::gates $placed]

# x of the diffusion cuts: row ends and the VGND ends of the halves, then per
# half Y of the nmos and the p node between B1 and A1, Y and VPWR of the pmos
set end0 [expr {$gate(B2,left) - $rule(licon.11) - $cut}]
set end4 [expr {$gate(B2,right) + $length + $rule(licon.11)}]
set centre(left) [expr {$gate(A2,left) + $length + $rule(licon.11)}]
set centre(right) [expr {$gate(A2,right) - $rule(licon.11) - $cut}]
# the terminals between B1 and A1 are longer than the contacted pitch; their
# cuts sit at the end next to A1, so that the Y li above the p strap beside
# them holds two mcon side by side
set drain(left) [expr {$gate(A1,left) - $rule(licon.11) - $cut}]
set drain(right) [expr {$gate(A1,right) + $length + $rule(licon.11)}]
set output(left) [device::between $gate(B2,left) $gate(B1,left) $mode]
set output(right) [device::between $gate(B1,right) $gate(B2,right) $mode]
set supply(left) [device::between $gate(A1,left) $gate(A2,left) $mode]
set supply(right) [device::between $gate(A2,right) $gate(A1,right) $mode]

# the p node is strapped on li along the bottom of the p diffusion, Y and VPWR are contacted above it
set strap0 [expr {$p0 + $rule(licon.5c)}]
set strap1 [expr {$strap0 + $cut}]
set column [expr {$strap0 + 2 * $cut + $rule(licon.2) + $rule(li.5)}]
set upper0 [expr {$strap1 + $rule(li.3)}]
set uppertop [expr {$p1 - $rule(licon.5a)}]

# Y li over the p diffusion of each half, clear of the p node columns, crossing
# under VPWR at its end nearer the middle of the cell
set yspan(left) [list [expr {$end0 + $cut + $rule(li.3)}] [expr {$drain(left) - $rule(li.3)}]]
set yspan(right) [list [expr {$drain(right) + $cut + $rule(li.3)}] [expr {$end4 - $rule(li.3)}]]
set crossing(left) [list [expr {[lindex $yspan(left) 1] - $rule(li.1)}] [lindex $yspan(left) 1]]
set crossing(right) [list [lindex $yspan(right) 0] [expr {[lindex $yspan(right) 0] + $rule(li.1)}]]

frame::build twinsite__a22oi_ad_4 $sites [list [device::crossgap {*}$crossing(left) $mode] \
    [device::crossgap {*}$crossing(right) $mode]] $mode

# diffusion; the n ends hold the one-direction enclosure in x, the p ends have it in y
frame::both ndiff [expr {$end0 - $rule(licon.5c)}] $n0 [expr {$centre(left) + $cut + $rule(licon.5c)}] $n1
frame::both ndiff [expr {$centre(right) - $rule(licon.5c)}] $n0 [expr {$end4 + $cut + $rule(licon.5c)}] $n1
frame::both pdiff [expr {$end0 - $rule(licon.5a)}] $p0 [expr {$end4 + $cut + $rule(licon.5a)}] $p1

# one poly line per finger through both rows, padded in one gap
foreach name [array names gate] {
    device::line $gate($name) both $mode
}
dict for {name place} $placed {
    lassign $place line padleft padrow width
    if {$padleft ne ""} {
        set pin_rect($name) [device::pad $padleft $padrow $mode $width]
    }
}

# the A1 pads joined over the A2 lines, the A2 pads across the middle
set join(A1) [list [lindex $pin_rect(A1,left) 2] $c0 [lindex $pin_rect(A1,right) 0] $c1]
set join(A2) [list [lindex $pin_rect(A2,left) 2] [frame::mirror $c1] [lindex $pin_rect(A2,right) 0] [frame::mirror $c0]]
frame::box locali {*}$join(A1)
frame::box locali {*}$join(A2)

# diodes for B2 and B1 beyond the left end of the n diffusion, for A1 and A2
# between the halves
set dleft [expr {$end0 - $rule(licon.5c) - $rule(difftap.3) - $diode}]
set dmiddle [expr {$centre(left) + $cut + $rule(licon.5c) + $rule(difftap.3)}]
device::tie [device::diode $dleft lower $mode] $pin_rect(B2,left)
device::tie [device::diode $dleft upper $mode] $pin_rect(B1,left)
device::tie [device::diode $dmiddle lower $mode] $join(A1)
device::tie [device::diode $dmiddle upper $mode] $join(A2)

# nmos: VGND | B2 | n | B1 | Y | A1 | n | A2 | VGND || VGND | A2 | n | A1 | Y | B1 | n | B2 | VGND
set enc [list $rule(licon.5c) $rule(licon.5a)]
foreach x [list $end0 $drain(left) $centre(left) $centre(right) $drain(right) $end4] {
    frame::contacts ndc [expr {$x - $rule(licon.5c)}] $n0 [expr {$x + $cut + $rule(licon.5c)}] $n1 -mode $mode -enc $enc
}
set ntop [expr {$n1 - ($n1 - $n0 - 2 * $cut - $rule(licon.2)) / 2}]
set nbottom [expr {$n0 + ($n1 - $n0 - 2 * $cut - $rule(licon.2)) / 2}]
foreach x [list $end0 $centre(left) $centre(right) $end4] {
    frame::both locali [expr {$x - $rule(li.5)}] -$frame::strip_half [expr {$x + $cut + $rule(li.5)}] $ntop
}

# pmos: p | B2 | Y | B1 | p | A1 | VPWR | A2 | p | A2 | VPWR | A1 | p | B1 | Y | B2 | p
set enc [list $rule(licon.5a) $rule(licon.5c)]
foreach x [list $end0 $drain(left) $centre(left) $centre(right) $drain(right) $end4] {
    frame::contacts pdc [expr {$x - $rule(licon.5a)}] $p0 [expr {$x + $cut + $rule(licon.5a)}] \
        [expr {$strap0 + 2 * $cut + $rule(licon.2) + $rule(licon.5c)}] -mode $mode -enc $enc
    frame::both locali $x $strap0 [expr {$x + $cut}] $column
}
frame::both locali [expr {$end0 - $rule(li.5)}] $strap0 [expr {$end4 + $cut + $rule(li.5)}] $strap1

set enc [list $rule(licon.5c) $rule(licon.5a)]
foreach half {left right} {
    foreach x [list $output($half) $supply($half)] {
        frame::contacts pdc [expr {$x - $rule(licon.5c)}] [expr {$upper0 - $rule(licon.5a)}] \
            [expr {$x + $cut + $rule(licon.5c)}] $p1 -mode $mode -enc $enc
    }
    frame::both locali [lindex $yspan($half) 0] $upper0 [lindex $yspan($half) 1] $uppertop
    frame::both locali [expr {$supply($half) - $rule(li.5)}] $upper0 \
        [expr {$supply($half) + $cut + $rule(li.5)}] $frame::middle
    device::crossing {*}$crossing($half) $uppertop $mode
}

# Y of the nmos reaches the gap through the room between two pads, as near to
# its contact as that room allows, and ends li.3 below the p strap
set passwidth $rule(ct.1)
set passage(lower,left) [device::passage [lindex $pin_rect(B2,left) 2] [lindex $pin_rect(A1,left) 0] $drain(left) $passwidth $mode]
set passage(lower,right) [device::passage [lindex $pin_rect(A1,right) 2] [lindex $pin_rect(B2,right) 0] $drain(right) $passwidth $mode]
set passage(upper,left) [device::passage [lindex $pin_rect(B1,left) 2] [lindex $pin_rect(A2,left) 0] $drain(left) $passwidth $mode]
set passage(upper,right) [device::passage [lindex $pin_rect(A2,right) 2] [lindex $pin_rect(B1,right) 0] $drain(right) $passwidth $mode]
set passtop [expr {$strap0 - $rule(li.3)}]

foreach row {lower upper} {
    set draw [expr {$row eq "lower" ? "frame::box" : "frame::upper"}]
    foreach half {left right} {
        set x $passage($row,$half)
        set x0 [expr {min($x, $drain($half) - $rule(li.5))}]
        set x1 [expr {max($x + $passwidth, $drain($half) + $cut + $rule(li.5))}]
        $draw locali $x0 $nbottom $x1 $ntop
        $draw locali $x $nbottom [expr {$x + $passwidth}] $passtop
        set nrect($row,$half) [list $x0 $nbottom $x1 $ntop]
    }
}

# met1: in each row and half Y climbs from its column over the p strap to a bar
# under VPWR that joins both halves and the Y li above the strap; B2 of the
# lower row and B1 of the upper row are joined by a bar along the outer rail,
# below the Y columns, so that no met1 lies over an A pad
set long [expr {2 * $rule(m1.5) + 2 * $cut + $rule(ct.2)}]
set flat [expr {2 * $rule(m1.4) + $cut}]
set high [expr {$frame::middle - $frame::rail_half - $rule(m1.2) - $flat}]
set climb [expr {$passtop + $rule(m1.5) - $long}]
set bar0 [expr {$frame::rail_half + $rule(m1.2)}]
set bar1 [expr {$climb - $rule(m1.2)}]
if {$bar1 - $bar0 < $rule(m1.1)} {error "no room for the B bar under the Y columns"}

set menc [list $rule(m1.5) $rule(m1.4)]
set venc [list $rule(m1.4) $rule(m1.5)]
set extent(left) {}
set extent(right) {}
foreach half {left right} {
    lassign $yspan($half) y0 y1
    set x [expr {($y0 + $y1 - $long) / 2}]
    set x [expr {$x - $x % $frame::grid}]
    frame::contacts mcon $x $high [expr {$x + $long}] [expr {$high + $flat}] -mode $mode -enc $menc
    lappend extent(left) $x
    lappend extent(right) [expr {$x + $long}]
}
foreach row {lower upper} {
    set draw [expr {$row eq "lower" ? "frame::box" : "frame::upper"}]
    foreach half {left right} {
        set x0 [expr {$passage($row,$half) - $rule(m1.4)}]
        set x1 [expr {$passage($row,$half) + $passwidth + $rule(m1.4)}]
        frame::cuts $row mcon $x0 $climb $x1 [expr {$climb + $long}] -mode $mode -enc $venc
        $draw metal1 $x0 $climb $x1 [expr {$high + $flat}]
        lappend extent(left) $x0
        lappend extent(right) $x1
    }
}
frame::both metal1 [tcl::mathfunc::min {*}$extent(left)] $high [tcl::mathfunc::max {*}$extent(right)] [expr {$high + $flat}]

set padtop [expr {$c1 + $rule(m1.4)}]
foreach {row input} {lower B2 upper B1} {
    set draw [expr {$row eq "lower" ? "frame::box" : "frame::upper"}]
    set ends {}
    foreach half {left right} {
        set li $pin_rect($input,$half)
        set x [expr {([lindex $li 0] + [lindex $li 2] - $long) / 2}]
        set x [expr {$x - $x % $frame::grid}]
        frame::cuts $row mcon $x [expr {$c0 - $rule(m1.4)}] [expr {$x + $long}] $padtop -mode $mode -enc $menc
        $draw metal1 $x $bar0 [expr {$x + $long}] $padtop
        lappend ends $x [expr {$x + $long}]
    }
    $draw metal1 [lindex $ends 0] $bar0 [lindex $ends end] $bar1
}

# ports in the kit's order
frame::port A1 1 locali input signal {*}$pin_rect(A1,left) {*}$pin_rect(A1,right)
frame::port A2 2 locali input signal {*}$pin_rect(A2,left) {*}$pin_rect(A2,right)
frame::port B1 3 locali input signal {*}$pin_rect(B1,left) {*}$pin_rect(B1,right)
frame::port B2 4 locali input signal {*}$pin_rect(B2,left) {*}$pin_rect(B2,right)
frame::port Y [frame::supplies 5] locali output signal {*}$nrect(lower,left)
