# the resizer could swap a twinsite cell for a kit cell of the same function,
# so the twinsite cells are dont_touch; global_connect leaves such cells alone,
# so their supply pins are joined here first, to the platform's nets
set block [ord::get_db_block]
foreach {name type} {VDD POWER VSS GROUND} {
    set net [$block findNet $name]
    if {$net eq "NULL"} {
        set net [odb::dbNet_create $block $name]
        $net setSpecial
        $net setSigType $type
    }
    set supply($name) $net
}
foreach inst [$block getInsts] {
    if {![string match "twinsite__*" [[$inst getMaster] getName]]} continue
    foreach iterm [$inst getITerms] {
        switch -- [[$iterm getMTerm] getName] {
            VPWR - VPB {$iterm connect $supply(VDD)}
            VGND - VNB {$iterm connect $supply(VSS)}
        }
    }
    $inst setDoNotTouch true
}
