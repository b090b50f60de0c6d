set mode redundant
device::context $mode
set width [expr {2 * $frame::site}]

# diffusion of the lower row, half of difftap.3 from the sides and from the row beyond the rail
# the top stops nsd.5a under the nsdm band, because the taps' n-tap implant starts 0.38 um
# above that band and a diode implant grown past it would come too near
set x0 $side
set x1 [expr {$width - $side}]
set y0 $side
set y1 [expr {min([lindex $frame::nwell 0] - $rule(difftap.9), [lindex $frame::nsdm 1] - $rule(nsd.5a))}]

# cuts and their li1 keep li.3 from the VGND strip
set floor [expr {$frame::strip_half + $rule(li.3)}]
set enc [list $rule(licon.5a) $rule(licon.5c)]
set region [list $x0 [expr {max($y0, $floor - $rule(licon.5c))}] $x1 $y1]

# li1 crossing under VPWR at the left, li.3 from the side where a neighbour's VPWR strip ends
set crossing [list $rule(li.3) [expr {$rule(li.3) + $rule(li.1)}]]

# no VPWR li1 at all, because the piece right of the crossing would hold one mcon and serve no device
frame::build twinsite__diode_2 2 [list [list 0 $width]] $mode
property LEFclass "CORE ANTENNACELL"

# one junction in each row
frame::both ndiode $x0 $y0 $x1 $y1
foreach row {lower upper} {
    set cuts [frame::cuts $row ndiodec {*}$region -mode $mode -enc $enc]
    set left [expr {min([lindex $cuts 0 0], [lindex $cuts end 0]) - $rule(li.5)}]
    set right [expr {max([lindex $cuts 0 2], [lindex $cuts end 2]) + $rule(li.5)}]
    set bottom [expr {min([lindex $cuts 0 1], [lindex $cuts end 1])}]
    set top [expr {max([lindex $cuts 0 3], [lindex $cuts end 3])}]
    frame::box locali $left $bottom $right $top
    set body($row) [list $left $bottom $right $top]
}
device::crossing {*}$crossing [lindex $body(lower) 3] $mode

# ports in the kit's order
frame::port DIODE 1 locali input signal {*}$body(lower)
frame::supplies 2
