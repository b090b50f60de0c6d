set mode min
set gates {430 860 1290 1720}
set length 150
set ndiff {165 235 2135 885}
set pdiff {165 1500 2135 2500}

frame::build twinsite__a22oi_min_2 5 {{385 1055}} $mode

# gates B2 B1 A1 A2, one poly line each through both rows
# the upper row mirrors the lower one
frame::both ndiff {*}$ndiff
frame::both pdiff {*}$pdiff
foreach x $gates {
    frame::box poly $x 105 [expr {$x + $length}] [frame::mirror 105]
    frame::both pfethvt $x [lindex $pdiff 1] [expr {$x + $length}] [lindex $pdiff 3]
}

# gate pads: B2 and A1 in the lower gap, B1 and A2 in the upper one
set pads {
    B2 430 lower 145 590
    B1 860 upper 605 1020
    A1 1290 lower 1280 1695
    A2 1720 upper 1710 2155
}
foreach {pin x row li0 li1} $pads {
    set y0 995
    set y1 1325
    if {$row eq "upper"} {
        set y0 [frame::mirror 1325]
        set y1 [frame::mirror 995]
    }
    frame::box poly [expr {$x - 60}] $y0 [expr {$x + $length + 60}] $y1
    frame::box locali $li0 $y0 $li1 $y1
    contact::paint pc [expr {$x - 60}] $y0 [expr {$x + $length + 60}] $y1 -mode $mode -enc {50 80}
}

# nmos: VGND | B2 | n | B1 | Y | A1 | n | A2 | VGND
frame::both locali 125 -85 455 815
frame::both locali 1845 -85 2175 815
frame::both locali 985 305 1315 815
foreach {x0 x1 enc} {165 415 40  1010 1290 55  1885 2135 40} {
    frame::contacts ndc $x0 235 $x1 885 -mode $mode -enc [list $enc 60]
}

# pmos: p | B2 | Y | B1 | p | A1 | VPWR | A2 | p, with the p strap at the bottom
frame::both locali 125 1560 2175 1730
foreach {x0 x1 enc} {165 415 40  1010 1290 55  1885 2135 40} {
    frame::contacts pdc $x0 1500 $x1 1790 -mode $mode -enc [list $enc 60]
}

# Y and VPWR columns run on through the middle rail into the upper row
frame::box locali 555 1915 885 [frame::mirror 1915]
frame::box locali 1415 1915 1745 [frame::mirror 1915]
foreach {x0 x1} {580 860  1440 1720} {
    frame::contacts pdc $x0 1840 $x1 2500 -mode $mode -enc {55 60}
}

# Y joins nmos and pmos of each row on met1
frame::both viali 1065 475 1235 645
frame::both viali 635 1915 805 2085
frame::both metal1 1035 415 1265 2145
frame::both metal1 605 1855 1265 2145

# ports in the kit's order
frame::port A1 1 locali input signal 1280 995 1695 1325
frame::port A2 2 locali input signal 1710 4115 2155 4445
frame::port B1 3 locali input signal 605 4115 1020 4445
frame::port B2 4 locali input signal 145 995 590 1325
frame::port Y [frame::supplies 5] locali output signal 985 305 1315 815
