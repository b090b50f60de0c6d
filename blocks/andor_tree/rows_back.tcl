# the twinsite rows that rows_aside.tcl set aside before pdngen
foreach row $::twinsite_rows {
    lassign $row name site x y orient direction count spacing
    odb::dbRow_create [ord::get_db_block] $name $site $x $y $orient $direction $count $spacing
}
