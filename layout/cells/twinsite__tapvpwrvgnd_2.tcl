set mode redundant
device::context $mode
set width [expr {2 * $frame::site}]
set well [lindex $frame::nwell 0]
set rail [lindex $frame::nsdm 0]

# implant bands of the lower row, as the kit's cells beside the tap have them: nsdm of
# their n rows ends at 1.015 um and their psdm starts at 1.355 um or higher, so the
# tap's psdm stops and its nsdm starts nsd.1 (0.38 um) away from those
set space 380
set band [expr {-$rail}]
set ptop [expr {1355 - $space}]
set nbottom [expr {[lindex $frame::nsdm 1] + $space}]

# tap diffusion keeps half of difftap.3 from the sides, as every cell's diffusion
set x0 $side
set x1 [expr {$width - $side}]
set p0 [expr {$band + $rule(psd.5b)}]
set p1 [expr {min($ptop - $rule(psd.5b), $well - $rule(difftap.11))}]
set n0 [expr {max($nbottom + $rule(nsd.5b), $well + $rule(difftap.10))}]
set n1 [frame::mirror $n0]

frame::build twinsite__tapvpwrvgnd_2 2 {} $mode
property MASKHINTS_NSDM "[frame::rect 0 $rail $width $band] [frame::rect 0 $nbottom $width [frame::mirror $nbottom]]\
    [frame::rect 0 [frame::mirror $band] $width [frame::mirror $rail]]"
property MASKHINTS_PSDM "[frame::rect 0 $band $width $ptop] [frame::rect 0 [frame::mirror $ptop] $width [frame::mirror $band]]"
property LEFclass "CORE WELLTAP"

# p taps, tied to the VGND strips on li
# the upper cuts are centred in the mirrored region, so they need not mirror the lower ones
set enc [list $rule(licon.5a) $rule(licon.7)]
frame::both psubdiff $x0 $p0 $x1 $p1
set li0 [expr {$x0 + $rule(licon.5a) - $rule(li.5)}]
set li1 [expr {$x1 - $rule(licon.5a) + $rule(li.5)}]
set top 0
foreach cut [frame::cuts lower psc $x0 $p0 $x1 $p1 -mode $mode -enc $enc] {
    set top [expr {max($top, [lindex $cut 3])}]
}
frame::box locali $li0 0 $li1 $top
set bottom $frame::height
foreach cut [frame::cuts upper psc $x0 $p0 $x1 $p1 -mode $mode -enc $enc] {
    set bottom [expr {min($bottom, [lindex $cut 1])}]
}
frame::box locali $li0 $bottom $li1 $frame::height

# n tap across the VPWR rail, tied to its strip on li
frame::box nsubdiff $x0 $n0 $x1 $n1
set low $n1
set high $n0
foreach cut [contact::paint nsc $x0 $n0 $x1 $n1 -mode $mode -enc $enc] {
    set low [expr {min($low, [lindex $cut 1])}]
    set high [expr {max($high, [lindex $cut 3])}]
}
frame::box locali $li0 $low $li1 $high

# only the supplies are ports, as in the kit's tap, because the wells are one net with them
frame::port VGND 1 metal1 bidirectional ground 0 -$frame::rail_half $width $frame::rail_half \
    0 [expr {$frame::height - $frame::rail_half}] $width [expr {$frame::height + $frame::rail_half}]
frame::port VPWR 2 metal1 bidirectional power \
    0 [expr {$frame::middle - $frame::rail_half}] $width [expr {$frame::middle + $frame::rail_half}]
