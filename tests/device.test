package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout lib contact.tcl]
source [file join $here .. layout lib frame.tcl]
source [file join $here .. layout lib device.tcl]

test pad-width "two cuts side by side at each mode" -body {
    list [device::padwidth min] [device::padwidth relaxed]
} -result {610 650}

test pad-side "npc.2 plus the npc growth, less licon.8" -body {
    list [device::padside min] [device::padside relaxed]
} -result {320 310}

test facing "lines of the two rows ending 0.17 um apart keep 0.14 um in x" -body {
    device::facing relaxed
} -result 140

test place-a22oi "pads and passing lines alternate in each gap" -body {
    device::place {{B2 450 pad line} {B1 450 line pad} {A1 450 pad line} {A2 450 line pad}} relaxed 440
} -result {B2 {440 310 lower 650} B1 {1180 810 upper 650} A1 {1680 1550 lower 650} A2 {2420 2050 upper 650}}

test place-pitch "the pitch holds where the gaps leave room" -body {
    device::place {{L1 0 line line} {L2 450 line line}} relaxed 440
} -result {L1 {440 {} {} {}} L2 {890 {} {} {}}}

test place-line-space "a passing line keeps poly.2 from a pad" -body {
    dict get [device::place {{L1 0 pad line} {L2 100 line line}} relaxed 440] L2
} -result {1180 {} {} {}}

test place-pad-space "two pads side by side keep li.3 between their li1" -body {
    dict get [device::place {{L1 0 pad none} {L2 100 pad none}} relaxed 440] L2
} -result {1200 1200 lower 650}

test place-facing "a lower and an upper line keep the facing distance" -body {
    dict get [device::place {{L1 0 line none} {L2 0 none line}} relaxed 440] L2
} -result {730 {} {} {}}

test place-both-not-facing "a line through both rows faces nothing" -body {
    dict get [device::place {{L1 0 line none} {L2 0 line line}} relaxed 440] L2
} -result {810 {} {} {}}

test place-under "a line under the pad before it widens the pad" -body {
    device::place {{L1 0 pad line} {L2 510 under line}} relaxed 440
} -result {L1 {440 440 lower 660} L2 {950 {} {} {}}}

test place-under-inside "a pad that can hold the line moves right and keeps its width" -body {
    dict get [device::place {{L1 0 pad line} {L2 450 under line}} relaxed 440] L1
} -result {440 390 lower 650}

test reach "the last pad and the last line set the width" -body {
    set placed [device::place {{L1 0 line pad}} relaxed 440]
    list [device::reach $placed relaxed 1000] [device::reach $placed relaxed 2000]
} -result {1270 2000}

test between "a contact centred between two lines, on the grid" -body {
    list [device::between 440 1180 relaxed] [device::between 440 895 relaxed]
} -result {800 655}

test passage-exact "a room of li.3, one column and li.3 holds the column" -body {
    device::passage 1030 1560 1460 170 relaxed
} -result 1210

test passage-too-narrow "5 nm less room holds no column" -body {
    device::passage 1030 1555 1460 170 relaxed
} -returnCodes error -result {pads ending at 1030 and starting at 1555 leave no room for a li column 170 wide}

test passage-near "the column goes to x, or as near to it as the room allows" -body {
    list [device::passage 1530 2380 1800 170 relaxed] [device::passage 1530 2380 1460 170 relaxed] \
        [device::passage 1530 2380 2500 170 relaxed]
} -result {1800 1710 2030}

test passage-mode "the spacing follows the mode" -body {
    device::passage 1030 1545 1460 170 min
} -result 1205

foreach {name lines message} {
    both-pads   {{L1 0 pad pad}}               {line L1 has a pad in both gaps}
    nowhere     {{L1 0 none none}}             {line L1 reaches neither row}
    under-alone {{L1 0 under line}}            {line L1 has no pad before it in the lower gap}
    word        {{L1 0 wide line}}             {line L1: 'wide' is neither pad, line, under nor none}
} {
    test place-error-$name "$lines is refused" -body {
        device::place $lines relaxed 440
    } -returnCodes error -result $message
}

# painting stubs that record each shape in nm
namespace eval magic {
    proc box {values x0 y0 x1 y1} {set ::box [list $x0 $y0 $x1 $y1]}
    proc paint {type} {lappend ::painted [list $type {*}[lmap value $::box {expr {$value * 5}}]]}
}

test diode-width "one cut with licon.5a on both sides" -body {
    list [device::diodewidth min] [device::diodewidth relaxed]
} -result {250 270}

test diode-lower "the junction, two cuts stacked as in twinsite__diode_2, and li.5 in x" -setup {
    set ::painted {}
} -body {
    list [device::diode 305 lower redundant] $::painted
} -result {{265 275 615 805} {{ndiode 305 135 575 890} {ndiodec 355 275 525 445} {ndiodec 355 635 525 805} {locali 265 275 615 805}}}

test diode-upper "the upper junction is the mirror, its cuts centred in the mirrored region" -setup {
    set ::painted {}
} -body {
    list [device::diode 305 upper redundant] [lrange $::painted 0 0]
} -result {{265 4630 615 5160} {{ndiode 305 4550 575 5305}}}

test diode-row "a row is lower or upper" -body {
    device::diode 305 middle redundant
} -returnCodes error -result {row 'middle' is neither lower nor upper}

test tie-lower "a column up to the pad's top and a band across at its height" -setup {
    set ::painted {}
} -body {
    device::tie {265 275 615 805} {620 1090 1360 1260}
    set ::painted
} -result {{locali 265 805 615 1260} {locali 265 1090 1360 1260}}

test tie-upper "a column down to the bottom of the pad li, the band reaching left to the pad" -setup {
    set ::painted {}
} -body {
    device::tie {3525 4630 3875 5160} {1940 4180 3300 4350}
    set ::painted
} -result {{locali 3525 4180 3875 4630} {locali 1940 4180 3875 4350}}

test tie-overlap "a pad level with the diode is refused" -body {
    device::tie {265 275 615 805} {620 700 1360 870}
} -returnCodes error -result {pad li 620 700 1360 870 overlaps the diode li 265 275 615 805 in y}

cleanupTests
