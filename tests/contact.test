package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout lib contact.tcl]

# size, spacing and one-direction enclosure rules
array set sizing {
    ndc  {licon.1 licon.2 licon.5c}
    ndiodec {licon.1 licon.2 licon.5c}
    pc   {licon.1 licon.2 licon.8a}
    mcon {ct.1 ct.2 m1.5}
}

# region width that holds exactly count cuts
proc step {type mode count} {
    lassign $::sizing($type) sizerule spacerule onerule
    set size [contact::rule $sizerule $mode]
    set spacing [contact::rule $spacerule $mode]
    set enclosure [contact::rule $onerule $mode]
    expr {$count * $size + ($count - 1) * $spacing + 2 * $enclosure}
}

# cut columns or rows in a region one cut deep, 0 when too small
proc columns {type mode width {axis x}} {
    set depth [step $type $mode 1]
    if {$axis eq "x"} {
        set region [list 0 0 $width $depth]
    } else {
        set region [list 0 0 $depth $width]
    }
    if {[catch {contact::cuts $type {*}$region -mode $mode} cuts]} {
        if {[string match "*too small for one cut" $cuts]} {return 0}
        return -code error $cuts
    }
    set index [expr {$axis eq "x" ? 0 : 1}]
    llength [lsort -unique [lmap cut $cuts {lindex $cut $index}]]
}

# count steps from the rule table
foreach type {ndc ndiodec pc mcon} {
    foreach mode {min relaxed} {
        foreach count {1 2 3} {
            foreach axis {x y} {
                test step-$type-$mode-$count-$axis "$type $mode, $count cuts along $axis" -body {
                    set width [step $type $mode $count]
                    list [columns $type $mode [expr {$width - 5}] $axis] \
                        [columns $type $mode $width $axis] \
                        [columns $type $mode [expr {$width + 5}] $axis]
                } -result [list [expr {$count - 1}] $count $count]
            }
        }
    }
}

# literal count steps
foreach {type mode one two three} {
    ndc  min     290 630  970
    pc   min     330 670  1010
    mcon min     290 650  1010
    ndc  relaxed 310 670  1030
    pc   relaxed 350 710  1070
    mcon relaxed 310 690  1070
} {
    test literal-$type-$mode "$type $mode steps at $one, $two and $three nm" -body {
        set counts {}
        foreach width [list $one $two $three] {
            lappend counts [columns $type $mode [expr {$width - 5}]] [columns $type $mode $width]
        }
        set counts
    } -result {0 1 1 2 2 3}
}

# overlaps of 0.585 to 0.630 um, where a fallback to kit spacing would give two cuts
test overlap-min "min mode over 585 to 630 nm" -body {
    lmap width {585 600 615 625 630} {columns ndc min $width}
} -result {1 1 1 1 2}

test overlap-redundant "redundant mode refuses 615 nm rather than fall back" -body {
    contact::cuts ndc 0 0 615 310 -mode redundant
} -returnCodes error -match glob -result "*holds one cut in redundant mode*"

test overlap-redundant-pair "redundant pair keeps the relaxed spacing" -body {
    lassign [contact::cuts ndc 0 0 670 310 -mode redundant] first second
    expr {[lindex $second 0] - [lindex $first 2]}
} -result 190

test literal-tap "tap contacts take licon.7" -body {
    list [llength [contact::cuts nsc 0 0 410 410]] [llength [contact::cuts psc 0 0 410 410]]
} -result {1 1}

test literal-tap-small "tap contact one step under licon.7" -body {
    contact::cuts psc 0 0 405 410
} -returnCodes error -match glob -result "*too small for one cut"

test literal-pdc "pdc follows ndc" -body {
    contact::cuts pdc 0 0 290 290
} -result {{60 60 230 230}}

# cut coordinates
test place-even "even slack is split equally" -body {
    contact::cuts ndc 1000 2000 1640 2290
} -result {{1065 2060 1235 2230} {1405 2060 1575 2230}}

test place-odd "odd slack unit goes to the upper and right side" -body {
    contact::cuts ndc 1000 2000 1645 2295
} -result {{1065 2060 1235 2230} {1405 2060 1575 2230}}

test place-odd-mcon "mcon odd slack on both axes" -body {
    contact::cuts mcon 0 0 655 295
} -result {{60 60 230 230} {420 60 590 230}}

test place-negative "region below the origin" -body {
    contact::cuts ndc -145 -145 145 145
} -result {{-85 -85 85 85}}

test place-array "two by two array" -body {
    contact::cuts pc 0 0 670 670
} -result {{80 80 250 250} {420 80 590 250} {80 420 250 590} {420 420 590 590}}

# too small
test small-x "ndc one step too narrow" -body {
    contact::cuts ndc 0 0 285 290
} -returnCodes error -match glob -result "*too small for one cut"

test small-both "region smaller than a cut" -body {
    contact::cuts mcon 0 0 150 150
} -returnCodes error -match glob -result "*too small for one cut"

# one-direction enclosure
test onedir-neither "margins 50 and 50 refused" -body {
    contact::cuts ndc 0 0 270 270 -enc {40 40}
} -returnCodes error -match glob -result "*margins 50 and 50, neither meets licon.5c (60 nm)"

test onedir-y "y margin meets, x does not" -body {
    contact::cuts ndc 0 0 270 310 -enc {40 40}
} -result {{50 70 220 240}}

test onedir-x "x margin meets, y does not" -body {
    contact::cuts ndc 0 0 310 270 -enc {40 40}
} -result {{70 50 240 220}}

test onedir-exact "margin equal to the rule is accepted" -body {
    contact::cuts ndc 0 0 290 270 -enc {40 40}
} -result {{60 50 230 220}}

test onedir-odd "odd slack unit does not count toward the margin" -body {
    contact::cuts ndc 0 0 285 270 -enc {40 40}
} -returnCodes error -match glob -result "*margins 55 and 50*"

test onedir-pc-y "poly y margin meets licon.8a" -body {
    contact::cuts pc 0 0 270 330 -enc {50 50}
} -result {{50 80 220 250}}

test onedir-pc-x "poly x margin meets licon.8a" -body {
    contact::cuts pc 0 0 330 270 -enc {50 50}
} -result {{80 50 250 220}}

test onedir-pc-neither "poly margins 50 and 75 refused" -body {
    contact::cuts pc 0 0 270 325 -enc {50 50}
} -returnCodes error -match glob -result "*neither meets licon.8a (80 nm)"

test onedir-mcon "mcon y margin meets m1.5" -body {
    contact::cuts mcon 0 0 230 290 -enc {30 30}
} -result {{30 60 200 230}}

test onedir-mcon-neither "mcon margins 30 and 55 refused" -body {
    contact::cuts mcon 0 0 230 285 -enc {30 30}
} -returnCodes error -match glob -result "*neither meets m1.5 (60 nm)"

# base enclosure: one step below refused, exactly at it accepted
array set base {
    ndc  {licon.1 licon.5a licon.5c}
    ndiodec {licon.1 licon.5a licon.5c}
    pdc  {licon.1 licon.5a licon.5c}
    nsc  {licon.1 licon.5a licon.7}
    psc  {licon.1 licon.5a licon.7}
    pc   {licon.1 licon.8 licon.8a}
    mcon {ct.1 m1.4 m1.5}
}
foreach type [lsort [array names base]] {
    lassign $base($type) sizerule baserule onerule
    foreach mode {min relaxed} {
        set size [contact::rule $sizerule $mode]
        set enc [contact::rule $baserule $mode]
        set onedir [contact::rule $onerule $mode]
        set below [expr {$enc - 5}]
        set region [list 0 0 [expr {$size + 2 * $onedir}] [expr {$size + 2 * $enc}]]
        test base-$type-$mode-at "$type -enc at $baserule in $mode mode accepted" -body {
            contact::cuts $type {*}$region -mode $mode -enc [list $enc $enc]
        } -result [list [list $onedir $enc [expr {$onedir + $size}] [expr {$enc + $size}]]]
        test base-$type-$mode-x "$type x enclosure one step below $baserule in $mode mode refused" -body {
            contact::cuts $type {*}$region -mode $mode -enc [list $below $enc]
        } -returnCodes error -result "-enc $below $enc is refused: below $baserule ($enc nm in $mode mode)"
        test base-$type-$mode-y "$type y enclosure one step below $baserule in $mode mode refused" -body {
            contact::cuts $type {*}$region -mode $mode -enc [list $enc $below]
        } -returnCodes error -result "-enc $enc $below is refused: below $baserule ($enc nm in $mode mode)"
    }
}

test base-redundant "redundant mode takes the relaxed base" -body {
    contact::cuts ndc 0 0 310 270 -mode redundant -enc {45 50} -single probe
} -returnCodes error -result "-enc 45 50 is refused: below licon.5a (50 nm in redundant mode)"

test base-no-diffusion "a cut with no diffusion left and right is refused" -body {
    contact::cuts ndc 0 0 170 290 -enc {0 60}
} -returnCodes error -result "-enc 0 60 is refused: below licon.5a (40 nm in min mode)"

# diode contacts at licon.5c and licon.5a
foreach mode {min relaxed} {
    set size [contact::rule licon.1 $mode]
    set enc [contact::rule licon.5a $mode]
    set onedir [contact::rule licon.5c $mode]
    set short [expr {$onedir - 5}]
    set long [expr {$size + 2 * $onedir}]
    set narrow [expr {$size + 2 * $enc}]
    set refused "is refused: margins %d and %d, neither meets licon.5c ($onedir nm)"
    test diode-$mode-x-at "ndiodec x margin at licon.5c in $mode mode accepted" -body {
        contact::cuts ndiodec 0 0 $long $narrow -mode $mode -enc [list $enc $enc]
    } -result [list [list $onedir $enc [expr {$onedir + $size}] [expr {$enc + $size}]]]
    test diode-$mode-x-short "ndiodec x margin 5 nm short of licon.5c in $mode mode refused" -body {
        contact::cuts ndiodec 0 0 [expr {$long - 10}] $narrow -mode $mode -enc [list $enc $enc]
    } -returnCodes error \
        -result "ndiodec region 0 0 [expr {$long - 10}] $narrow [format $refused $short $enc]"
    test diode-$mode-y-at "ndiodec y margin at licon.5c in $mode mode accepted" -body {
        contact::cuts ndiodec 0 0 $narrow $long -mode $mode -enc [list $enc $enc]
    } -result [list [list $enc $onedir [expr {$enc + $size}] [expr {$onedir + $size}]]]
    test diode-$mode-y-short "ndiodec y margin 5 nm short of licon.5c in $mode mode refused" -body {
        contact::cuts ndiodec 0 0 $narrow [expr {$long - 10}] -mode $mode -enc [list $enc $enc]
    } -returnCodes error \
        -result "ndiodec region 0 0 $narrow [expr {$long - 10}] [format $refused $enc $short]"
}

test diode-pair "two diode cuts at the relaxed licon.2 in redundant mode" -body {
    contact::cuts ndiodec 0 0 630 310 -mode redundant -enc {50 70}
} -result {{50 70 220 240} {410 70 580 240}}

test diode-pair-short "5 nm short of two relaxed diode cuts holds one, which needs a reason" -body {
    contact::cuts ndiodec 0 0 625 310 -mode redundant -enc {50 70}
} -returnCodes error -match glob -result "*holds one cut in redundant mode*"

# tap contacts at licon.7 and licon.5a
foreach type {nsc psc} {
    foreach mode {min relaxed} {
        set size [contact::rule licon.1 $mode]
        set enc [contact::rule licon.5a $mode]
        set onedir [contact::rule licon.7 $mode]
        set short [expr {$onedir - 5}]
        set long [expr {$size + 2 * $onedir}]
        set narrow [expr {$size + 2 * $enc}]
        set refused "is refused: margins %d and %d, neither meets licon.7 ($onedir nm)"
        test tap-$type-$mode-x-at "$type x margin at licon.7 in $mode mode accepted" -body {
            contact::cuts $type 0 0 $long $narrow -mode $mode -enc [list $enc $enc]
        } -result [list [list $onedir $enc [expr {$onedir + $size}] [expr {$enc + $size}]]]
        test tap-$type-$mode-x-short "$type x margin 5 nm short of licon.7 in $mode mode refused" -body {
            contact::cuts $type 0 0 [expr {$long - 10}] $narrow -mode $mode -enc [list $enc $enc]
        } -returnCodes error \
            -result "$type region 0 0 [expr {$long - 10}] $narrow [format $refused $short $enc]"
        test tap-$type-$mode-y-at "$type y margin at licon.7 in $mode mode accepted" -body {
            contact::cuts $type 0 0 $narrow $long -mode $mode -enc [list $enc $enc]
        } -result [list [list $enc $onedir [expr {$enc + $size}] [expr {$onedir + $size}]]]
        test tap-$type-$mode-y-short "$type y margin 5 nm short of licon.7 in $mode mode refused" -body {
            contact::cuts $type 0 0 $narrow [expr {$long - 10}] -mode $mode -enc [list $enc $enc]
        } -returnCodes error \
            -result "$type region 0 0 $narrow [expr {$long - 10}] [format $refused $enc $short]"

        # licon.7 met all round does not excuse an -enc under licon.5a
        foreach axis {x y} below [list [list [expr {$enc - 5}] $enc] [list $enc [expr {$enc - 5}]]] {
            test tap-$type-$mode-base-$axis "$type $axis enclosure under licon.5a in $mode mode refused" -body {
                contact::cuts $type 0 0 $long $long -mode $mode -enc $below
            } -returnCodes error -result "-enc [join $below] is refused: below licon.5a ($enc nm in $mode mode)"
        }
    }
}

test tap-literal "tap cuts at licon.7 in x, literal values" -body {
    list [contact::cuts nsc 0 0 410 250 -enc {40 40}] \
        [contact::cuts psc 0 0 270 430 -mode relaxed -enc {50 50}]
} -result {{{120 40 290 210}} {{50 130 220 300}}}

test tap-literal-short "tap cut 5 nm short of licon.7, literal values" -body {
    contact::cuts psc 0 0 400 250 -enc {40 40}
} -returnCodes error -result "psc region 0 0 400 250 is refused: margins 115 and 40, neither meets licon.7 (120 nm)"

test tap-table "tap contact with licon.7 missing from the table" -setup {
    array unset contact::rules licon.7,*
} -body {
    contact::cuts nsc 0 0 410 250 -enc {40 40}
} -cleanup {
    contact::load
} -returnCodes error -result "rule licon.7 is not in the rule table"

test tap-cell "two tap cuts side by side in 0.65 um, 60 nm each side" -body {
    contact::cuts psc 0 0 650 430 -mode redundant -enc {50 130}
} -result {{60 130 230 300} {420 130 590 300}}

# redundant mode
test redundant-single "one cut needs a reason" -body {
    contact::cuts ndc 0 0 310 310 -mode redundant
} -returnCodes error -match glob -result "*holds one cut in redundant mode*"

test redundant-reason "one cut with a reason" -body {
    list [contact::cuts ndc 0 0 310 310 -mode redundant -single "narrow strap"] \
        [lindex $contact::singles end]
} -output "single cut: ndc 0 0 310 310: narrow strap\n" \
    -result {{{70 70 240 240}} {ndc 0 0 310 310 {narrow strap}}}

test redundant-pair "two cuts need no reason" -body {
    contact::cuts ndc 0 0 670 310 -mode redundant
} -result {{70 70 240 240} {430 70 600 240}}

test redundant-relaxed "redundant mode takes the relaxed column" -body {
    contact::cuts ndc 0 0 305 310 -mode redundant -single "narrow strap"
} -returnCodes error -match glob -result "*too small for one cut"

# garbled input
foreach {name arguments message} {
    offgrid    {ndc 0 0 272 290}                    {*region x1 272 nm is off the 5 nm grid}
    word       {ndc 0 0 wide 290}                   {*region x1 is not a whole number of nm: 'wide'}
    micron     {ndc 0 0 0.27 0.29}                  {*region x1 is not a whole number of nm: '0.27'}
    octal      {ndc 0 0 0310 290}                   {*region x1 is not a whole number of nm: '0310'}
    hex        {ndc 0 0 0x136 290}                  {*region x1 is not a whole number of nm: '0x136'}
    negative-x {ndc 300 0 0 290}                    {*has no positive size}
    negative-y {ndc 0 290 290 0}                    {*has no positive size}
    zero       {ndc 0 0 0 290}                      {*has no positive size}
    type       {via9 0 0 290 290}                   {unknown contact type 'via9'*}
    mode       {ndc 0 0 290 290 -mode typical}      {unknown mode 'typical'*}
    no-value   {ndc 0 0 290 290 -mode}              {unknown mode ''*}
    option     {ndc 0 0 290 290 -spacing 170}       {unknown option -spacing}
    enc-one    {ndc 0 0 290 290 -enc 40}            {-enc takes two values*}
    enc-three  {ndc 0 0 290 290 -enc {40 40 40}}    {-enc takes two values*}
    enc-minus  {ndc 0 0 290 290 -enc {-10 40}}      {enclosure -10 40 is negative}
    enc-grid   {ndc 0 0 290 290 -enc {40 42}}       {y enclosure 42 nm is off the 5 nm grid}
    enc-word   {ndc 0 0 290 290 -enc {40 wide}}     {y enclosure is not a whole number of nm: 'wide'}
} {
    test garbled-$name "$arguments is an error" -body {
        contact::cuts {*}$arguments
    } -returnCodes error -match glob -result $message
}

# rule table
test table-relaxed "table without relaxed_nm" -body {
    contact::load [file join $here cases rules_no_relaxed.tsv]
} -cleanup {
    contact::load
} -returnCodes error -match glob -result "*has no kit_nm or relaxed_nm column"

test table-name "rule missing from the table" -body {
    contact::rule licon.99 min
} -returnCodes error -result "rule licon.99 is not in the rule table"

test table-cuts "contact with a rule missing from the table" -setup {
    array unset contact::rules licon.5c,*
} -body {
    contact::cuts ndc 0 0 290 290
} -cleanup {
    contact::load
} -returnCodes error -result "rule licon.5c is not in the rule table"

test table-values "rule values of both columns" -body {
    lmap name {licon.1 licon.2 licon.5c licon.8a ct.2 m1.5} {
        list [contact::rule $name min] [contact::rule $name relaxed] [contact::rule $name redundant]
    }
} -result {{170 170 170} {170 190 190} {60 70 70} {80 90 90} {190 210 210} {60 70 70}}

cleanupTests
