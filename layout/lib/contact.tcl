namespace eval contact {
    variable grid 5
    variable rules
    array set rules {}
    variable singles {}
    variable table [file normalize [file join [file dirname [info script]] .. .. rules sky130_rules.tsv]]

    # cut layer and enclosure rules of each magic contact type
    variable types
    array set types {
        ndc  {licon.1 licon.2 licon.5a licon.5c}
        pdc  {licon.1 licon.2 licon.5a licon.5c}
        ndiodec {licon.1 licon.2 licon.5a licon.5c}
        nsc  {licon.1 licon.2 licon.5a licon.7}
        psc  {licon.1 licon.2 licon.5a licon.7}
        pc   {licon.1 licon.2 licon.8 licon.8a}
        mcon {ct.1 ct.2 m1.4 m1.5}
    }
}

proc contact::load {{path ""}} {
    variable rules
    variable table
    if {$path eq ""} {set path $table}
    array unset rules
    set file [open $path]
    set header [split [gets $file] \t]
    set kit [lsearch -exact $header kit_nm]
    set relaxed [lsearch -exact $header relaxed_nm]
    if {$kit < 0 || $relaxed < 0} {
        close $file
        error "rule table $path has no kit_nm or relaxed_nm column"
    }
    while {[gets $file line] >= 0} {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line \t]
        set name [lindex $fields 0]
        set rules($name,min) [contact::integer [lindex $fields $kit] "$name kit value"]
        set rules($name,relaxed) [contact::integer [lindex $fields $relaxed] "$name relaxed value"]
    }
    close $file
}

proc contact::integer {value what} {
    # decimal only, so that 0310 is not read as octal nor 0x136 as hex
    if {![regexp {^-?(0|[1-9][0-9]*)$} $value]} {
        error "$what is not a whole number of nm: '$value'"
    }
    return $value
}

proc contact::ongrid {value what} {
    variable grid
    contact::integer $value $what
    if {$value % $grid != 0} {
        error "$what $value nm is off the $grid nm grid"
    }
    return $value
}

proc contact::rule {name mode} {
    variable rules
    if {[array size rules] == 0} contact::load
    set column [expr {$mode eq "min" ? "min" : "relaxed"}]
    if {![info exists rules($name,$column)]} {
        error "rule $name is not in the rule table"
    }
    return $rules($name,$column)
}

# cuts along one axis: count and the lower margin
proc contact::axis {length enclosure size spacing} {
    variable grid
    set room [expr {$length - 2 * $enclosure}]
    if {$room < $size} {return {0 0}}
    set count [expr {($room + $spacing) / ($size + $spacing)}]
    set slack [expr {($length - $count * $size - ($count - 1) * $spacing) / $grid}]
    return [list $count [expr {($slack / 2) * $grid}]]
}

# returns the cuts {x0 y0 x1 y1} that fill the region, in nm
proc contact::cuts {type x0 y0 x1 y1 args} {
    variable types
    variable singles
    array set option {-mode min -enc {} -single ""}
    foreach {key value} $args {
        if {![info exists option($key)]} {error "unknown option $key"}
        set option($key) $value
    }
    set mode $option(-mode)
    if {$mode ni {min relaxed redundant}} {
        error "unknown mode '$mode' (min, relaxed or redundant)"
    }
    if {![info exists types($type)]} {
        error "unknown contact type '$type' ([join [lsort [array names types]] {, }])"
    }
    foreach value [list $x0 $y0 $x1 $y1] name {x0 y0 x1 y1} {
        contact::ongrid $value "region $name"
    }
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "region $x0 $y0 $x1 $y1 has no positive size"
    }
    lassign $types($type) sizerule spacerule baserule onerule
    set size [contact::rule $sizerule $mode]
    set spacing [contact::rule $spacerule $mode]
    set onedir [contact::rule $onerule $mode]
    set enclosure $option(-enc)
    if {$enclosure eq ""} {set enclosure [list $onedir $onedir]}
    if {[llength $enclosure] != 2} {error "-enc takes two values, x and y"}
    lassign $enclosure ex ey
    contact::ongrid $ex "x enclosure"
    contact::ongrid $ey "y enclosure"
    if {$ex < 0 || $ey < 0} {error "enclosure $ex $ey is negative"}
    set base [contact::rule $baserule $mode]
    if {$ex < $base || $ey < $base} {
        error "-enc $ex $ey is refused: below $baserule ($base nm in $mode mode)"
    }

    lassign [contact::axis [expr {$x1 - $x0}] $ex $size $spacing] nx mx
    lassign [contact::axis [expr {$y1 - $y0}] $ey $size $spacing] ny my
    if {$nx * $ny == 0} {
        error "$type region $x0 $y0 $x1 $y1 is too small for one cut"
    }
    if {$mx < $onedir && $my < $onedir} {
        error "$type region $x0 $y0 $x1 $y1 is refused: margins $mx and $my, neither meets $onerule ($onedir nm)"
    }
    if {$mode eq "redundant" && $nx * $ny < 2} {
        if {$option(-single) eq ""} {
            error "$type region $x0 $y0 $x1 $y1 holds one cut in redundant mode, and no -single reason is given"
        }
        lappend singles [list $type $x0 $y0 $x1 $y1 $option(-single)]
        puts "single cut: $type $x0 $y0 $x1 $y1: $option(-single)"
    }

    set result {}
    for {set j 0} {$j < $ny} {incr j} {
        set cy [expr {$y0 + $my + $j * ($size + $spacing)}]
        for {set i 0} {$i < $nx} {incr i} {
            set cx [expr {$x0 + $mx + $i * ($size + $spacing)}]
            lappend result [list $cx $cy [expr {$cx + $size}] [expr {$cy + $size}]]
        }
    }
    return $result
}

# paints one square of the contact type per cut (magic only)
proc contact::paint {type x0 y0 x1 y1 args} {
    variable grid
    set result [contact::cuts $type $x0 $y0 $x1 $y1 {*}$args]
    foreach cut $result {
        lassign $cut cx0 cy0 cx1 cy1
        magic::box values [expr {$cx0 / $grid}] [expr {$cy0 / $grid}] [expr {$cx1 / $grid}] [expr {$cy1 / $grid}]
        magic::paint $type
    }
    return $result
}
